model string: unloaded trim taps on the bench reference
.param code=16 rng=0
.include benches/drive.inc

* the string reaches vref through the awake sleep switch, as in the channel; the switch's other
* nets are tied off
xpower vdd 0 vdd sleep 0 0 0 vdd vref vref_string power_switch
xstring vref_string 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 vlo vhi trim_string

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
wrdata string.txt i(vreference) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+ v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23)
+ v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.endc
.end
