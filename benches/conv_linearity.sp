conv_linearity: the converter and its logic alone, an ideal input at 17 levels, one conversion a level
.include benches/converter.inc
.include spice/thermo_converter.spice

* top floats for a millisecond a phase, so junction leakage must not be buried under the default gmin;
* reltol = 1e-5 read the same codes at tt in twice the time (design notes)
.option gmin=1e-15

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
ibias 0 vbn 2u
xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* references at their nominal levels; the input steps at the start of each 1.5 ms slot
vlo vlo 0 {converter_vlo}
vhi vhi 0 {converter_vhi}
vinput vin 0 pwl(0 0.25 1.5m 0.25 1.5001m 0.31875 3m 0.31875 3.0001m 0.3875 4.5m 0.3875 4.5001m 0.45625
+ 6m 0.45625 6.0001m 0.525 7.5m 0.525 7.5001m 0.59375 9m 0.59375 9.0001m 0.6625 10.5m 0.6625 10.5001m 0.73125
+ 12m 0.73125 12.0001m 0.8 13.5m 0.8 13.5001m 0.86875 15m 0.86875 15.0001m 0.9375 16.5m 0.9375
+ 16.5001m 1.00625 18m 1.00625 18.0001m 1.075 19.5m 1.075 19.5001m 1.14375 21m 1.14375 21.0001m 1.2125
+ 22.5m 1.2125 22.5001m 1.28125 24m 1.28125 24.0001m 1.35)

xdut vdd 0 vbn vin vlo vhi sel_in sel_lo sel_hi sample rst az cmp thermo_converter

* continuous mode, one start pulse of two clocks 20 us into each slot
vreset rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
venable enable 0 {vdd}
vstart start 0 pulse(0 {vdd} 20u 10n 10n 0.5u 1.5m)
.include benches/control.inc

.control
set num_threads=1
save done rst cmp sel_lo sel_hi code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
tran 0.48u 25.5m

* codes at the end of each slot; a conversion that did not finish in its slot keeps -1
let levels = 17
let inputs = vector(17)*0.06875 + 0.25
let codes = vector(17)*0 - 1
let supply = @vsupply[dc]
let unfinished = 0
let slot = 0
while slot < levels
  let window = (time ge 1.5m*(slot + 1) - 2u) and (time le 1.5m*(slot + 1) - 1u)
  if mean(window) = 0
    echo "no time point in the end window of slot $&slot"
    quit 1
  end
  if mean(v(done)*window)/mean(window) < 0.5*supply
    echo "conversion $&slot did not finish inside its slot"
    let unfinished = unfinished + 1
  else
    let sum = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6)
    let sum = sum + 128*v(code7) + 256*v(code8) + 512*v(code9) + 1024*v(code10)
    let codes[slot] = floor(mean(sum*window)/mean(window)/supply + 0.5)
  end
  let slot = slot + 1
end

* end-point line through the first and last codes, in lsb
* a converter whose end codes lie more than 20 % off the ideal gain has no end-point line worth the name,
* so its codes are read against the ideal line, and an unfinished conversion reads as the whole range
let ideal_gain = 1024/(@vconverter_vhi[dc] - @vconverter_vlo[dc])
let ideal = ideal_gain*(inputs - @vconverter_vlo[dc])
let gain = (codes[16] - codes[0])/(inputs[16] - inputs[0])
let line = codes[0] + gain*(inputs - inputs[0])
if abs(gain/ideal_gain - 1) > 0.2
  echo "the end codes lie far off the ideal gain, so the codes are read against the ideal line"
  let line = ideal
end
let inl = abs(codes - line)
let inl_lsb = vecmax(inl)
if unfinished > 0
  let inl_lsb = 2048
end
let gain_error_pct = 100*(gain/ideal_gain - 1)
let code_low = codes[0]
let code_high = codes[16]

* the same line through the unquantized codes of the crossing times, which leaves out the counter's
* and the divider's rounding; a failed measure keeps an earlier value, so each one starts from -1
let half = supply/2
let fractional = vector(17)*0
let found = 0
let slot = 0
while slot < levels
  let phase = 0
  let counts = vector(3)*0
  while phase < 3
    let index = 3*slot + phase + 1
    let release = -1
    let cross = -1
    meas tran release when v(rst)=$&half fall=$&index
    if release > 0
      meas tran cross when v(cmp)=$&half rise=1 td=$&release
    end
    if cross > 0
      let counts[phase] = 4e6*(cross - release)
      let found = found + 1
    end
    let phase = phase + 1
  end
  if counts[2] > counts[0]
    let fractional[slot] = 1024*(counts[1] - counts[0])/(counts[2] - counts[0])
  end
  let slot = slot + 1
end
let analog_gain = (fractional[16] - fractional[0])/(inputs[16] - inputs[0])
let analog_line = fractional[0] + analog_gain*(inputs - inputs[0])
let inl_analog_lsb = vecmax(abs(fractional - analog_line))
if found < 3*levels
  echo "only $&found of the crossings were found"
  let inl_analog_lsb = 2048
end

* counts between the ramp's release and the crossing in the first conversion's lo and hi phases
let lo_release = -1
let lo_cross = -1
let hi_release = -1
let hi_cross = -1
meas tran lo_release when v(rst)=$&half fall=1
meas tran lo_cross when v(cmp)=$&half rise=1 td=$&lo_release
meas tran hi_release when v(rst)=$&half fall=3
meas tran hi_cross when v(cmp)=$&half rise=1 td=$&hi_release
let span_counts = 4e6*((hi_cross - hi_release) - (lo_cross - lo_release))
if lo_release < 0 or lo_cross < 0 or hi_release < 0 or hi_cross < 0
  echo "a crossing of the first conversion was not found, so no count lies between them"
  let span_counts = 0
end
echo "inl_lsb = $&inl_lsb"
echo "inl_analog_lsb = $&inl_analog_lsb"
echo "span_counts = $&span_counts"
echo "gain_error_pct = $&gain_error_pct"
echo "code_at_0v25 = $&code_low"
echo "code_at_1v35 = $&code_high"
.endc
.end
