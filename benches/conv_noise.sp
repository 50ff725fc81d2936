conv_noise: reading noise of a conversion in range 1 at 37 c, from .noise of the channel and the comparator
.param code=16 rng=1
.include benches/transfer.inc
.include benches/converter.inc
.include benches/drive.inc
.include spice/thermo_core.spice
.include spice/thermo_channel.spice

* channel awake with its loops closed as in the sensor, and its sampling load
* the mid trim code stands for all, since codes 0 and 31 move the noise at vsample by under 0.3 %
xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout vdd vlo vhi vbn x x vout iref_core
+ iref_core thermo_channel_open
.include benches/sample_load.inc

* comparator in its deciding state on a stand-in top node, biased from the channel's vbn
* the bottom plate source carries the input, so the noise refers through Cs/Ctot to the converter's input
vplate plate 0 dc 0 ac 1
xtop_sample1 top plate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtop_sample2 top plate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtop_ramp1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtop_ramp2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtop_ramp3 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtop_ramp4 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
ctop_wire top 0 5.08f
xcomparator vdd 0 vbn 0 top cmp slope_comparator
ccmp cmp 0 10f

* top held at dc where first equals top, the level that auto-zero stores
* the inductor is open above about 0.1 hz, so .noise sees top float on its capacitors as after auto-zero
etrip trip 0 xcomparator.first 0 1
ltrip trip top 1e15

.control
set num_threads=1

* the sign-off run wants one analysis at the corner's temperature
op
option temp=37

* scalars kept across analyses
setplot const
let channel_v = 0
let resistor_v = 0
let comparator_v = 0
let comparator_gain = 0
let comparator_density = 0

* channel at the sampling capacitor, with each device's share
alter @vreference[acmag] = 1
noise v(vsample) vreference dec 20 1 100meg 1
let const.channel_v = onoise_total
let const.resistor_v = sqrt(onoise_total_r.xrsample.rbody^2 + onoise_total_r.xrsample.rhead^2)

* comparator at its second stage, referred to the bottom plate by the low-frequency gain
noise v(xcomparator.second) vplate dec 20 1 1g
let const.comparator_v = onoise_total
setplot previous
let const.comparator_gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
let const.comparator_density = inoise_spectrum[100]
setplot const
let comparator_v = comparator_v/comparator_gain

* a missing node integrates to zero without an error
if channel_v < 1e-4
  echo "no channel noise at vsample"
  quit 1
end
if resistor_v < 1e-6
  echo "the sampling resistor makes no noise"
  quit 1
end

* the 100 khz floor must reach the input devices' own, about 30 nV at the plate, or the transistors are silent
if comparator_density < 30e-9
  echo "the comparator's devices make no noise"
  quit 1
end
if comparator_gain < 10
  echo "the comparator is off its balance"
  quit 1
end

* weights of the lo, in and hi crossings in the code, at the nominal output for 37 c
let tx = @vtransfer_tx[dc]
let vx = @vtransfer_vx[dc]
let slope = @vtransfer_s1[dc]
let vlo = @vconverter_vlo[dc]
let vhi = @vconverter_vhi[dc]
let fraction = (vx + slope*(37 - tx) - vlo)/(vhi - vlo)
let references = (1 - fraction)*(1 - fraction) + fraction*fraction
let crossings = 1 + references

* kT/C of Cs at the two reference samples, and of top at auto-zero in every phase
* the input sample needs no kT/C term, because vsample already carries the thermal noise of the whole sampling path
let kt = 1.380649e-23*(37 + 273.15)
let sample_c = 2e-12
let top_c = 6.3e-12
let ktc_v = sqrt(kt/sample_c*references + kt*top_c/(sample_c*sample_c)*crossings)

* the phases are taken as independent, which overstates the comparator's flicker noise that the code cancels
let channel_mv = 1000*channel_v
let comparator_mv = 1000*comparator_v*sqrt(crossings)
let ktc_mv = 1000*ktc_v
let noise_mv = sqrt(channel_mv*channel_mv + comparator_mv*comparator_mv + ktc_mv*ktc_mv)
let noise_c = 1e-3*noise_mv/abs(slope)
let comparator_density_nv = 1e9*comparator_density
let comparator_gain_db = 20*log10(comparator_gain)
echo "comparator_gain_db = $&comparator_gain_db"
echo "comparator_density_nv = $&comparator_density_nv"
echo "channel_mv = $&channel_mv"
echo "comparator_mv = $&comparator_mv"
echo "ktc_mv = $&ktc_mv"
echo "noise_mv = $&noise_mv"
echo "noise_c = $&noise_c"
.endc
.end
