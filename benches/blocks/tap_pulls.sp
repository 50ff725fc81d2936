pin pulls with every trim and range pin left open
vsupply vdd 0 {vdd}
vref vref 0 1.2

* open pins, supply through a meter for the idle current
vmeter vdd vdd_pulls 0
xpulls vdd_pulls 0 trim0 trim1 trim2 trim3 trim4 range 0 pin_pulls
xdecoder vdd 0 trim0 trim1 trim2 trim3 trim4 range vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb trim_decoder
xstring vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vlo vhi trim_string
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vtap tap_mux
xrange1 0 rsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrange0 0 rselb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* a second copy with every pin driven against its pull through 1 kOhm
xdriven vdd 0 against0 against1 against2 against3 against4 againstrange 0 pin_pulls
vagainst0 drive0 0 {vdd}
vagainst1 drive1 0 {vdd}
vagainst2 drive2 0 {vdd}
vagainst3 drive3 0 {vdd}
vagainst4 drive4 0 0
vagainstrange driverange 0 {vdd}
ragainst0 drive0 against0 1k
ragainst1 drive1 against1 1k
ragainst2 drive2 against2 1k
ragainst3 drive3 against3 1k
ragainst4 drive4 against4 1k
ragainstrange driverange againstrange 1k

* open pins start at the wrong rail for the settling run
.ic v(trim0)={vdd} v(trim1)={vdd} v(trim2)={vdd} v(trim3)={vdd} v(trim4)=0 v(range)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
let highs = 0
let code = 0
let index = 0
while index < 32
  if v(sel$&index) > supply / 2
    let highs = highs + 1
    let code = index
  end
  let index = index + 1
end
let range_level = v(rsel) gt supply / 2
let rangeb_level = v(rselb) gt supply / 2
let offsets = vector(6)
let offsets[0] = v(trim0)
let offsets[1] = v(trim1)
let offsets[2] = v(trim2)
let offsets[3] = v(trim3)
let offsets[4] = supply - v(trim4)
let offsets[5] = v(range)
let offset_mv = maximum(abs(offsets)) * 1e3
let currents = vector(6)
let currents[0] = -i(vagainst0)
let currents[1] = -i(vagainst1)
let currents[2] = -i(vagainst2)
let currents[3] = -i(vagainst3)
let currents[4] = i(vagainst4)
let currents[5] = -i(vagainstrange)
let against_max_ua = maximum(currents) * 1e6
let against_min_ua = minimum(currents) * 1e6
let idle_ua = i(vmeter) * 1e6
if highs = 1
  echo "default_code = $&code"
end
echo "selected_count = $&highs"
echo "default_rsel = $&range_level"
echo "default_rselb = $&rangeb_level"
echo "open_pin_offset_mv = $&offset_mv"
echo "against_max_ua = $&against_max_ua"
echo "against_min_ua = $&against_min_ua"
echo "idle_ua = $&idle_ua"

* settling from the wrong rail, time spent on the wrong side of 10 % of the swing
tran 5n 20u uic
linearize
let supply = v(vdd)[0]
let wrong = vector(6)
let wrong[0] = mean(v(trim0) gt 0.1 * supply)
let wrong[1] = mean(v(trim1) gt 0.1 * supply)
let wrong[2] = mean(v(trim2) gt 0.1 * supply)
let wrong[3] = mean(v(trim3) gt 0.1 * supply)
let wrong[4] = mean(v(trim4) lt 0.9 * supply)
let wrong[5] = mean(v(range) gt 0.1 * supply)
let settle_us = maximum(wrong) * 20
let code_us = mean(v(sel16) lt 0.9 * supply) * 20
let settled = maximum(wrong) lt 0.95
echo "pins_settled = $&settled"
if settled = 1
  echo "pin_settle_us = $&settle_us"
  echo "sel16_settle_us = $&code_us"
end
.endc

.end
