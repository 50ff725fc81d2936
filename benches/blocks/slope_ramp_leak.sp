slope ramp source current against the reset switch leakage

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep clamp on vbn
vsleep sleep 0 0
Xclamp vbn sleep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch off, ramp held
vrst rst 0 0
vhold ramp 0 0.1

* the block's own ground, to read the switch current alone
vground ground 0 0
Xdut vdd ground vbn rst ramp slope_ramp

.option reltol=1e-6 abstol=1e-16

.control
set num_threads=1
save v(vdd) i(vsupply) i(vhold) i(vground)

* results kept in the const plot, across the operating points
let current_low = 0
let current_high = 0
let ground_zero = 0
let leak_low = 0
let leak_high = 0
let node_low = 0
let node_high = 0

* source current at both ends of the span
op
let supply_ua = -1e6*i(vsupply)
let current_low = i(vhold)
echo "leak_bench_supply_ua = $&supply_ua"
alter vhold dc = 0.7
op
let current_high = i(vhold)
let current_low_na = 1e9*current_low
let current_high_na = 1e9*current_high
echo "ramp_current_low_na = $&current_low_na"
echo "ramp_current_high_na = $&current_high_na"

* switch leakage with the source off
* the ground current at 0 V ramp is the rest of the block, so the difference is the switch's channel and junction
alter iref dc = 0
let supply = v(vdd)
set supply_level = $&supply
alter vsleep dc = $supply_level
alter vhold dc = 0
op
let ground_zero = i(vground)
alter vhold dc = 0.1
op
let leak_low = i(vground) - ground_zero
let node_low = -i(vhold)
alter vhold dc = 0.7
op
let leak_high = i(vground) - ground_zero
let node_high = -i(vhold)
let leak_low_pa = 1e12*leak_low
let leak_high_pa = 1e12*leak_high
let node_low_pa = 1e12*node_low
let node_high_pa = 1e12*node_high
echo "switch_leak_low_pa = $&leak_low_pa"
echo "switch_leak_high_pa = $&leak_high_pa"
echo "node_leak_low_pa = $&node_low_pa"
echo "node_leak_high_pa = $&node_high_pa"

* worst ratio over the span
let current = current_low
if current_high < current_low
  let current = current_high
end
let leak = abs(leak_low)
if abs(leak_high) > leak
  let leak = abs(leak_high)
end
if current <= 0 or leak <= 0
  echo "no source current or no leakage was found"
  quit 1
end
let ratio = current/leak
echo "current_to_leak_ratio = $&ratio"
.endc

.end
