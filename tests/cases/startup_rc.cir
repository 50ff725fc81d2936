startup stand-in: the output follows iref through a 20 us rc
.param code=16 rng=1 ramp=1 supply=1.8 current=2u delay=0 tau=20u held=0 heldextra=0
* heldextra lengthens the time constant of the off-state run alone
.subckt cell input
vmirror g 0 0
rinput input 0 1e12
.ends cell
.subckt core input
vx x 0 0
xcell input cell
.ends core
.subckt standin in out
xcore in core
bvs vs 0 v = v(in)
bdrive drive 0 v = v(in)
rout drive out 20k
cout out 0 {(tau + held*heldextra)/20k}
.ends standin
vsupply vdd 0 pwl(0 {supply*(1 - ramp)} 10u {supply})
ireference 0 iref pwl(0 {current*(1 - ramp)} {delay + 1n} {current*(1 - ramp)} {delay + 10u} {current})
rireference iref 0 500k
xdut iref vsample standin
vcorner corner_vdd 0 1.8
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8
vtransfer_s0 transfer_s0 0 -0.013
vtransfer_s1 transfer_s1 0 -0.045
