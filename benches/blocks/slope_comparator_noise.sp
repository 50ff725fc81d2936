slope comparator, input-referred noise in the deciding state, from .noise

vsupply vdd 0 {vdd}

* auto-zeroed copy, which finds the trip point
iref_zeroed 0 vbn_zeroed 2u
Xbiasz1 vbn_zeroed vbn_zeroed 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbiasz2 vbn_zeroed vbn_zeroed 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbiasz3 vbn_zeroed vbn_zeroed 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbiasz4 vbn_zeroed vbn_zeroed 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xzeroed vdd 0 vbn_zeroed vdd top_zeroed cmp_zeroed slope_comparator

* open-loop copy with top driven at the trip point
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtop top 0 dc 1 ac 1
Xcomparator vdd 0 vbn 0 top cmp slope_comparator
ccmp cmp 0 10f

.control
set num_threads=1

op
let trip = v(top_zeroed)
let current = -i(vsupply)*1e6/2
set trip_level = "$&trip"
echo "trip_v = $trip_level"
echo "open_loop_current_ua = $&current"

* two secant steps on first, since a trip level within reltol leaves the second stage off its balance
alter vtop dc = $trip_level
op
let error_first = v(xcomparator.first) - $trip_level
set level = "$&error_first"
let probe = $trip_level + 1m
alter vtop dc = $&probe
op
let gain_first = ($level + $trip_level - v(xcomparator.first))/1m
set gain = "$&gain_first"
let trip = $trip_level + $level/($gain + 1)
set trip_level = "$&trip"
alter vtop dc = $trip_level
op
let error_first = v(xcomparator.first) - $trip_level
let trip = $trip_level + error_first/($gain + 1)
set trip_level = "$&trip"
alter vtop dc = $trip_level
op
let second_level = v(xcomparator.second)
echo "first_gain = $gain"
echo "second_level_v = $&second_level"

* the first two stages at their balance carry the noise that decides; the level stage sits near a rail
noise v(xcomparator.second) vtop dec 20 1 1g
let total = onoise_total
set total_level = "$&total"
setplot previous
let gain_low = abs(onoise_spectrum[0]/inoise_spectrum[0])
let gain_db = 20*log10(gain_low)
let rms_uv = 1e6*$total_level/gain_low
let density_1k_nv = 1e9*inoise_spectrum[60]
let density_100k_nv = 1e9*inoise_spectrum[100]

* the 100 khz floor must reach that of the input devices' channel, or the devices are silent
if density_100k_nv < 10
  echo "input devices make no noise"
  quit 1
end
echo "noise_gain_db = $&gain_db"
echo "noise_density_1k_nv = $&density_1k_nv"
echo "noise_density_100k_nv = $&density_100k_nv"
echo "noise_rms_uv = $&rms_uv"
.endc

.end
