startup: 10 us ramp of supply and references from all nodes at zero, a late iref, a start from the cell's off state and a wake from sleep
.param code=16 rng=1 ramp=1 supply={vdd} current=2u delay=0 held=0
.param asleep=0 wake_time=5u xsleep=0 gsleep=0 vssleep=0
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.include benches/transfer.inc
.include spice/thermo_core.spice
.include spice/thermo_channel.spice

* the open channel joined as thermo_channel joins it, with wake brought out to a pin
.subckt startup_channel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout wake
xchannel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout wake vlo vhi vbn x x vout iref_core
+ iref_core thermo_channel_open
.ends startup_channel

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout wake startup_channel
.include benches/sample_load.inc

* with ramp = 0 every source sits at its final value, for the operating point
vsupply vdd 0 pwl(0 {supply*(1 - ramp)} 10u {supply})
vreference vref_source 0 pwl(0 {1.2*(1 - ramp)} 10u 1.2)
rreference vref_source vref 10
ireference 0 iref pwl(0 {current*(1 - ramp)} {delay + 1n} {current*(1 - ramp)} {delay + 10u} {current})
rireference iref 0 1g
etrim0 trim0_source 0 vdd 0 {bit(code, 0)}
etrim1 trim1_source 0 vdd 0 {bit(code, 1)}
etrim2 trim2_source 0 vdd 0 {bit(code, 2)}
etrim3 trim3_source 0 vdd 0 {bit(code, 3)}
etrim4 trim4_source 0 vdd 0 {bit(code, 4)}
erange range_source 0 vdd 0 {rng}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k

* wake follows the supply, except in the runs from sleep, where it steps up at wake_time
vwake wake_level 0 pwl(0 {1 - asleep} {wake_time} {1 - asleep} {wake_time + 10n} 1)
bwake wake 0 v = v(vdd)*v(wake_level)

* the off state of the cell with the supply up: mirror gate and x at the rail, no current
* a run from sleep holds these nets at the values of its own sleep operating point instead
.ic v(xdut.x)={asleep == 1 ? xsleep : held*supply} v(xdut.xchannel.g)={asleep == 1 ? gsleep : held*supply}
+ v(xdut.xchannel.vs)={asleep == 1 ? vssleep : 0}
vcorner corner_vdd 0 {vdd}
bcorner corner_temp 0 v = temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* scalars kept across analyses live in the const plot
setplot const
let cornervdd = 0
let cornertemp = 0
let dietemp = 0
let expected = 0
let band = 0
let rangepin = 0
let supplyvalue = 0
let currentvalue = 0
let delayvalue = 0
let stop = 0
let index = 0
let heldvalue = 0
let rampvalue = 1
let asleepvalue = 0
let wakevalue = 5e-6
let origin = 0
let start_x_expected = 0
let start_g_expected = 0
let start_vs_expected = 0
let sleep_vout = 0
let settle = vector(10)*0
let expects = vector(10)*0
let bands = vector(10)*0
let source = 0
let final = vector(10)*0
let ripple = vector(10)*0
let leg_gate_70c = 0
op
let cornervdd = v(corner_vdd)
let cornertemp = v(corner_temp)

* ten runs: range 0, range 1, range 1 at 1.98 v, iref 100 us late, iref absent, off state,
* then range 0 with iref 100 us late and from the off state, and both ranges from sleep
while index < 10
  let rangepin = 1
  let supplyvalue = cornervdd
  let currentvalue = 2e-6
  let delayvalue = 0
  * every run stops 230 us after iref arrives, so an output that never settles reads past the 200 us limit
  let stop = 230e-6
  let heldvalue = 0
  let rampvalue = 1
  let asleepvalue = 0
  if index = 0
    let rangepin = 0
  end
  if index = 2
    let supplyvalue = 1.98
  end
  if index = 3
    let delayvalue = 100e-6
    let stop = 330e-6
  end
  if index = 4
    let currentvalue = 0
  end
  if index = 5
    let heldvalue = 1
    let rampvalue = 0
  end

  if index = 6
    let rangepin = 0
    let delayvalue = 100e-6
    let stop = 330e-6
  end
  if index = 7
    let rangepin = 0
    let heldvalue = 1
    let rampvalue = 0
  end

  * every supply and reference up from t = 0 with the channel asleep; the run ends 230 us after wake
  if index = 8
    let asleepvalue = 1
    let rampvalue = 0
    let stop = wakevalue + 230e-6
  end
  if index = 9
    let rangepin = 0
    let asleepvalue = 1
    let rampvalue = 0
    let stop = wakevalue + 230e-6
  end
  let origin = delayvalue
  if asleepvalue > 0.5
    let origin = wakevalue
  end
  alterparam rng = $&rangepin
  alterparam supply = $&supplyvalue
  alterparam current = $&currentvalue
  alterparam delay = $&delayvalue
  alterparam held = 0
  alterparam asleep = 0
  alterparam wake_time = $&wakevalue

  * die temperature
  * range 1 starts at 37 c, inside its window, because at 0 c and 70 c it settles onto a clipped rail
  let dietemp = 37
  if rangepin = 0
    let dietemp = cornertemp
  end
  if index = 4
    let dietemp = cornertemp
  end

  * expected output from the operating point, solved once for each range, supply and die temperature
  * the late-iref and off-state runs share their range's first run, and iref absent needs none
  let source = index
  if index = 3
    let source = 1
  end
  if index = 5
    let source = 1
  end
  if index = 6
    let source = 0
  end
  if index = 7
    let source = 0
  end
  if index = 8
    let source = 1
  end
  if index = 9
    let source = 0
  end
  if source < index
    let expected = const.expects[source]
    let band = const.bands[source]
  end
  if source = index
    if index <> 4
      alterparam ramp = 0
      reset
      option temp = $&dietemp
      op
      let expected = v(vsample)
      let band = 0.1*abs(v(transfer_s1))
      if rangepin = 0
        let band = 0.1*abs(v(transfer_s0))
      end
    end
  end
  let const.expects[index] = expected
  let const.bands[index] = band

  * ramps from all nodes at zero
  * the off state starts from an operating point that .ic holds with every source up, since
  * uic charges the capacitors as if each unset node sat at 0 and put the mirror gate at 3.6 v
  alterparam ramp = $&rampvalue
  alterparam held = $&heldvalue

  * sleep state
  * a plain op ignores .ic and finds the sleep state; the .ic then holds x, g and vs at those values
  * through the transient's own operating point, which would otherwise pin them at 0
  let start_x_expected = heldvalue*supplyvalue
  let start_g_expected = heldvalue*supplyvalue
  let start_vs_expected = 0
  if asleepvalue > 0.5
    alterparam asleep = 1
    reset
    option temp = $&dietemp
    save vsample xdut.xchannel.vs xdut.x xdut.xchannel.g
    op
    let sleep_vout = 1
    let sleep_vout = abs(v(vsample))
    if sleep_vout > 10e-3
      echo "run $&index is not asleep at its operating point: the output sits at $&sleep_vout V"
      quit 1
    end
    let start_x_expected = v(xdut.x)
    let start_g_expected = v(xdut.xchannel.g)
    let start_vs_expected = v(xdut.xchannel.vs)
    alterparam xsleep = $&start_x_expected
    alterparam gsleep = $&start_g_expected
    alterparam vssleep = $&start_vs_expected
  end

  reset
  option temp = $&dietemp
  save vsample xdut.xchannel.vs xdut.x xdut.xchannel.g
  if heldvalue + asleepvalue > 0.5
    tran 0.2u $&stop 0 1u
  else
    tran 0.2u $&stop 0 1u uic
  end

  * records for the datasheet's start-up plot
  if index = 0
    wrdata startup_r0.txt v(vsample)
  end
  if index = 1
    wrdata startup_r1.txt v(vsample)
  end

  * start state
  * a net missing from the netlist keeps -1 here and stops the bench, as does an .ic that did not hold
  let start_x = -1
  let start_g = -1
  let start_vs = -1
  let start_x = v(xdut.x)[0]
  let start_g = v(xdut.xchannel.g)[0]
  let start_vs = v(xdut.xchannel.vs)[0]
  let start_error = abs(start_x - start_x_expected) + abs(start_g - start_g_expected) + abs(start_vs - start_vs_expected)
  if start_error > 1e-3
    echo "run $&index starts $&start_error V away from its initial state: a net set by .ic is missing or not held"
    quit 1
  end

  let const.final[index] = v(vsample)[length(time) - 1]
  * with iref absent the output only has to leave the window
  if index = 4
    let const.settle[index] = 0
  else
    let outside = abs(v(vsample) - expected) gt band
    let const.settle[index] = vecmax(outside*time) - origin
    let late = time gt (origin + 150e-6)
    let vsmax = vecmax(v(xdut.xchannel.vs)*late)
    let vsmin = vecmin(v(xdut.xchannel.vs)*late + 10*(1 - late))
    let const.ripple[index] = vsmax - vsmin
  end
  let index = index + 1
end

* start-up switch gate at 70 c once settled, from the operating point at the corner's supply
alterparam ramp = 0
alterparam held = 0
alterparam rng = 0
alterparam supply = $&cornervdd
alterparam current = 2e-6
alterparam delay = 0
alterparam asleep = 0
reset
option temp = 70
save xdut.xchannel.sd
op
let leg_gate_70c = 1000*v(xdut.xchannel.sd)
echo "leg_gate_70c_mv = $&leg_gate_70c"

* each range settles by the worst of its start-up cases
* the off-state starts are the ones that need the start-up leg
let settle_r0_ramp = 1e6*const.settle[0]
let settle_r0_late = 1e6*const.settle[6]
let settle_r0_off = 1e6*const.settle[7]
let settle_r0_sleep = 1e6*const.settle[9]
let settle_r0 = settle_r0_ramp
if settle_r0_late > settle_r0
  let settle_r0 = settle_r0_late
end
if settle_r0_off > settle_r0
  let settle_r0 = settle_r0_off
end
if settle_r0_sleep > settle_r0
  let settle_r0 = settle_r0_sleep
end

* range 1 adds the ramp at 1.98 v
let settle_ramp = 1e6*const.settle[1]
let settle_high = 1e6*const.settle[2]
let settle_late = 1e6*const.settle[3]
let settle_off = 1e6*const.settle[5]
let settle_r1_sleep = 1e6*const.settle[8]
let settle_r1 = settle_ramp
if settle_high > settle_r1
  let settle_r1 = settle_high
end
if settle_late > settle_r1
  let settle_r1 = settle_late
end
if settle_off > settle_r1
  let settle_r1 = settle_off
end
if settle_r1_sleep > settle_r1
  let settle_r1 = settle_r1_sleep
end
let ripple_mv = 1000*vecmax(const.ripple)
let vout_no_iref = const.final[4]
echo "settle_r0_us = $&settle_r0"
echo "settle_r0_ramp_us = $&settle_r0_ramp"
echo "settle_r0_late_iref_us = $&settle_r0_late"
echo "settle_r0_off_us = $&settle_r0_off"
echo "settle_r0_sleep_us = $&settle_r0_sleep"
echo "settle_r1_us = $&settle_r1"
echo "settle_r1_ramp_us = $&settle_ramp"
echo "settle_high_supply_us = $&settle_high"
echo "settle_late_iref_us = $&settle_late"
echo "settle_off_us = $&settle_off"
echo "settle_r1_sleep_us = $&settle_r1_sleep"
echo "vs_ripple_mv = $&ripple_mv"
echo "vout_no_iref_v = $&vout_no_iref"

* a dead bias that reads in range fails the bench
if vout_no_iref < 1.45
  echo "with iref absent vout rests at $&vout_no_iref V, inside the output window"
  quit 1
end
.endc
.end
