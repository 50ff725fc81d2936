span stand-in: an ideal gain stage on a -1 mv/c cell that clips at top and bottom
.param code=16 rng=1 top=1.40 bottom=0.30
.param gain={rng > 0.5 ? 48 : 14}
vtransfer_tx transfer_tx 0 35
vtransfer_vx transfer_vx 0 0.8222
vtransfer_s0 transfer_s0 0 -0.013005
vtransfer_s1 transfer_s1 0 -0.044299
.subckt amplifier input
vtail tail 0 0.3
rinput input 0 1meg
.ends amplifier
.subckt standin_open out
bvs vs 0 v = 0.82 - 0.001*(temper - 35)
bfb fb 0 v = v(vs)
btap vtap 0 v = 0.8122 + 0.000508*code
bout out 0 v = max(min(gain*(v(vs) - v(vtap)) + v(vtap), top), bottom)
xamp fb amplifier
.ends standin_open
.subckt standin out
xchannel out standin_open
.ends standin
xdut vout standin
rload vout 0 1meg
