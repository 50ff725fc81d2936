linearity stand-in: a line of -13 mv/c with 10 uv/c2 of bow about 35 c
.param code=16 rng=0
.subckt standin_open out
bvs vs 0 v = 0.8 - 0.001*(temper - 35)
bout out 0 v = 0.8 - 0.013*(temper - 35) + 1e-5*(temper - 35)*(temper - 35)
.ends standin_open
.subckt standin out
xchannel out standin_open
.ends standin
xdut vout standin
rload vout 0 1meg
