slope sampler, top step against the sampled level, settling and tap recovery

vsupply vdd 0 {vdd}

* the figures are microvolts on 6 pF, below the default voltage and charge tolerances
.option reltol=1e-5 vntol=1e-8 chgtol=1e-17

* channel output, stepped while sel_in is low
vsignal vin 0 pwl(
+ 0u 0.150 106u 0.150 106.1u 0.275 141u 0.275 141.1u 0.400 176u 0.400
+ 176.1u 0.525 211u 0.525 211.1u 0.650 246u 0.650 246.1u 0.775 281u 0.775
+ 281.1u 0.900 316u 0.900 316.1u 1.025 351u 1.025 351.1u 1.150 386u 1.150
+ 386.1u 1.275 421u 1.275 421.1u 1.400)

* string taps behind their source resistance
vlow lo_source 0 0.197
rlow lo_source vlo 17k
vhigh hi_source 0 1.12
rhigh hi_source vhi 10k

* comparator stand-in, ideal auto-zero switch to 0.9 V and its input capacitance
.param comparator_pf = 0.15
vtrip trip 0 0.9
saz top trip az 0 autozero
.model autozero sw vt={vdd/2} vh=0.1 ron=10 roff=1e15
ccomparator top 0 {comparator_pf*1p}
vcomparator comparator 0 {comparator_pf}

* ramp held at its start level
vramp ramp 0 0

* kit unit capacitance in pF, for the ideal step
.param unit_pf = {sw_cap_mim_ca*(22.4 + sw_cap_mim_dw*1e6)*(22.4 + sw_cap_mim_dw*1e6)*1e12}
vunit unit 0 {unit_pf}

* fifteen phases of 35 us (lo, hi, eleven input levels, lo, hi)
* az rises at the start of a phase, sample 0.25 us and sel 0.5 us later, and they fall at 32.5, 33 and 32.75 us
vaz az 0 pulse({vdd} 0 33.5u 1n 1n 2.498u 35u)
vsample sample 0 pulse(0 {vdd} 1.25u 1n 1n 32.749u 35u)
vsel_lo sel_lo 0 pwl(
+ 0u 0 1.5u 0 1.501u {vdd} 33.75u {vdd} 33.751u 0 456.5u 0
+ 456.501u {vdd} 488.75u {vdd} 488.751u 0)
vsel_hi sel_hi 0 pwl(
+ 0u 0 36.5u 0 36.501u {vdd} 68.75u {vdd} 68.751u 0 491.5u 0
+ 491.501u {vdd} 523.75u {vdd} 523.751u 0)
vsel_in sel_in 0 pwl(
+ 0u 0 71.5u 0 71.501u {vdd} 103.75u {vdd} 103.751u 0 106.5u 0
+ 106.501u {vdd} 138.75u {vdd} 138.751u 0 141.5u 0 141.501u {vdd} 173.75u {vdd}
+ 173.751u 0 176.5u 0 176.501u {vdd} 208.75u {vdd} 208.751u 0 211.5u 0
+ 211.501u {vdd} 243.75u {vdd} 243.751u 0 246.5u 0 246.501u {vdd} 278.75u {vdd}
+ 278.751u 0 281.5u 0 281.501u {vdd} 313.75u {vdd} 313.751u 0 316.5u 0
+ 316.501u {vdd} 348.75u {vdd} 348.751u 0 351.5u 0 351.501u {vdd} 383.75u {vdd}
+ 383.751u 0 386.5u 0 386.501u {vdd} 418.75u {vdd} 418.751u 0 421.5u 0
+ 421.501u {vdd} 453.75u {vdd} 453.751u 0)

Xsampler vdd 0 vin vlo vhi sel_in sel_lo sel_hi sample ramp top slope_sampler

.control
set num_threads=1
save v(top) v(xsampler.plate) v(vin) v(lo_source) v(hi_source) v(unit) v(comparator) i(vsupply)
tran 10n 526u

* ideal step on top, Cs/(Cs + Cr + Cp) of the sampled level
let unit = v(unit)[0]
let ideal = 2*unit/(6*unit + v(comparator)[0])

* measures read about seven digits, so they are taken on small residues
let top_held = v(top) - 0.9
let top_lo = v(top) - 0.9 + ideal*v(lo_source)
let top_hi = v(top) - 0.9 + ideal*v(hi_source)
let top_in = v(top) - 0.9 + ideal*v(vin)
let plate_lo = abs(v(xsampler.plate) - v(lo_source))
let plate_hi = abs(v(xsampler.plate) - v(hi_source))
let plate_in = abs(v(xsampler.plate) - v(vin))

* 0 lo, 1 hi, 2 input
compose paths values 0 1 2 2 2 2 2 2 2 2 2 2 2 0 1
let phases = length(paths)
let residues = vector(phases)
let levels = vector(phases)
let errors = vector(phases)
let settles = vector(phases)
let grounds = vector(phases)
let missing = 0

let phase = 0
while phase < phases
  let start = 1e-6 + phase*35e-6
  let closed = start + 0.501e-6
  let instant = start + 32.49e-6
  let released = start + 34.5e-6
  if paths[phase] = 0
    set source = lo_source
    set path = lo
  end
  if paths[phase] = 1
    set source = hi_source
    set path = hi
  end
  if paths[phase] = 2
    set source = vin
    set path = in
  end

  let held = 1e99
  let final = 1e99
  let level = 1e99
  let error = 1e99
  let ground = 1e99
  meas tran held find top_held at=$&instant
  meas tran final find top_$path at=$&released
  meas tran level find v($source) at=$&instant
  meas tran error find plate_$path at=$&instant
  meas tran ground find v(xsampler.plate) at=$&released
  if held > 1e98 or final > 1e98 or level > 1e98 or error > 1e98 or ground > 1e98
    let missing = missing + 1
  end

* last time the plate was more than 0.05 mV from its source
  let settled = -1
  meas tran settled when plate_$path=5e-5 cross=last from=$&closed to=$&instant
  if error >= 5e-5
    let settled = instant
  end
  if settled < 0
    let missing = missing + 1
  end

  let residues[phase] = held - final
  let levels[phase] = level
  let errors[phase] = error
  let settles[phase] = settled - closed
  let grounds[phase] = abs(ground)
  let phase = phase + 1
end

if missing > 0
  echo "measures missing: $&missing"
  quit 1
end

* end-point line through the lowest and highest input level
* the step is ideal*level + residue, so the residue carries every departure from the ideal line
let lowest = 2
let highest = 12
let slope = (residues[highest] - residues[lowest])/(levels[highest] - levels[lowest])
let offset = residues[lowest] - slope*levels[lowest]
let gain = ideal + slope
let worst = 0
let index = lowest
while index <= highest
  let deviation = abs(residues[index] - offset - slope*levels[index])
  if deviation > worst
    let worst = deviation
  end
  let index = index + 1
end
let nonlinearity_top = 1e3*worst
let nonlinearity = 1e3*worst/gain
let gain_error = 100*slope/ideal
let offset_top = 1e3*offset
let offset_input = 1e3*offset/gain
echo "sampler_gain = $&gain"
echo "sampler_gain_ideal = $&ideal"
echo "sampler_gain_error_pct = $&gain_error"
echo "sampler_nonlinearity_top_mv = $&nonlinearity_top"
echo "sampler_nonlinearity_mv = $&nonlinearity"
echo "sampler_offset_top_mv = $&offset_top"
echo "sampler_offset_mv = $&offset_input"

* taps read through the input line, and their shift with vin
let lo_first = 1e3*(residues[0] - offset - slope*levels[0])/gain
let lo_second = 1e3*(residues[13] - offset - slope*levels[13])/gain
let hi_first = 1e3*(residues[1] - offset - slope*levels[1])/gain
let hi_second = 1e3*(residues[14] - offset - slope*levels[14])/gain
let lo_shift = lo_second - lo_first
let hi_shift = hi_second - hi_first
echo "lo_error_mv = $&lo_first"
echo "hi_error_mv = $&hi_first"
echo "lo_vin_shift_mv = $&lo_shift"
echo "hi_vin_shift_mv = $&hi_shift"

* settling, worst phase of each path
let settle_lo = 1e6*vecmax(settles*(paths eq 0))
let settle_hi = 1e6*vecmax(settles*(paths eq 1))
let settle_in = 1e6*vecmax(settles*(paths eq 2))
let plate_error_lo = 1e6*vecmax(errors*(paths eq 0))
let plate_error_hi = 1e6*vecmax(errors*(paths eq 1))
let plate_error_in = 1e6*vecmax(errors*(paths eq 2))
let ground_worst = 1e6*vecmax(grounds)
echo "settle_in_us = $&settle_in"
echo "settle_lo_us = $&settle_lo"
echo "settle_hi_us = $&settle_hi"
echo "plate_error_in_uv = $&plate_error_in"
echo "plate_error_lo_uv = $&plate_error_lo"
echo "plate_error_hi_uv = $&plate_error_hi"
echo "plate_released_uv = $&ground_worst"

* supply charge of one phase
let charge = 1e99
meas tran charge integ i(vsupply) from=0 to=526u
if charge > 1e98
  quit 1
end
let phase_charge = -1e12*charge/phases
echo "sampler_phase_charge_pc = $&phase_charge"
.endc

.end
