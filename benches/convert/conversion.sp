convert conversion: one on-demand conversion from sleep at t = 0, at the trim code that the trim deck chose
.param reading=0 trim_code=16
.param dietemp={reading == 2 ? 25 : (reading == 3 ? 45 : 37)}
.param rng={reading == 1 ? 0 : 1}
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.include benches/transfer.inc
.include benches/converter.inc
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
etrim0 trim0_source 0 vdd 0 {bit(trim_code, 0)}
etrim1 trim1_source 0 vdd 0 {bit(trim_code, 1)}
etrim2 trim2_source 0 vdd 0 {bit(trim_code, 2)}
etrim3 trim3_source 0 vdd 0 {bit(trim_code, 3)}
etrim4 trim4_source 0 vdd 0 {bit(trim_code, 4)}
erange range_source 0 vdd 0 {rng}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
rrange range_source range 1k

* the logic's pins: reset released at 1 us, enable low, one start pulse of two clocks at 2 us
vreset rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
venable enable 0 0
vstart start 0 pwl(0 0 2u 0 2.01u {vdd} 2.5u {vdd} 2.51u 0)

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout wake_logic sel_in sel_lo sel_hi sample rst az cmp
+ thermo_sensor
.include benches/control.inc

* the reading's settings, readable before the analysis
vdietemp dietemp_value 0 {dietemp}
vrange range_value 0 {rng}
vtrim_code trim_code_value 0 {trim_code}

* the code cancels the ramp's slope, so the transient's tolerance is eased and its steps grow to 2 us;
* the code at tt moved by two (0.04 c) against reltol = 1e-4 and 0.48 us (design notes)
.options reltol=1e-3 klu

.control
set num_threads=1

* d_cosim runs one analysis a session, so the conversion is this deck's only one
setplot const
let dietemp = 0
let rangepin = 0
let tx = 0
let vx = 0
let best = 0

* the conversion, from sleep at t = 0
let const.dietemp = @vdietemp[dc]
let const.rangepin = @vrange[dc]
let const.tx = @vtransfer_tx[dc]
let const.vx = @vtransfer_vx[dc]
let const.best = @vtrim_code[dc]
save done wake_logic code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vout
tran 2u 1.6m

* a conversion that never finished leaves done low and fails here
let supply = @vsupply[dc]
let last = length(time) - 1
let done_level = v(done)[last]/supply
if done_level < 0.5
  echo "done never rose within 1.6 ms"
  quit 1
end
let half = supply/2
let done_at = -1
meas tran done_at when v(done)=$&half rise=1
if done_at < 0
  echo "the rise of done was not found"
  quit 1
end
let time_ms = 1000*(done_at - 2e-6)

let code = v(code0)[last] + 2*v(code1)[last] + 4*v(code2)[last] + 8*v(code3)[last] + 16*v(code4)[last]
let code = code + 32*v(code5)[last] + 64*v(code6)[last] + 128*v(code7)[last] + 256*v(code8)[last]
let code = code + 512*v(code9)[last] + 1024*v(code10)[last]
let code = floor(code/supply + 0.5)

* the reading, with the nominal references and the nominal line of the range
let vlo = @vconverter_vlo[dc]
let vhi = @vconverter_vhi[dc]
let read_vout = vlo + code*(vhi - vlo)/1024
let read_slope = @vtransfer_s1[dc]
if rangepin < 0.5
  let read_slope = @vtransfer_s0[dc]
end
let reading_c = tx + (read_vout - vx)/read_slope
let error_signed = reading_c - dietemp
let error_c = abs(error_signed)
echo "trim_code = $&best"
echo "code = $&code"
echo "reading_c = $&reading_c"
echo "error_c = $&error_c"
echo "time_ms = $&time_ms"
.endc
.end
