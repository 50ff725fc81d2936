trim decoder as transistors, walking codes and both ranges
vsupply vdd 0 {vdd}
vref vref 0 1.2

* pins through 1 kOhm, 2 ns edges every 200 ns
vtrim0 drive0 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 400n {vdd*1} 402n {vdd*0} 600n {vdd*0} 602n {vdd*1} 1000n {vdd*1} 1002n {vdd*0} 1200n {vdd*0} 1202n {vdd*1} 1400n {vdd*1} 1402n {vdd*0})
vtrim1 drive1 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 400n {vdd*1} 402n {vdd*0} 600n {vdd*0} 602n {vdd*1} 800n {vdd*1} 802n {vdd*0} 1000n {vdd*0} 1002n {vdd*1} 1200n {vdd*1} 1202n {vdd*0} 1400n {vdd*0} 1402n {vdd*1})
vtrim2 drive2 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 400n {vdd*1} 402n {vdd*0} 600n {vdd*0} 602n {vdd*1} 800n {vdd*1} 802n {vdd*0} 1000n {vdd*0} 1002n {vdd*1} 1400n {vdd*1} 1402n {vdd*0})
vtrim3 drive3 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 400n {vdd*1} 402n {vdd*0} 600n {vdd*0} 602n {vdd*1} 800n {vdd*1} 802n {vdd*0} 1000n {vdd*0} 1002n {vdd*1} 1200n {vdd*1} 1202n {vdd*0} 1400n {vdd*0} 1402n {vdd*1})
vtrim4 drive4 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 600n {vdd*1} 602n {vdd*0} 1000n {vdd*0} 1002n {vdd*1} 1400n {vdd*1} 1402n {vdd*0})
vrange driverange 0 pwl(0 {vdd*0} 200n {vdd*0} 202n {vdd*1} 400n {vdd*1} 402n {vdd*0} 600n {vdd*0} 602n {vdd*1} 800n {vdd*1} 802n {vdd*0} 1000n {vdd*0} 1002n {vdd*1} 1200n {vdd*1} 1202n {vdd*0} 1400n {vdd*0} 1402n {vdd*1})
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
rrange driverange range 1k

xpulls vdd 0 trim0 trim1 trim2 trim3 trim4 range 0 pin_pulls
xdecoder vdd 0 trim0 trim1 trim2 trim3 trim4 range vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb trim_decoder
xstring vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vlo vhi trim_string
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 vtap tap_mux
xrange1 0 rsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrange0 0 rselb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb vdd

.control
set num_threads=1
tran 0.5n 1600n
linearize
compose codes values 0 31 16 15 1 30 21 10
compose ranges values 0 1 0 1 0 1 0 1
let supply = v(vdd)[0]
let failures = 0
let checks = 0

* each output near the end of each vector
let step = 0
while step < 8
  let sample = (step + 1) * 200e-9 - 10e-9
  let code = codes[step]
  let index = 0
  while index < 34
    if index < 32
      set node = "sel$&index"
      let expect = index eq code
    else
      if index = 32
        set node = "rsel"
        let expect = ranges[step]
      else
        set node = "rselb"
        let expect = 1 - ranges[step]
      end
    end
    let level = v($node)[sample / 0.5e-9]
    let checks = checks + 1
    if expect = 1
      if level < 0.9 * supply
        let failures = failures + 1
      end
    else
      if level > 0.1 * supply
        let failures = failures + 1
      end
    end
    let index = index + 1
  end
  let step = step + 1
end

echo "checks = $&checks"
echo "failures = $&failures"
.endc

.end
