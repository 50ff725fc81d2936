* channel stand-in: an ideal gain stage on a -1 mv/c cell, a 0.508 mv trim step and 1 mohm pin pulls
* tapbow bends the tap line between its ends, vsoffset moves vs
.param vdd=1.8 supplygain=0 pullup3=0 pulldown4=0 tapstep=0.000508 tapbow=0 vsoffset=0
.subckt stage vdd
vtail tail 0 0.3
rload vdd 0 1e12
.ends stage
.subckt standin_open vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout
bcode code 0 v = (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0)
+ + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
bgain gain 0 v = v(range) > 0.9 ? 48 : 14
bvs vs 0 v = 0.82 + vsoffset - 0.001*(temper - 35) + supplygain*(v(vdd) - 1.8)
btap vtap 0 v = 0.8122 + tapstep*v(code) + tapbow*v(code)*(31 - v(code))
bfb fb 0 v = v(vs)
bout vout 0 v = v(gain)*v(vs) - (v(gain) - 1)*v(vtap)
rsupply vdd 0 36k
rref vref 0 120k
riref iref 0 300k
rpull0 trim0 0 1meg
rpull1 trim1 0 1meg
rpull2 trim2 0 1meg
rpull3 trim3 0 {pullup3 > 0.5 ? 1e12 : 1meg}
rpull3up trim3 vdd {pullup3 > 0.5 ? 1meg : 1e12}
rpull4 trim4 vdd {pulldown4 > 0.5 ? 1e12 : 1meg}
rpull4down trim4 0 {pulldown4 > 0.5 ? 1meg : 1e12}
rpullrange range 0 1meg
bdrive g 0 v = v(vdd) - 1.3
vleg sd 0 0.005
xamp vdd stage
.ends standin_open
.subckt standin vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout
xchannel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout standin_open
.ends standin
xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout standin
rsample vout vsample 1k
csample vsample 0 2p
