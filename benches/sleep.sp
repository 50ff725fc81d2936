sleep: the sensor asleep from t = 0 with the clock stopped, current from vdd, vref and iref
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

* trim code 16 in range 1 through the bench's 1 kohm source resistance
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

* the logic's sleep levels
vwake wake 0 0
vrst rst 0 {vdd}
vaz az 0 0
vsample sample 0 0
vsel_lo sel_lo 0 0
vsel_in sel_in 0 0
vsel_hi sel_hi 0 0

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout wake sel_in sel_lo sel_hi sample rst az cmp
+ thermo_sensor

.control
set num_threads=1

* the logic's leakage from its liberty, loaded into the const plot before the transient
shell rm -f logic_power.raw
shell python3 $ROOT/tools/logic_power.py --leakage-only --raw logic_power.raw
setplot const
let supply_offset = 0
let logic_leakage_na = -1
load logic_power.raw
let const.logic_leakage_na = leakage_na
if const.logic_leakage_na < 0
  echo "no liberty leakage from tools/logic_power.py"
  quit 1
end

save vsupply#branch vreference#branch viref#branch etrim4#branch erange#branch vdd vref iref vout cmp
+ xdut.vbn xdut.iref_core xdut.vlo xdut.vhi xdut.xchannel.sleep xdut.xchannel.g xdut.xchannel.vs
+ xdut.xconverter.top xdut.xconverter.ramp
tran 1u 200u
let const.supply_offset = v(vdd)[0] + 0.02

* currents into the sensor's pins, averaged after the first 100 us
meas tran vdd_current avg vsupply#branch from=100u to=200u
meas tran vref_current avg vreference#branch from=100u to=200u
meas tran iref_current avg viref#branch from=100u to=200u
meas tran pin_current avg etrim4#branch from=100u to=200u
meas tran range_current avg erange#branch from=100u to=200u
let vdd_na = -1e9*vdd_current
let vref_na = -1e9*vref_current
let iref_na = 1e9*iref_current
let pins_na = -1e9*(pin_current + range_current)
* each source counts what it gives, so current leaving at one pin is not set against current entering at another
let analog_na = vdd_na*(vdd_na gt 0) + vref_na*(vref_na gt 0) + iref_na*(iref_na gt 0)
let logic_leakage_na = const.logic_leakage_na
let current_na = analog_na + logic_leakage_na

* node levels at the end, to show every bias is off
let last = length(time) - 1
let vbn_v = v(xdut.vbn)[last]
let iref_core_v = v(xdut.iref_core)[last]
let iref_pin_v = v(iref)[last]
let sleep_v = v(xdut.xchannel.sleep)[last]
let cell_gate_v = v(xdut.xchannel.g)[last]
let vs_v = v(xdut.xchannel.vs)[last]
let vout_v = v(vout)[last]
let vlo_v = v(xdut.vlo)[last]
let vhi_v = v(xdut.vhi)[last]
let top_v = v(xdut.xconverter.top)[last]
let ramp_v = v(xdut.xconverter.ramp)[last]
let cmp_v = v(cmp)[last]

echo "current_na = $&current_na"
echo "analog_na = $&analog_na"
echo "logic_leakage_na = $&logic_leakage_na"
echo "vdd_na = $&vdd_na"
echo "vref_na = $&vref_na"
echo "iref_na = $&iref_na"
echo "pins_na = $&pins_na"
echo "vbn_v = $&vbn_v"
echo "iref_core_v = $&iref_core_v"
echo "iref_pin_v = $&iref_pin_v"
echo "sleep_v = $&sleep_v"
echo "cell_gate_v = $&cell_gate_v"
echo "vs_v = $&vs_v"
echo "vout_v = $&vout_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "top_v = $&top_v"
echo "ramp_v = $&ramp_v"
echo "cmp_v = $&cmp_v"

* the same with the mirror's own supply 20 mV above vdd, as a drop between the two supplies can put it,
* which drives current through the pin's hold; printed, not judged
alter @vmirror_supply[dc] = $&supply_offset
tran 1u 200u
let offset_current = 0
meas tran offset_current avg viref#branch from=100u to=200u
let iref_20mv_offset_na = 1e9*offset_current
echo "iref_20mv_offset_na = $&iref_20mv_offset_na"
.endc
.end
