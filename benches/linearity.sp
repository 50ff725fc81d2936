linearity: range 0 against its end-point line over 0 to 70 c, and the open-pin default
.param code=16 rng=0
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let inl = 0
let vcold = 0
let vhot = 0
let vs_min = 0
let cell_drive_v = 0
let driven = 0
let all_open_c = 0
dc temp 0 70 2

* end-point line
let npoints = length(v(vout))
let vcold = v(vout)[0]
let vhot = v(vout)[npoints - 1]
let temps = 2*vector(npoints)
let line = vcold + (vhot - vcold)*(temps - temps[0])/(temps[npoints - 1] - temps[0])
let inl = vecmax(abs(v(vout) - line))*70/abs(vhot - vcold)
let vs_min = vecmin(v(xdut.vs))
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let drive = v(vdd) - v(xdut.xcore.xcell.g)
let cell_drive_v = vecmin(drive)
echo "cell_drive_v = $&cell_drive_v"
echo "r0_inl_c = $&inl"
echo "r0_vcold_v = $&vcold"
echo "r0_vhot_v = $&vhot"
echo "vs_min_v = $&vs_min"

* open pins at 37 c against code 16 in range 0 driven; one-step sweeps read at their first point
dc temp 37 38 1
let driven = v(vout)[0]
alter rtrim0 = 1e12
alter rtrim1 = 1e12
alter rtrim2 = 1e12
alter rtrim3 = 1e12
alter rtrim4 = 1e12
alter rrange = 1e12
dc temp 37 38 1
let all_open_c = abs(v(vout)[0] - driven)/abs(v(transfer_s0)[0])

* trim4 alone open, the others driven
alter rtrim0 = 1k
alter rtrim1 = 1k
alter rtrim2 = 1k
alter rtrim3 = 1k
alter rrange = 1k
dc temp 37 38 1
let one_open_c = abs(v(vout)[0] - driven)/abs(v(transfer_s0)[0])
let open_pin_c = all_open_c
if one_open_c > open_pin_c
  let open_pin_c = one_open_c
end
echo "all_open_c = $&all_open_c"
echo "one_open_c = $&one_open_c"
echo "open_pin_c = $&open_pin_c"
.endc
.end
