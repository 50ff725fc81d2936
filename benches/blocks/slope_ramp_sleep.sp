slope ramp in sleep, vbn clamped and reset held

vsupply vdd 0 {vdd}

* bias stand-in with the reference current removed and vbn clamped
iref 0 vbn 0
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsleep sleep 0 {vdd}
Xclamp vbn sleep 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

vrst rst 0 {vdd}
Xdut vdd 0 vbn rst ramp slope_ramp

* load, Cr in series with Cs and 0.2 pF at top
Xcr1 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr2 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr3 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr4 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
ctop top 0 0.2p
rtop top 0 1e12

.option reltol=1e-6 abstol=1e-16

.control
set num_threads=1
save i(vsupply) v(ramp) v(xdut.bias_high) v(xdut.bias_low) v(xdut.master_drain) v(xdut.source_out) v(xdut.cascode_middle) v(xdut.reset_inverted) v(xdut.reset_gate)

let index = 0
while index < 2
  if index = 1
    option temp = 37
  end
  tran 1u 50u 0 1u

  let supply = 1e99
  let ramp_top = 1e99
  meas tran supply avg i(vsupply) from=10u to=50u
  meas tran ramp_top max v(ramp) from=10u to=50u
  if supply > 1e98 or ramp_top > 1e98
    quit 1
  end
  let current_na = -1e9*supply
  let ramp_uv = 1e6*ramp_top
  if index = 0
    echo "sleep_current_na = $&current_na"
    echo "sleep_ramp_uv = $&ramp_uv"

    * inner nets, from the end of the run
    let last = length(time) - 1
    let bias_high = v(xdut.bias_high)[last]
    let bias_low = v(xdut.bias_low)[last]
    let master_drain = v(xdut.master_drain)[last]
    let source_out = v(xdut.source_out)[last]
    let cascode_middle = v(xdut.cascode_middle)[last]
    let reset_inverted = v(xdut.reset_inverted)[last]
    let reset_gate = v(xdut.reset_gate)[last]
    echo "sleep_bias_high_v = $&bias_high"
    echo "sleep_bias_low_v = $&bias_low"
    echo "sleep_master_drain_v = $&master_drain"
    echo "sleep_source_out_v = $&source_out"
    echo "sleep_cascode_middle_v = $&cascode_middle"
    echo "sleep_reset_inverted_v = $&reset_inverted"
    echo "sleep_reset_gate_v = $&reset_gate"
  else
    echo "sleep_current_37c_na = $&current_na"
    echo "sleep_ramp_37c_uv = $&ramp_uv"
  end
  let index = index + 1
end
.endc

.end
