ripple: reading change per mv of supply ripple, 10 hz to 10 mhz, both ranges at 37 c after the trim
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)*0
let peaks = vector(2)*0
let peak_khz = vector(2)*0
let trimmed = 0
let target = 0
let fraction = 0
let s0 = 0
let s1 = 0
let slope = 0
let rangeindex = 0

* trim at 37 c from the two end codes, as the trim bench reads them
alterparam code = 0
reset
dc temp 37 38 1
let const.ends[0] = v(vout)[0]
alterparam code = 31
reset
dc temp 37 38 1
let const.ends[1] = v(vout)[0]
let s0 = abs(v(transfer_s0)[0])
let s1 = abs(v(transfer_s1)[0])
let target = v(transfer_vx)[0] + v(transfer_s1)[0]*(37 - v(transfer_tx)[0])
let fraction = 31*(const.ends[0] - target)/(const.ends[0] - const.ends[1])
let trimmed = floor(fraction + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
alterparam code = $&trimmed
echo "trim_code = $&trimmed"

* the trim pins follow the supply, as logic on the same rail would
while rangeindex < 2
  alterparam rng = $&rangeindex
  reset
  option temp=37
  alter @vsupply[acmag] = 1
  ac dec 20 10 10meg
  if rangeindex = 0
    let slope = const.s0
  else
    let slope = const.s1
  end
  let ratio = abs(v(vout))
  let frequencies = real(frequency)
  let largest = vecmax(ratio)
  let index = 0
  while index < length(ratio)
    if ratio[index] >= largest
      let const.peak_khz[rangeindex] = frequencies[index]/1e3
      break
    end
    let index = index + 1
  end
  let const.peaks[rangeindex] = largest/(1000*slope)
  let rangeindex = rangeindex + 1
end

let r0 = const.peaks[0]
let r1 = const.peaks[1]
let r0_khz = const.peak_khz[0]
let r1_khz = const.peak_khz[1]
let c_per_mv = r0
if r1 > c_per_mv
  let c_per_mv = r1
end
echo "r0_c_per_mv = $&r0"
echo "r1_c_per_mv = $&r1"
echo "r0_peak_khz = $&r0_khz"
echo "r1_peak_khz = $&r1_khz"
echo "c_per_mv = $&c_per_mv"
.endc
.end
