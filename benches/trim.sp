trim: range 1 trim codes at 37 c, best code, and the trimmed error over 25 to 45 c
* every point is a one-step temperature sweep from 37 c, read at its first point
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* scalars kept across analyses live in the const plot
setplot const
let vcode = vector(32)*0
let tx = 0
let vx = 0
let slope = 0
let best = 0
let step_c = 0
let step_min_c = 0
let index = 0
while index < 32
  alterparam code = $&index
  reset
  dc temp 37 38 1
  let const.vcode[index] = v(vout)[0]
  let index = index + 1
end
let tx = v(transfer_tx)[0]
let vx = v(transfer_vx)[0]
let slope = v(transfer_s1)[0]
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let cell_drive_v = v(vdd)[0] - v(xdut.xchannel.g)[0]
echo "cell_drive_v = $&cell_drive_v"

* steps and monotonicity in degrees of the nominal line
let steps = (const.vcode[1,31] - const.vcode[0,30])/slope
let step_c = vecmax(abs(steps))
let step_min_c = vecmin(steps)

* best code at 37 c
let target = vx + slope*(37 - tx)
let misses = abs(const.vcode - target)
let best = 0
let index = 1
while index < 32
  if misses[index] < misses[best]
    let best = index
  end
  let index = index + 1
end

* trimmed error over the range
alterparam code = $&best
reset
dc temp 25 45 1
let reading = tx + (v(vout) - vx)/slope
let error = reading - (25 + vector(21))
let error_c = vecmax(abs(error))
let error_cold_c = error[0]
let error_hot_c = error[20]
echo "step_c = $&step_c"
echo "step_min_c = $&step_min_c"
echo "best_code = $&best"
echo "error_c = $&error_c"
echo "error_25_c = $&error_cold_c"
echo "error_45_c = $&error_hot_c"

* records for the datasheet's plots
wrdata trim_error.txt error
setplot const
print vcode > trim_codes.txt
.endc
.end
