loop: op-amp loop gain in both ranges and the follower loop of the cell mirror
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include spice/thermo_core.spice
.include spice/thermo_channel.spice

* channel with both loops open
xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout x xf amp_out iref thermo_channel_open

* follower loop probe, x to xf
vfollower xf x dc 0 ac 0
ifollower 0 xf dc 0 ac 0

* op-amp loop probe, op-amp output to vout
vamplifier vout amp_out dc 0 ac 0
iamplifier 0 vout dc 0 ac 0

.include benches/sample_load.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let margins = vector(3)*0
let crossings = vector(3)*0
let probe = 0

* probe 0 is the follower loop, probes 1 and 2 the op-amp loop in ranges 0 and 1
let probe = 0
let vout_corner = 0

* output at the corner's own temperature, then every loop at 37 c, where range 1
* sits inside its output window; the corner still sets process, supply and passives
op
let vout_corner = v(vout)
echo "vout_corner_v = $&vout_corner"
while probe < 3
  if probe = 2
    alterparam rng = 1
  else
    alterparam rng = 0
  end
  reset
  option temp=37
  if probe = 0
    alter @vfollower[acmag] = 1
    alter @ifollower[acmag] = 0
  else
    alter @vamplifier[acmag] = 1
    alter @iamplifier[acmag] = 0
  end
  ac dec 40 0.1 1g
  if probe = 0
    let voltage1 = v(xf)
    let current1 = i(vfollower)
    alter @vfollower[acmag] = 0
    alter @ifollower[acmag] = 1
  else
    let voltage1 = v(vout)
    let current1 = i(vamplifier)
    alter @vamplifier[acmag] = 0
    alter @iamplifier[acmag] = 1
  end
  set first = $curplot
  ac dec 40 0.1 1g
  if probe = 0
    let voltage2 = v(xf)
    let current2 = i(vfollower)
    alter @ifollower[acmag] = 0
  else
    let voltage2 = v(vout)
    let current2 = i(vamplifier)
    alter @iamplifier[acmag] = 0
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

let follower = const.margins[0]
let opamp_r0 = const.margins[1]
let opamp_r1 = const.margins[2]
let pm_r0 = opamp_r0
if follower < pm_r0
  let pm_r0 = follower
end
let pm_r1 = opamp_r1
if follower < pm_r1
  let pm_r1 = follower
end
let unity_follower = const.crossings[0]/1e3
let unity_r0 = const.crossings[1]/1e3
let unity_r1 = const.crossings[2]/1e3
echo "follower_pm_deg = $&follower"
echo "opamp_pm_r0_deg = $&opamp_r0"
echo "opamp_pm_r1_deg = $&opamp_r1"
echo "pm_r0_deg = $&pm_r0"
echo "pm_r1_deg = $&pm_r1"
echo "follower_unity_khz = $&unity_follower"
echo "unity_r0_khz = $&unity_r0"
echo "unity_r1_khz = $&unity_r1"
.endc
.end
