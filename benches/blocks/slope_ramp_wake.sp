slope ramp wake from sleep

vsupply vdd 0 {vdd}

* bias stand-in, the reference current and the vbn clamp switch at 10 us
iref 0 vbn pwl(0 0 10u 0 10.01u 2u)
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsleep sleep 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
Xclamp vbn sleep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset held, so the source current runs through the switch
vrst rst 0 {vdd}
Xdut vdd 0 vbn rst ramp slope_ramp

.option reltol=1e-6

.control
set num_threads=1
save v(xdut.bias_high) v(xdut.bias_low) v(xdut.source_out) i(vsupply)
tran 0.1u 400u 0 0.2u

* settled within 10 uV of the level at 400 us
let last = length(time) - 1
let final = v(xdut.bias_high)[last]
let upper = final + 1e-5
let lower = final - 1e-5
let outside = (v(xdut.bias_high) gt upper) or (v(xdut.bias_high) lt lower)
let settle = vecmax(outside*time)
if settle >= 399e-6
  echo "bias_high never settled"
  quit 1
end
let settle_us = 1e6*(settle - 10e-6)
echo "wake_settle_us = $&settle_us"
.endc

.end
