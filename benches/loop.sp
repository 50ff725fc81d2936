loop: op-amp loop gain in both ranges, the follower loop of the cell mirror and the iref loop
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include spice/thermo_core.spice
.include spice/thermo_channel.spice

* channel with its three loops open
xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout vdd vlo vhi vbn x xf amp_out iref_core iref_gate
+ thermo_channel_open

* follower loop probe, x to xf
vfollower xf x dc 0 ac 0
ifollower 0 xf dc 0 ac 0

* op-amp loop probe, op-amp output to vout
vamplifier vout amp_out dc 0 ac 0
iamplifier 0 vout dc 0 ac 0

* iref loop probe, the inner iref net to the helper's gate
vbias iref_gate iref_core dc 0 ac 0
ibias 0 iref_gate dc 0 ac 0

* output capacitance of the chip's iref source, up to the 10 pf that the pin allows
csource iref 0 0

bcorner corner_temp 0 v = temper

.include benches/sample_load.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let margins = vector(6)*0
let crossings = vector(6)*0
let ends = vector(2)*0
let cornertemp = 0
let vout_corner = 0
let tx = 0
let vx = 0
let s1 = 0
let target = 0
let trimmed = 0
let probe = 0
let kind = 0
let rangevalue = 0
let codevalue = 0
let capvalue = 0
let dietemp = 0

* output at the corner's own temperature
op
let vout_corner = v(vout)
let cornertemp = v(corner_temp)
echo "vout_corner_v = $&vout_corner"

* trim at 37 c from the two end codes, as the span and function benches do
* codes and ranges are set by altering the pin drive gains, because a reset costs seconds
option temp = 37
alter @etrim0[gain] = 0
alter @etrim1[gain] = 0
alter @etrim2[gain] = 0
alter @etrim3[gain] = 0
alter @etrim4[gain] = 0
op
let const.ends[0] = v(vout)
alter @etrim0[gain] = 1
alter @etrim1[gain] = 1
alter @etrim2[gain] = 1
alter @etrim3[gain] = 1
alter @etrim4[gain] = 1
op
let const.ends[1] = v(vout)
let tx = v(transfer_tx)
let vx = v(transfer_vx)
let s1 = v(transfer_s1)
let target = vx + s1*(37 - tx)
let trimmed = floor(31*(const.ends[0] - target)/(const.ends[0] - const.ends[1]) + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
echo "trim_code = $&trimmed"

* probes, each one loop at one temperature:
*   0  follower loop, range 0 at 37 c and code 16
*   1  op-amp loop, range 0 at the corner's temperature
*   2  iref loop without source capacitance, at the corner's temperature
*   3  iref loop with 10 pf of source capacitance
*   4  op-amp loop, range 1 at 25 c
*   5  op-amp loop, range 1 at 45 c
* every probe but the follower's runs at the trim code
while probe < 6
  let kind = 1
  let rangevalue = 0
  let codevalue = trimmed
  let capvalue = 0
  let dietemp = cornertemp
  if probe = 0
    let kind = 0
    let codevalue = 16
    let dietemp = 37
  end
  if probe = 2
    let kind = 2
  end
  if probe = 3
    let kind = 2
    let capvalue = 10e-12
  end
  if probe = 4
    let rangevalue = 1
    let dietemp = 25
  end
  if probe = 5
    let rangevalue = 1
    let dietemp = 45
  end
  let bit0 = codevalue - 2*floor(codevalue/2)
  let bit1 = floor(codevalue/2) - 2*floor(codevalue/4)
  let bit2 = floor(codevalue/4) - 2*floor(codevalue/8)
  let bit3 = floor(codevalue/8) - 2*floor(codevalue/16)
  let bit4 = floor(codevalue/16) - 2*floor(codevalue/32)
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  alter @etrim4[gain] = $&bit4
  alter @erange[gain] = $&rangevalue
  alter @csource[capacitance] = $&capvalue
  option temp = $&dietemp

  * voltage injection
  if kind = 0
    alter @vfollower[acmag] = 1
  end
  if kind = 1
    alter @vamplifier[acmag] = 1
  end
  if kind = 2
    alter @vbias[acmag] = 1
  end
  ac dec 40 0.1 1g
  if kind = 0
    let voltage1 = v(xf)
    let current1 = i(vfollower)
    alter @vfollower[acmag] = 0
    alter @ifollower[acmag] = 1
  end
  if kind = 1
    let voltage1 = v(vout)
    let current1 = i(vamplifier)
    alter @vamplifier[acmag] = 0
    alter @iamplifier[acmag] = 1
  end
  if kind = 2
    let voltage1 = v(iref_gate)
    let current1 = i(vbias)
    alter @vbias[acmag] = 0
    alter @ibias[acmag] = 1
  end
  set first = $curplot

  * current injection
  ac dec 40 0.1 1g
  if kind = 0
    let voltage2 = v(xf)
    let current2 = i(vfollower)
    alter @ifollower[acmag] = 0
  end
  if kind = 1
    let voltage2 = v(vout)
    let current2 = i(vamplifier)
    alter @iamplifier[acmag] = 0
  end
  if kind = 2
    let voltage2 = v(iref_gate)
    let current2 = i(vbias)
    alter @ibias[acmag] = 0
  end

  * return ratio from the voltage and current injections
  let loopgain = -1/(1 - 1/(2*({$first}.current1*voltage2 - {$first}.voltage1*current2) + {$first}.voltage1 + current2))
  let magnitude = db(loopgain)
  let phase = 180*cph(loopgain)/pi
  let frequencies = real(frequency)
  let count = length(magnitude)
  let crossing = -1
  let index = 1
  while index < count
    if magnitude[index] < 0
      if magnitude[index - 1] >= 0
        let crossing = index
        break
      end
    end
    let index = index + 1
  end
  if crossing < 1
    echo "loop probe $&probe has no unity-gain crossing"
    quit 1
  end
  let share = magnitude[crossing - 1]/(magnitude[crossing - 1] - magnitude[crossing])
  let phase_unity = phase[crossing - 1] + share*(phase[crossing] - phase[crossing - 1])
  let const.margins[probe] = 180 + phase_unity
  let const.crossings[probe] = frequencies[crossing - 1]*(frequencies[crossing]/frequencies[crossing - 1])^share
  let dc_phase = phase[0]
  if abs(dc_phase) > 10
    echo "loop probe $&probe starts at $&dc_phase degrees, not a negative feedback loop"
    quit 1
  end
  let probe = probe + 1
end

* each range takes the lower of its op-amp loop and the follower loop
let follower = const.margins[0]
let opamp_r0 = const.margins[1]
let unity_r0 = const.crossings[1]/1e3
let opamp_r1_25c = const.margins[4]
let opamp_r1_45c = const.margins[5]
let opamp_r1 = opamp_r1_25c
let unity_r1 = const.crossings[4]/1e3
if opamp_r1_45c < opamp_r1
  let opamp_r1 = opamp_r1_45c
  let unity_r1 = const.crossings[5]/1e3
end
let pm_r0 = opamp_r0
if follower < pm_r0
  let pm_r0 = follower
end
let pm_r1 = opamp_r1
if follower < pm_r1
  let pm_r1 = follower
end
let unity_follower = const.crossings[0]/1e3

* the iref loop takes the lower of its two source capacitances
let bias_0p = const.margins[2]
let bias_10p = const.margins[3]
let pm_bias = bias_0p
if bias_10p < pm_bias
  let pm_bias = bias_10p
end
let unity_bias_0p = const.crossings[2]/1e3
let unity_bias_10p = const.crossings[3]/1e3

echo "follower_pm_deg = $&follower"
echo "opamp_pm_r0_deg = $&opamp_r0"
echo "opamp_pm_r1_25c_deg = $&opamp_r1_25c"
echo "opamp_pm_r1_45c_deg = $&opamp_r1_45c"
echo "opamp_pm_r1_deg = $&opamp_r1"
echo "pm_r0_deg = $&pm_r0"
echo "pm_r1_deg = $&pm_r1"
echo "bias_pm_0p_deg = $&bias_0p"
echo "bias_pm_10p_deg = $&bias_10p"
echo "pm_bias_deg = $&pm_bias"
echo "follower_unity_khz = $&unity_follower"
echo "unity_r0_khz = $&unity_r0"
echo "unity_r1_khz = $&unity_r1"
echo "bias_unity_0p_khz = $&unity_bias_0p"
echo "bias_unity_10p_khz = $&unity_bias_10p"
.endc
.end
