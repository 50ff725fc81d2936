slope comparator, sleep with the bias held at vss

vsupply vdd 0 {vdd}
vbias vbn 0 0
vaz az 0 0

* stand-in top node with both plates at vss
Xcs1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr3 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr4 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

Xcomparator vdd 0 vbn az top cmp slope_comparator
ccmp cmp 0 10f

.control
set num_threads=1
save v(vdd) v(cmp) i(vsupply) v(xcomparator.first) v(xcomparator.second) v(xcomparator.third) v(xcomparator.asleep) v(xcomparator.awake)

* from all nodes at zero, at the corner's temperature and then at 37 c
let run = 0
while run < 2
  if run = 1
    option temp=37
  end
  tran 1u 2m uic
  let supply = v(vdd)[0]
  let current = 1e99
  meas tran current avg i(vsupply) from=1.5m to=2m
  if current > 1e98
    echo "no sleep current"
    quit 1
  end
  let current_na = -current*1e9
  if run = 0
    echo "sleep_current_na = $&current_na"
  end
  if run = 1
    echo "sleep_current_37c_na = $&current_na"
  end
  let run = run + 1
end

* every internal node at a rail
let last = length(v(cmp)) - 1
let levels = vector(6)
let levels[0] = v(cmp)[last]
let levels[1] = v(xcomparator.first)[last]
let levels[2] = v(xcomparator.second)[last]
let levels[3] = v(xcomparator.third)[last]
let levels[4] = v(xcomparator.asleep)[last]
let levels[5] = v(xcomparator.awake)[last]
let offsets = abs(levels)
let index = 0
while index < 6
  let high = supply - levels[index]
  if high < offsets[index]
    let offsets[index] = high
  end
  let index = index + 1
end
let worst_mv = 1e3*vecmax(offsets)
let cmp_level = levels[0]
echo "sleep_cmp_v = $&cmp_level"
echo "sleep_rail_offset_mv = $&worst_mv"
.endc

.end
