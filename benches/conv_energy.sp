conv_energy: energy of one on-demand reading from sleep, from start to the return to sleep
.include spice/thermo_core.spice
.include spice/thermo_channel.spice
.include spice/thermo_converter.spice
.include spice/thermo_sensor.spice

vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 10

* iref from a pfet_01v8 mirror output; the mirror has a supply of its own, so that the 2 uA of its
* input diode stays out of the sensor's vdd current
vmirror_supply mirror_supply 0 {vdd}
ireference mirror 0 2u
xmirror_in mirror mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out iref_source mirror mirror_supply mirror_supply sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref iref_source iref 0

* trim code 16 in range 1, with no trim search, since the energy hardly moves with the code
etrim0 trim0_source 0 vdd 0 0
etrim1 trim1_source 0 vdd 0 0
etrim2 trim2_source 0 vdd 0 0
etrim3 trim3_source 0 vdd 0 0
etrim4 trim4_source 0 vdd 0 1
erange range_source 0 vdd 0 1
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k

* the logic's pins: reset released at 1 us, enable low, one start pulse of two clocks at 2 us
vreset rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
venable enable 0 0
vstart start 0 pwl(0 0 2u 0 2.01u {vdd} 2.5u {vdd} 2.51u 0)

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout wake_logic sel_in sel_lo sel_hi sample rst az cmp
+ thermo_sensor
.include benches/control.inc

* the energy integral needs no tighter tolerance than the whole-sensor conversion's
.options reltol=1e-3 klu

.control
set num_threads=1

* the logic's switching energy from its liberty, over a gate-level conversion in icarus
shell rm -f logic_power.raw
shell python3 $ROOT/tools/logic_power.py --raw logic_power.raw --out .
setplot const
let logic_energy_nj = -1
let logic_clock_nj = -1
let logic_time_ms = -1
load logic_power.raw
let const.logic_energy_nj = energy_nj
let const.logic_clock_nj = clock_nj
let const.logic_time_ms = time_ms
if const.logic_energy_nj < 0
  echo "no liberty energy from tools/logic_power.py"
  quit 1
end

save vsupply#branch vreference#branch viref#branch vdd vref iref start done wake_logic
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
tran 2u 1.6m

* a reading that never finished leaves done low and fails here
let supply = v(vdd)[0]
let last = length(time) - 1
if v(done)[last] < 0.5*supply
  echo "done never rose within 1.6 ms"
  quit 1
end

* window from start to the later of done rising and wake falling
* a failed measure keeps an earlier value, so each one starts from -1 and is checked
let half = supply/2
let start_at = -1
let done_at = -1
let asleep_at = -1
meas tran start_at when v(start)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
meas tran asleep_at when v(wake_logic)=$&half fall=1 td=2u
if start_at < 0 or done_at < 0 or asleep_at < 0
  echo "the start, done or the return to sleep was not found"
  quit 1
end
let end_at = done_at
if asleep_at > done_at
  let end_at = asleep_at
end

* power into the sensor's pins
let vdd_power = -v(vdd)*vsupply#branch
let vref_power = -v(vref)*vreference#branch
let iref_power = v(iref)*viref#branch
meas tran vdd_energy integ vdd_power from=$&start_at to=$&end_at
meas tran vref_energy integ vref_power from=$&start_at to=$&end_at
meas tran iref_energy integ iref_power from=$&start_at to=$&end_at
let vdd_nj = 1e9*vdd_energy
let vref_nj = 1e9*vref_energy
let iref_nj = 1e9*iref_energy
let energy_nj = vdd_nj + vref_nj + iref_nj
let logic_energy_nj = const.logic_energy_nj
let logic_clock_nj = const.logic_clock_nj
let logic_time_ms = const.logic_time_ms
let total_nj = energy_nj + logic_energy_nj
let time_ms = 1e3*(end_at - start_at)

let code = v(code0)[last] + 2*v(code1)[last] + 4*v(code2)[last] + 8*v(code3)[last] + 16*v(code4)[last]
let code = code + 32*v(code5)[last] + 64*v(code6)[last] + 128*v(code7)[last] + 256*v(code8)[last]
let code = code + 512*v(code9)[last] + 1024*v(code10)[last]
let code = floor(code/supply + 0.5)

* a reading that stopped early would spend less, so the code and the duration must be a reading's
if code < 450 or code > 900 or time_ms < 0.8 or time_ms > 1.6
  echo "code $&code after $&time_ms ms is no reading of 37 C at code 16 in range 1"
  quit 1
end

echo "energy_nj = $&energy_nj"
echo "logic_energy_nj = $&logic_energy_nj"
echo "total_nj = $&total_nj"
echo "vdd_nj = $&vdd_nj"
echo "vref_nj = $&vref_nj"
echo "iref_nj = $&iref_nj"
echo "logic_clock_nj = $&logic_clock_nj"
echo "time_ms = $&time_ms"
echo "logic_time_ms = $&logic_time_ms"
echo "code = $&code"
.endc
.end
