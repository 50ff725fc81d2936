supply: range 1 output at 37 c as the supply moves from 1.62 to 1.98 v, and the open-pin default
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let driven = 0
let all_open_c = 0

* supply sweep in five steps at 37 c; every point is its own operating-point search
dc vsupply 1.62 1.98 0.09 temp 37 37 1
let slope = v(transfer_s1)[0]
let vo = v(vout)
let vsense = v(xdut.xchannel.vs)
let shift_c = (vecmax(vo) - vecmin(vo))/abs(slope)
let vs_shift_mv = 1000*(vecmax(vsense) - vecmin(vsense))

* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let drive = v(vdd) - v(xdut.xchannel.g)
let cell_drive_v = vecmin(drive)
echo "cell_drive_v = $&cell_drive_v"

* the start-up switch gate; near vss the leg carries leakage only
let leg_gate_mv = 1000*vecmax(v(xdut.xchannel.sd))
echo "leg_gate_mv = $&leg_gate_mv"
echo "shift_c = $&shift_c"
echo "vs_shift_mv = $&vs_shift_mv"

* open pins at 37 c against code 16 in range 0 driven
alter @erange[gain] = 0
dc temp 37 37 1
let driven = v(vout)
alter rtrim0 = 1e12
alter rtrim1 = 1e12
alter rtrim2 = 1e12
alter rtrim3 = 1e12
alter rtrim4 = 1e12
alter rrange = 1e12
dc temp 37 37 1
let all_open_c = abs(v(vout) - driven)/abs(v(transfer_s0))

* trim4 alone open, the others driven
alter rtrim0 = 1k
alter rtrim1 = 1k
alter rtrim2 = 1k
alter rtrim3 = 1k
alter rrange = 1k
dc temp 37 37 1
let one_open_c = abs(v(vout) - driven)/abs(v(transfer_s0))
let open_pin_c = all_open_c
if one_open_c > open_pin_c
  let open_pin_c = one_open_c
end
echo "all_open_c = $&all_open_c"
echo "one_open_c = $&one_open_c"
echo "open_pin_c = $&open_pin_c"
if open_pin_c > 0.05
  echo "open pins read $&open_pin_c C away from code 16 in range 0"
  quit 1
end
.endc
.end
