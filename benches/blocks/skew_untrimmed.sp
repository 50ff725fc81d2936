skew untrimmed: range 1 at 37 c before trim, read from codes 0 and 31, whose outputs the skew record needs under drift
* every point is a one-step temperature sweep from 37 c, read at its first point
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let vcode = vector(3)*0
let codes = vector(3)*0
let codes[1] = 31
let codes[2] = 16
let index = 0
while index < 3
  let value = const.codes[index]
  alterparam code = $&value
  reset
  dc temp 37 38 1
  let const.vcode[index] = v(vout)[0]
  let index = index + 1
end

* code 16, the last point solved
let vs_v = v(xdut.xchannel.vs)[0]
let vtap_v = v(xdut.xchannel.vtap)[0]
let input_mv = 1000*(v(xdut.xchannel.vs)[0] - v(xdut.xchannel.fb)[0])
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let cell_drive_v = v(vdd)[0] - v(xdut.xchannel.g)[0]
echo "cell_drive_v = $&cell_drive_v"

* reading against the nominal range 1 line
let tx = v(transfer_tx)[0]
let vx = v(transfer_vx)[0]
let slope = v(transfer_s1)[0]
let target = vx + slope*(37 - tx)
let code_needed = 31*(const.vcode[0] - target)/(const.vcode[0] - const.vcode[1])
let vmid = (const.vcode[0] + const.vcode[1])/2
let error_c = tx + (vmid - vx)/slope - 37
let v16 = const.vcode[2]
let v0 = const.vcode[0]
let v31 = const.vcode[1]
echo "code_needed = $&code_needed"
echo "error_c = $&error_c"
echo "vout16_v = $&v16"
* end outputs and the target, to tell a code read through a clipped end
echo "vout0_v = $&v0"
echo "vout31_v = $&v31"
echo "target_v = $&target"
echo "vs_v = $&vs_v"
echo "vtap_v = $&vtap_v"
echo "input_mv = $&input_mv"
.endc
.end
