model core: vs of the sensing core against temperature
.param code=16 rng=0
.include benches/drive.inc

* follower loop closed, vs drives only the op-amp gate
xcore vdd 0 iref vs vbn x x g sd iref thermo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp 0 70 5
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let drive = v(vdd) - v(g)
wrdata core.txt v(vs) drive
.endc
.end
