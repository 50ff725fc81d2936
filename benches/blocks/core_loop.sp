thermo core follower loop gain, broken between x and xf

vdd vdd 0 {vdd}
iref vdd iref 2u
xbias vdd 0 iref vcn vcp vbn x vs sd iref cascode_bias
xcell vdd 0 vs vcn vcp vbn x xf g thermo_cell
* the follower gate is far stiffer than x at every frequency here, so voltage injection is exact enough
vinj xf x dc 0 ac 1
xload 0 vs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(x) v(xf)
ac dec 40 10 1g

let loop = -v(x) / v(xf)
let mag = db(loop)
let phase = cph(loop) * 180 / pi
let dc_db = mag[0]
let crossing = -1
meas ac crossing when mag=0 fall=1
let at_crossing = -1000
meas ac at_crossing find phase at=crossing

if crossing > 0 & at_crossing > -999
  let pm = 180 + at_crossing
  let ugf_khz = crossing / 1000
  echo loop_dc_db = $&dc_db
  echo ugf_khz = $&ugf_khz
  echo pm_deg = $&pm
else
  echo error: no unity-gain crossing
end
.endc
.end
