supply: range 1 output at 37 c as the supply moves from 1.62 to 1.98 v
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1
* supply sweep nested in a one-step temperature sweep from 37 c
dc vsupply 1.62 1.98 0.02 temp 37 38 1
let slope = v(transfer_s1)[0]
let vo = v(vout)[0,18]
let vsense = v(xdut.vs)[0,18]
let shift_c = (vecmax(vo) - vecmin(vo))/abs(slope)
let vs_shift_mv = 1000*(vecmax(vsense) - vecmin(vsense))
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let drive = v(vdd) - v(xdut.xcore.xcell.g)
let cell_drive_v = vecmin(drive)
echo "cell_drive_v = $&cell_drive_v"
* the start-up switch gate; near vss the leg carries leakage only
let leg_gate_mv = 1000*vecmax(v(xdut.xcore.xbias.sd))
echo "leg_gate_mv = $&leg_gate_mv"
echo "shift_c = $&shift_c"
echo "vs_shift_mv = $&vs_shift_mv"
.endc
.end
