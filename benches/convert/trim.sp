convert trim: the code nearest the nominal line at 37 c in range 1, from the channel's dc output at the end codes
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.include benches/transfer.inc
.include spice/thermo_channel.spice
.include spice/thermo_converter.spice
.include spice/thermo_sensor.spice

vsupply vdd 0 {vdd}
vreference vref_source 0 1.2
rreference vref_source vref 10

* iref from a pfet_01v8 mirror output, as a chip supplies it
ireference mirror 0 2u
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out iref_source mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref iref_source iref 0

* trim code and range through the bench's 1 kohm source resistance
etrim0 trim0_source 0 vdd 0 0
etrim1 trim1_source 0 vdd 0 0
etrim2 trim2_source 0 vdd 0 0
etrim3 trim3_source 0 vdd 0 0
etrim4 trim4_source 0 vdd 0 0
erange range_source 0 vdd 0 1
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k

* awake, with the converter idle as the logic leaves it
vwake wake 0 {vdd}
vrst rst 0 {vdd}
vaz az 0 0
vsample sample 0 0
vsel_lo sel_lo 0 0
vsel_in sel_in 0 0
vsel_hi sel_hi 0 0

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout wake sel_in sel_lo sel_hi sample rst az cmp
+ thermo_sensor

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)*0
let tx = 0
let vx = 0
let slope = 0
let target = 0
let best = 0
let dc_error_c = 0
let value = 0
let side = 0

* end codes in range 1 at 37 c
let side = 0
while side < 2
  let value = 31*side
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  let bit3 = floor(value/8) - 2*floor(value/16)
  let bit4 = floor(value/16) - 2*floor(value/32)
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  alter @etrim4[gain] = $&bit4
  dc temp 37 37 1
  let const.ends[side] = v(vout)
  let side = side + 1
end
let tx = v(transfer_tx)
let vx = v(transfer_vx)
let slope = v(transfer_s1)
let target = vx + slope*(37 - tx)

* the string's steps are uniform, so the line through the end codes gives the code nearest the target
let fraction = 31*(const.ends[0] - target)/(const.ends[0] - const.ends[1])
let best = floor(fraction + 0.5)
if best < 0
  let best = 0
end
if best > 31
  let best = 31
end
let dc_error_c = (best - fraction)*(const.ends[1] - const.ends[0])/31/slope
echo "trim_code = $&best"
echo "trim_fraction = $&fraction"
echo "dc_error_c = $&dc_error_c"
.endc
.end
