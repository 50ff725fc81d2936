thermo core start-up from all nodes at zero

vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 2u)
* ammeters on the cell supply and on the start-up leg
vcell vdd vddc 0
vleg st x 0
xbias vdd 0 iref vcn vcp vbn st vs sd iref cascode_bias
xcell vddc 0 vs vcn vcp vbn x x g thermo_cell
xload 0 vs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vs) i(vcell) i(vleg)
tran 0.05u 300u 0 0.1u uic

let last = length(v(vs)) - 1
let final = v(vs)[last]
let err = abs(v(vs) - final)
let settle = -1
meas tran settle when err=1e-4 cross=last
let swing = -1
meas tran swing pp v(vs) from=200u to=300u
let leg = -1
meas tran leg avg i(vleg) from=250u to=300u
let cell = -1
meas tran cell avg i(vcell) from=250u to=300u

* each measure starts from a value it cannot produce, so a failed one is caught
if settle > 0 & swing >= 0 & cell > 0
  let settle_us = settle * 1e6
  let swing_mv = swing * 1000
  let leg_na = abs(leg) * 1e9
  let cell_ua = cell * 1e6
  let leg_ppm = abs(leg) / cell * 1e6
  echo vs_final_v = $&final
  echo settle_us = $&settle_us
  echo vs_pp_mv = $&swing_mv
  echo cell_ua = $&cell_ua
  echo startup_leg_na = $&leg_na
  echo startup_leg_ppm = $&leg_ppm
else
  echo error: start-up measures failed
end
.endc
.end
