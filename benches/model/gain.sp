model gain: closed-loop gain of both ranges with the string attached, op-amp input driven
.param code=16 rng=0 vin=0.675
.include benches/drive.inc

* the core only biases the op-amp here
xcore vdd 0 iref vs vbn x x g sd iref thermo_core

* the string reaches vref through the awake sleep switch, as in the channel; the switch's other
* nets are tied off
xpower vdd 0 vdd sleep 0 0 0 vdd vref vref_string power_switch
xstring vref_string 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 vlo vhi trim_string
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 vtap tap_mux
xamp vdd 0 inp fb vout vbn 0 vdd opamp
xladder vdd 0 vout vtap fb rsel rselb gain_ladder
xdecoder vdd 0 trim0 trim1 trim2 trim3 trim4 range vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb trim_decoder
xpulls vdd 0 trim0 trim1 trim2 trim3 trim4 range 0 pin_pulls
.include benches/sample_load.inc

vinput inp_source 0 {vin}
rinput inp_source inp 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* scalars kept across analyses live in the const plot
setplot const
let centre = 0
let step0 = 0.015
let step1 = 0.004
let low = 0
let high = 0

* input steps about the loaded tap, small enough to keep vout inside its window
op
let const.centre = v(vtap)

let const.low = const.centre - const.step0
let const.high = const.centre + const.step0
alterparam rng = 0
reset
dc vinput $&const.low $&const.high $&const.step0 temp 0 70 70
let drive = v(vdd) - v(g)
wrdata gain0.txt v(vout) drive

let const.low = const.centre - const.step1
let const.high = const.centre + const.step1
alterparam rng = 1
reset
dc vinput $&const.low $&const.high $&const.step1 temp 25 45 20
let drive = v(vdd) - v(g)
wrdata gain1.txt v(vout) drive
.endc
.end
