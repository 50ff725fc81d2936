linearity: range 0 against its end-point line over 0 to 70 c
.param code=16 rng=0
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1
* every point is its own operating-point search, so the sweep takes 5 c steps
dc temp 0 70 5

* end-point line
let npoints = length(v(vout))
let vcold = v(vout)[0]
let vhot = v(vout)[npoints - 1]
let temps = 5*vector(npoints)
let line = vcold + (vhot - vcold)*(temps - temps[0])/(temps[npoints - 1] - temps[0])
let inl = vecmax(abs(v(vout) - line))*70/abs(vhot - vcold)
let vs_min = vecmin(v(xdut.xchannel.vs))

* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let drive = v(vdd) - v(xdut.xchannel.g)
let cell_drive_v = vecmin(drive)
echo "cell_drive_v = $&cell_drive_v"
echo "r0_inl_c = $&inl"
echo "r0_vcold_v = $&vcold"
echo "r0_vhot_v = $&vhot"
echo "vs_min_v = $&vs_min"
.endc
.end
