transfer fit: the nominal lines of the datasheet from the channel at typical
.param code=16 rng=0
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1
setplot const
let vx = 0
let s0 = 0
op
let tx = v(transfer_tx)
dc temp $&tx $&tx 1
let vx = v(xdut.xchannel.vs)
dc temp 0 70 70
let vo = v(vout)
let s0 = (vo[1] - vo[0])/70
alterparam rng = 1
reset
dc temp 25 45 20
let vo = v(vout)
let s1 = (vo[1] - vo[0])/20
echo "transfer_vx = $&vx"
echo "transfer_s0 = $&s0"
echo "transfer_s1 = $&s1"
.endc
.end
