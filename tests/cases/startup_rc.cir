startup stand-in: the output follows iref through a 20 us rc, with the die at 70 c
.param code=16 rng=1 ramp=1 supply=1.8 current=2u delay=0 tau=20u held=0 heldextra=0 icscale=1
.param lateextra=0 rampextra=0 rangeshift=0
.temp 70
* heldextra lengthens the time constant of the off-state runs alone, lateextra that of the late-iref
* runs and rampextra that of the ramps; icscale spoils the off state's initial state
* the start-up switch gate reads 1 mv/c, and rangeshift lifts the range 1 output
.subckt standin_open in out x
rmirror g 0 1meg
cmirror g 0 1p
rx x 0 1meg
bvsdrive vsdrive 0 v = v(in)*(1 + rangeshift*rng)
rvs vsdrive vs 1k
cvs vs 0 1p
bdrive drive 0 v = v(vs)
rout drive out 20k
cout out 0 {(tau + held*heldextra + (delay > 0 ? lateextra : 0) + (held + delay > 0 ? 0 : rampextra))/20k}
bsd sd 0 v = 0.001*temper
.ends standin_open
.subckt standin in out
xchannel in out x standin_open
cx x 0 1p
.ends standin
vsupply vdd 0 pwl(0 {supply*(1 - ramp)} 10u {supply})
ireference 0 iref pwl(0 {current*(1 - ramp)} {delay + 1n} {current*(1 - ramp)} {delay + 10u} {current})
rireference iref 0 500k
xdut iref vsample standin
.ic v(xdut.x)={held*supply*icscale} v(xdut.xchannel.g)={held*supply*icscale} v(xdut.xchannel.vs)=0
vcorner corner_vdd 0 1.8
bcorner corner_temp 0 v = temper
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8
vtransfer_s0 transfer_s0 0 -0.013
vtransfer_s1 transfer_s1 0 -0.045
