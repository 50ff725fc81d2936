function: in-circuit trim at 37 c and the reading of both ranges, transient
.param window0=16 window1=16 window2=16 window3=16 window4=16 window5=16
.param range0=1 range1=1 range2=1 range3=0 range4=0 range5=0
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.include benches/transfer.inc
.include benches/channel.inc

vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 10
ireference 0 iref 2u
rireference iref 0 1g

* trim code and range for six windows of 60 us, 10 ns edges
vtrim0 trim0_source 0 pwl(0 {bit(window0, 0)*vdd} 60u {bit(window0, 0)*vdd} 60.01u {bit(window1,
+ 0)*vdd} 120u {bit(window1, 0)*vdd} 120.01u {bit(window2, 0)*vdd} 180u {bit(window2, 0)*vdd}
+ 180.01u {bit(window3, 0)*vdd} 240u {bit(window3, 0)*vdd} 240.01u {bit(window4, 0)*vdd} 300u
+ {bit(window4, 0)*vdd} 300.01u {bit(window5, 0)*vdd} 360u {bit(window5, 0)*vdd})
vtrim1 trim1_source 0 pwl(0 {bit(window0, 1)*vdd} 60u {bit(window0, 1)*vdd} 60.01u {bit(window1,
+ 1)*vdd} 120u {bit(window1, 1)*vdd} 120.01u {bit(window2, 1)*vdd} 180u {bit(window2, 1)*vdd}
+ 180.01u {bit(window3, 1)*vdd} 240u {bit(window3, 1)*vdd} 240.01u {bit(window4, 1)*vdd} 300u
+ {bit(window4, 1)*vdd} 300.01u {bit(window5, 1)*vdd} 360u {bit(window5, 1)*vdd})
vtrim2 trim2_source 0 pwl(0 {bit(window0, 2)*vdd} 60u {bit(window0, 2)*vdd} 60.01u {bit(window1,
+ 2)*vdd} 120u {bit(window1, 2)*vdd} 120.01u {bit(window2, 2)*vdd} 180u {bit(window2, 2)*vdd}
+ 180.01u {bit(window3, 2)*vdd} 240u {bit(window3, 2)*vdd} 240.01u {bit(window4, 2)*vdd} 300u
+ {bit(window4, 2)*vdd} 300.01u {bit(window5, 2)*vdd} 360u {bit(window5, 2)*vdd})
vtrim3 trim3_source 0 pwl(0 {bit(window0, 3)*vdd} 60u {bit(window0, 3)*vdd} 60.01u {bit(window1,
+ 3)*vdd} 120u {bit(window1, 3)*vdd} 120.01u {bit(window2, 3)*vdd} 180u {bit(window2, 3)*vdd}
+ 180.01u {bit(window3, 3)*vdd} 240u {bit(window3, 3)*vdd} 240.01u {bit(window4, 3)*vdd} 300u
+ {bit(window4, 3)*vdd} 300.01u {bit(window5, 3)*vdd} 360u {bit(window5, 3)*vdd})
vtrim4 trim4_source 0 pwl(0 {bit(window0, 4)*vdd} 60u {bit(window0, 4)*vdd} 60.01u {bit(window1,
+ 4)*vdd} 120u {bit(window1, 4)*vdd} 120.01u {bit(window2, 4)*vdd} 180u {bit(window2, 4)*vdd}
+ 180.01u {bit(window3, 4)*vdd} 240u {bit(window3, 4)*vdd} 240.01u {bit(window4, 4)*vdd} 300u
+ {bit(window4, 4)*vdd} 300.01u {bit(window5, 4)*vdd} 360u {bit(window5, 4)*vdd})
vrange range_source 0 pwl(0 {range0*vdd} 60u {range0*vdd} 60.01u {range1*vdd} 120u {range1*vdd}
+ 120.01u {range2*vdd} 180u {range2*vdd} 180.01u {range3*vdd} 240u {range3*vdd} 240.01u
+ {range4*vdd} 300u {range4*vdd} 300.01u {range5*vdd} 360u {range5*vdd})
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)*0
let tx = 0
let vx = 0
let s0 = 0
let s1 = 0
let target = 0
let centre = 0
let below = 0
let above = 0

* coarse search from the end codes
alterparam window0 = 0
reset
dc temp 37 37 1
let const.ends[0] = v(vsample)
alterparam window0 = 31
reset
dc temp 37 37 1
let const.ends[1] = v(vsample)
let tx = v(transfer_tx)
let vx = v(transfer_vx)
let s0 = v(transfer_s0)
let s1 = v(transfer_s1)
let target = vx + s1*(37 - tx)
let centre = floor(31*(const.ends[0] - target)/(const.ends[0] - const.ends[1]) + 0.5)
if centre < 1
  let centre = 1
end
if centre > 30
  let centre = 30
end
let below = centre - 1
let above = centre + 1

* codes centre, below, above in range 1, then above, centre, below in range 0
alterparam window0 = $&centre
alterparam window1 = $&below
alterparam window2 = $&above
alterparam window3 = $&above
alterparam window4 = $&centre
alterparam window5 = $&below
reset

* the die sits at 37 c for the transient
option temp=37
save vsample vout
tran 0.1u 360u
let settled = vector(6)*0
let index = 0
while index < 6
  let stop = 60u*(index + 1)
  let window = (time ge stop - 10u) and (time le stop)
  let settled[index] = mean(v(vsample)*window)/mean(window)
  let index = index + 1
end

* reading errors; the best range 1 code is the trim result
let reading = vector(6)*0
let reading[0] = tx + (settled[0] - vx)/s1 - 37
let reading[1] = tx + (settled[1] - vx)/s1 - 37
let reading[2] = tx + (settled[2] - vx)/s1 - 37
let reading[3] = tx + (settled[3] - vx)/s0 - 37
let reading[4] = tx + (settled[4] - vx)/s0 - 37
let reading[5] = tx + (settled[5] - vx)/s0 - 37
let code = centre
let error_r1 = reading[0]
let error_r0 = reading[4]
if abs(reading[1]) < abs(error_r1)
  let code = below
  let error_r1 = reading[1]
  let error_r0 = reading[5]
end
if abs(reading[2]) < abs(error_r1)
  let code = above
  let error_r1 = reading[2]
  let error_r0 = reading[3]
end
let error_c = abs(error_r1)
if abs(error_r0) > error_c
  let error_c = abs(error_r0)
end
echo "trim_code = $&code"
echo "r1_error_c = $&error_r1"
echo "r0_error_c = $&error_r0"
echo "error_c = $&error_c"
.endc
.end
