op-amp with gain ladder, output with the bias reference missing

vsupply vdd 0 {vdd}

* bias stand-in with the reference current missing
iref 0 vbn 0
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap stand-in, 0.8 V behind about 27 kOhm and one tap switch
vref ref 0 1.2
Xupper ref divided 0 sky130_fd_pr__res_high_po w=1 l=122
Xlower1 divided divider 0 sky130_fd_pr__res_high_po w=1 l=122
Xlower2 divider 0 0 sky130_fd_pr__res_high_po w=1 l=122
Xtapswitch divided vdd vtap 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cell stand-in
vcell vs 0 0.8

Xamp vdd 0 vs fb out vbn 0 vdd opamp
Xladder vdd 0 out vtap fb rsel rselb gain_ladder
vrsel rsel 0 {vdd}
vrselb rselb 0 0

* sampling load
Xsample out sample 0 sky130_fd_pr__res_high_po w=1 l=1.9
Xhold sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(vdd) v(vbn) v(out)

* start from all nodes at zero so the solver cannot settle into a biased state
tran 1u 200u uic
let last_point = length(v(out)) - 1
let vbn_level = v(vbn)[last_point]
let level = v(out)[last_point]
echo "nobias_vbn_v = $&vbn_level"
echo "r1_nobias_out_v = $&level"

op
let supply = v(vdd)
set supply_level = $&supply
alter vrsel dc = 0
alter vrselb dc = $supply_level
tran 1u 200u uic
let last_point = length(v(out)) - 1
let level = v(out)[last_point]
echo "r0_nobias_out_v = $&level"
.endc

.end
