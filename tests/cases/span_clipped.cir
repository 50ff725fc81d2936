span stand-in: an ideal gain stage on a -1 mv/c cell that clips at top and bottom
.param code=16 rng=1 top=1.40 bottom=0.30
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8222
vtransfer_s0 transfer_s0 0 -0.013005
vtransfer_s1 transfer_s1 0 -0.044299
.subckt amplifier input
vtail tail 0 0.3
rinput input 0 1meg
.ends amplifier
.subckt standin_open out trim0 trim1 trim2 trim3 trim4 range
bvs vs 0 v = 0.82 - 0.001*(temper - 35)
bfb fb 0 v = v(vs)
vgate g 0 0.5
bcode code 0 v = v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)
bgain gain 0 v = v(range) > 0.5 ? 48 : 14
btap vtap 0 v = 0.8122 + 0.000508*v(code)
bout out 0 v = max(min(v(gain)*(v(vs) - v(vtap)) + v(vtap), top), bottom)
xamp fb amplifier
.ends standin_open
.subckt standin out trim0 trim1 trim2 trim3 trim4 range
xchannel out trim0 trim1 trim2 trim3 trim4 range standin_open
.ends standin
vsupply vdd 0 1.8
* pin drive as the benches give it, one volt a bit
vone one 0 1
etrim0 trim0 0 one 0 {floor(code) - 2*floor(code/2)}
etrim1 trim1 0 one 0 {floor(code/2) - 2*floor(code/4)}
etrim2 trim2 0 one 0 {floor(code/4) - 2*floor(code/8)}
etrim3 trim3 0 one 0 {floor(code/8) - 2*floor(code/16)}
etrim4 trim4 0 one 0 {floor(code/16) - 2*floor(code/32)}
erange range 0 one 0 {rng}
xdut vout trim0 trim1 trim2 trim3 trim4 range standin
rload vout 0 1meg
