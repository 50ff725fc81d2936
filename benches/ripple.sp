ripple: reading change per mv of supply ripple, 10 hz to 10 mhz, both ranges at their ends and 37 c after the trim
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)*0
let peaks = vector(6)*0
let peak_khz = vector(6)*0
let trimmed = 0
let target = 0
let fraction = 0
let s0 = 0
let s1 = 0
let slope = 0
let dietemp = 0
let rangevalue = 0
let case = 0

* trim at 37 c from the two end codes, as the trim bench reads them
* codes and ranges are set by altering the pin drive gains, because a reset costs seconds
alter @etrim0[gain] = 0
alter @etrim1[gain] = 0
alter @etrim2[gain] = 0
alter @etrim3[gain] = 0
alter @etrim4[gain] = 0
dc temp 37 37 1
let const.ends[0] = v(vout)
alter @etrim0[gain] = 1
alter @etrim1[gain] = 1
alter @etrim2[gain] = 1
alter @etrim3[gain] = 1
alter @etrim4[gain] = 1
dc temp 37 37 1
let const.ends[1] = v(vout)
let s0 = abs(v(transfer_s0))
let s1 = abs(v(transfer_s1))
let target = v(transfer_vx) + v(transfer_s1)*(37 - v(transfer_tx))
if abs(const.ends[0] - const.ends[1]) < 1e-6
  echo "codes 0 and 31 read the same output, so no trim code can be chosen"
  quit 1
end
let fraction = 31*(const.ends[0] - target)/(const.ends[0] - const.ends[1])
let trimmed = floor(fraction + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
echo "trim_code = $&trimmed"
let bit0 = trimmed - 2*floor(trimmed/2)
let bit1 = floor(trimmed/2) - 2*floor(trimmed/4)
let bit2 = floor(trimmed/4) - 2*floor(trimmed/8)
let bit3 = floor(trimmed/8) - 2*floor(trimmed/16)
let bit4 = floor(trimmed/16) - 2*floor(trimmed/32)
alter @etrim0[gain] = $&bit0
alter @etrim1[gain] = $&bit1
alter @etrim2[gain] = $&bit2
alter @etrim3[gain] = $&bit3
alter @etrim4[gain] = $&bit4

* cases 0 to 2 are range 0 at 0, 37 and 70 c, cases 3 to 5 range 1 at 25, 37 and 45 c
* the trim pins follow the supply, as logic on the same rail would
alter @vsupply[acmag] = 1
while case < 6
  if case < 3
    let rangevalue = 0
    let slope = const.s0
    let dietemp = 35*case
  else
    let rangevalue = 1
    let slope = const.s1
    let dietemp = 25 + 10*(case - 3)
  end
  alter @erange[gain] = $&rangevalue
  option temp = $&dietemp
  ac dec 20 10 10meg
  let ratio = abs(v(vout))
  let frequencies = real(frequency)
  let largest = vecmax(ratio)
  let index = 0
  while index < length(ratio)
    if ratio[index] >= largest
      let const.peak_khz[case] = frequencies[index]/1e3
      break
    end
    let index = index + 1
  end
  if largest <= 0
    echo "case $&case shows no path from the supply to vout"
    quit 1
  end
  let const.peaks[case] = largest/(1000*slope)
  let case = case + 1
end

* worst of each range
let r0 = vecmax(const.peaks[0,2])
let r1 = vecmax(const.peaks[3,5])
let c_per_mv = r0
if r1 > c_per_mv
  let c_per_mv = r1
end
let r0_0c = const.peaks[0]
let r0_37c = const.peaks[1]
let r0_70c = const.peaks[2]
let r1_25c = const.peaks[3]
let r1_37c = const.peaks[4]
let r1_45c = const.peaks[5]
let r0_khz = const.peak_khz[2]
let r1_khz = const.peak_khz[4]
echo "r0_0c_c_per_mv = $&r0_0c"
echo "r0_37c_c_per_mv = $&r0_37c"
echo "r0_70c_c_per_mv = $&r0_70c"
echo "r1_25c_c_per_mv = $&r1_25c"
echo "r1_37c_c_per_mv = $&r1_37c"
echo "r1_45c_c_per_mv = $&r1_45c"
echo "r0_c_per_mv = $&r0"
echo "r1_c_per_mv = $&r1"
echo "c_per_mv = $&c_per_mv"
.endc
.end
