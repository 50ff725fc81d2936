tap string, switches and decoder at every trim code
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 rangebit=0 load=0

vsupply vdd 0 {vdd}
vref vref 0 1.2

* pins through 1 kOhm
vtrim0 drive0 0 {vdd*bit0}
vtrim1 drive1 0 {vdd*bit1}
vtrim2 drive2 0 {vdd*bit2}
vtrim3 drive3 0 {vdd*bit3}
vtrim4 drive4 0 {vdd*bit4}
vrange driverange 0 {vdd*rangebit}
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

* gain ladder stand-in: its range switch gates and up to 0.25 uA at vtap
xrange1 0 rsel 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrange0 0 rselb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
iload vtap 0 {load}

* off switches alone, vtap held at the mid tap, for their leakage
xmux_off vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vtap_off tap_mux
vleak vtap_off 0 0.8

* microvolt drops across the switch need tight tolerances
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
let vtaps = vector(32)
let errors = 0
let failed = 0
let current = 0
let leak = 0
let vtap_sink = 0
let tap_sink = 0
let vtap_source = 0
let tap_source = 0

* all 32 codes
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let value = rest - 2 * floor(rest / 2)
    alterparam bit$&bit = $&value
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  reset
  set before = "$curplot"
  op
  strcmp same "$curplot" "$before"
  if $same = 0
    let failed[0] = failed + 1
  end
  let vtaps[code] = v(vtap)
  let supply = v(vdd)
  let index = 0
  while index < 32
    set node = "sel$&index"
    let level = v($node) / supply
    if index = code
      if level < 0.9
        let errors[0] = errors + 1
      end
    else
      if level > 0.1
        let errors[0] = errors + 1
      end
    end
    let index = index + 1
  end
  if abs(v(vtap) - v(t$&code)) > 1e-5
    let errors[0] = errors + 1
  end
  let code = code + 1
end
let current[0] = -i(vref)

* source resistance at code 16, 0.25 uA each way
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam bit4 = 1
alterparam load = 0.25u
reset
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  let failed[0] = failed + 1
end
let vtap_sink[0] = v(vtap)
let tap_sink[0] = v(t16)
alterparam load = -0.25u
reset
set before = "$curplot"
op
strcmp same "$curplot" "$before"
if $same = 0
  let failed[0] = failed + 1
end
let vtap_source[0] = v(vtap)
let tap_source[0] = v(t16)

* includes ngspice's gmin of 1 pS a junction, about 100 pA at 0.8 V
let leak[0] = -i(vleak)

echo "op_failures = $&failed"
if failed = 0
  let steps = vtaps[1,31] - vtaps[0,30]
  let step_max = maximum(steps) * 1e3
  let step_min = minimum(steps) * 1e3
  let step_mean = (vtaps[31] - vtaps[0]) / 31 * 1e3
  let monotonic = step_min gt 0
  let mid = (vtaps[15] + vtaps[16]) / 2
  let code0 = vtaps[0]
  let code16 = vtaps[16]
  let code31 = vtaps[31]
  let rth = (tap_source - tap_sink) / 0.5e-6 / 1e3
  let ron = ((vtap_source - tap_source) - (vtap_sink - tap_sink)) / 0.5e-6
  let current_ua = current * 1e6
  let leak_pa = leak * 1e12
  echo "select_errors = $&errors"
  echo "string_current_ua = $&current_ua"
  echo "vtap_code0 = $&code0"
  echo "vtap_code16 = $&code16"
  echo "vtap_code31 = $&code31"
  echo "vtap_mid = $&mid"
  echo "step_mean_mv = $&step_mean"
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  echo "monotonic = $&monotonic"
  echo "rth_kohm = $&rth"
  echo "ron_ohm = $&ron"
  echo "off_leak_pa = $&leak_pa"
end
.endc

.end
