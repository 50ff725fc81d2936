trim: range 1 trim codes at 37 c, best code, and the trimmed error over 25 to 45 c
* every point is a one-point temperature sweep at 37 c; codes are set through the drive gains,
* so the circuit is parsed once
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
  let bit0 = index - 2*floor(index/2)
  let bit1 = floor(index/2) - 2*floor(index/4)
  let bit2 = floor(index/4) - 2*floor(index/8)
  let bit3 = floor(index/8) - 2*floor(index/16)
  let bit4 = floor(index/16) - 2*floor(index/32)
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  alter @etrim4[gain] = $&bit4
  dc temp 37 37 1
  let const.vcode[index] = v(vout)
  let index = index + 1
end
let tx = v(transfer_tx)
let vx = v(transfer_vx)
let slope = v(transfer_s1)
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
let cell_drive_v = v(vdd) - v(xdut.xchannel.g)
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

* trimmed error over the range, every 5 c
let bit0 = best - 2*floor(best/2)
let bit1 = floor(best/2) - 2*floor(best/4)
let bit2 = floor(best/4) - 2*floor(best/8)
let bit3 = floor(best/8) - 2*floor(best/16)
let bit4 = floor(best/16) - 2*floor(best/32)
alter @etrim0[gain] = $&bit0
alter @etrim1[gain] = $&bit1
alter @etrim2[gain] = $&bit2
alter @etrim3[gain] = $&bit3
alter @etrim4[gain] = $&bit4
dc temp 25 45 5
let reading = tx + (v(vout) - vx)/slope
let error = reading - (25 + 5*vector(5))
let error_c = vecmax(abs(error))
let error_cold_c = error[0]
let error_hot_c = error[4]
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
