startup stand-in: the output follows iref through a 20 us rc, with the die at 70 c
.param code=16 rng=1 ramp=1 supply=1.8 current=2u delay=0 tau=20u held=0 heldextra=0 icscale=1
.param lateextra=0 rampextra=0 rangeshift=0
.param asleep=0 wake_time=5u xsleep=0 gsleep=0 vssleep=0 sleepextra=0 sleepleak=0 sleepshift=0
.temp 70
* heldextra lengthens the time constant of the off-state runs alone, lateextra that of the late-iref
* runs and rampextra that of the ramps; icscale spoils the off state's initial state
* the start-up switch gate reads 1 mv/c, and rangeshift lifts the range 1 output
* asleep, the output is held at 0 until wake; sleepextra lengthens the time constant of the runs
* from sleep, sleepleak keeps the output up in sleep and sleepshift moves the held x off its sleep value
.subckt standin_open in out x wake
rmirror g 0 1meg
cmirror g 0 1p
rx x 0 1meg
bvsdrive vsdrive 0 v = v(in)*(1 + rangeshift*rng)*max(v(wake), sleepleak)
rvs vsdrive vs 1k
cvs vs 0 1p
bdrive drive 0 v = v(vs)
rout drive out 20k
cout out 0 {(tau + held*heldextra + (delay > 0 ? lateextra : 0) + (held + delay + asleep > 0 ? 0 : rampextra)
+ + asleep*sleepextra)/20k}
bsd sd 0 v = 0.001*temper
.ends standin_open
.subckt standin in out wake
xchannel in out x wake standin_open
cx x 0 1p
.ends standin
vsupply vdd 0 pwl(0 {supply*(1 - ramp)} 10u {supply})
ireference 0 iref pwl(0 {current*(1 - ramp)} {delay + 1n} {current*(1 - ramp)} {delay + 10u} {current})
rireference iref 0 500k
vwake wake 0 pwl(0 {1 - asleep} {wake_time} {1 - asleep} {wake_time + 10n} 1)
xdut iref vsample wake standin
.ic v(xdut.x)={asleep == 1 ? xsleep + sleepshift : held*supply*icscale}
+ v(xdut.xchannel.g)={asleep == 1 ? gsleep : held*supply*icscale} v(xdut.xchannel.vs)={asleep == 1 ? vssleep : 0}
vcorner corner_vdd 0 1.8
bcorner corner_temp 0 v = temper
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8
vtransfer_s0 transfer_s0 0 -0.013
vtransfer_s1 transfer_s1 0 -0.045
