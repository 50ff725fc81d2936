thermo core follower loop gain, broken between x and xf

vdd vdd 0 {vdd}
iref vdd iref 2u
xcore vdd 0 iref vs vbn x xf g sd iref thermo_core
* the follower gate is far stiffer than x at every frequency here, so voltage injection is exact enough
vinj xf x dc 0 ac 1

* one side of the op-amp input pair on vs, its source held by half the tail current
xin1 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin2 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin3 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin4 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin5 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin6 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin7 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin8 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin9 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin10 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin11 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin12 vdd vs tail 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
itail tail 0 1u

.control
set num_threads=1
save v(x) v(xf) v(vs)
op
let vs_v = v(vs)
echo vs_v = $&vs_v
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
