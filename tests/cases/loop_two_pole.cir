loop stand-in: two-pole loops with known phase margins
.param code=16 rng=1 gain=1000 sign=1 tcr=0 biaspole=10meg biassign=1
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* pins driven as in the bench, and the code read back from them
vsupply vdd 0 1.8
etrim0 trim0 0 vdd 0 {bit(code, 0)}
etrim1 trim1 0 vdd 0 {bit(code, 1)}
etrim2 trim2 0 vdd 0 {bit(code, 2)}
etrim3 trim3 0 vdd 0 {bit(code, 3)}
etrim4 trim4 0 vdd 0 {bit(code, 4)}
erange range 0 vdd 0 {rng}
bcode codevalue 0 v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0)
+ + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
bcorner corner_temp 0 v = temper

* nominal line of the channel stand-ins; vout reads 0.999*(1.027 - 0.024*code) at dc, so the trim code is 12
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8222
vtransfer_s0 transfer_s0 0 -0.013005
vtransfer_s1 transfer_s1 0 -0.044299

* follower loop: dc gain 1000, poles at 1 khz and 1 mhz, margin 51.8 degrees
vmidpoint bias 0 dc 0.5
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

* amplifier loop: dc gain 1000, poles at 1 khz and a second one at 10 mhz in range 0 (84.3 degrees)
* and at 300 khz * (code + 4)/16 in range 1 (30.6 degrees at code 12); tcr moves the second pole with
* temperature by 1/(1 + tcr*(t - 27))
blevel level 0 v = 1.027 - 0.024*v(codevalue)
eamp e 0 level vout 1000
r3 e f 1k
c3 f 0 {1/(6.2831853*1k*1k)}
ebuffer2 g 0 f 0 1
bsecond g h i = (v(g) - v(h))*6.2831853e-9*(v(range) > 0.9 ? 300k*(v(codevalue) + 4)/16 : 10meg)/(1 + tcr*(temper - 27))
c4 h 0 1n
eout amp_out 0 h 0 1
vamplifier vout amp_out dc 0 ac 0
iamplifier 0 vout dc 0 ac 0
rvout vout 0 1meg

* iref loop: the helper gate drives a pole at biaspole whose output sinks 0.1 ma/v from iref;
* iref has 1 mohm and 1 pf, so a dc gain of 100 and a pole at 159 khz without source capacitance
ehelper p 0 iref_gate 0 1
r5 p q 1k
c5 q 0 {1/(6.2831853*1k*biaspole)}
gmirror iref 0 q 0 {biassign*1e-4}
riref iref 0 1meg
ciref iref 0 1p
vbias iref_gate iref dc 0 ac 0
ibias 0 iref_gate dc 0 ac 0
csource iref 0 0
