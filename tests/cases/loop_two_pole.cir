loop stand-in: two-pole loops with known phase margins
.param rng=1 gain=1000 sign=1
.param second={rng > 0.5 ? 300k : 10meg}

* follower loop: dc gain 1000, poles at 1 khz and 1 mhz, margin 51.8 degrees
vbias bias 0 dc 0.5
efollower a 0 bias xf {sign*gain}
r1 a b 1k
c1 b 0 {1/(6.2831853*1k*1k)}
ebuffer c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(6.2831853*1k*1meg)}
ex x 0 d 0 1
vfollower xf x dc 0 ac 0
ifollower 0 xf dc 0 ac 0
rxf xf 0 1meg

* amplifier loop: second pole at 10 mhz in range 0 (84.3 degrees), 300 khz in range 1 (30.6 degrees)
eamp e 0 bias vout 1000
r3 e f 1k
c3 f 0 {1/(6.2831853*1k*1k)}
ebuffer2 g 0 f 0 1
r4 g h 1k
c4 h 0 {1/(6.2831853*1k*second)}
eout amp_out 0 h 0 1
vamplifier vout amp_out dc 0 ac 0
iamplifier 0 vout dc 0 ac 0
rvout vout 0 1meg
