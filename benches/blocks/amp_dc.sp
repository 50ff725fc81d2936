op-amp with gain ladder, closed-loop dc transfer in both ranges

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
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

* tail replica for the saturation edge
vreplica replica 0 0.6
Xreplica replica vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(out) v(vdd) v(xamp.tail) v(replica) i(vsupply) i(vreplica)

op
let supply = v(vdd)
set supply_level = $&supply
let current = -i(vsupply)*1e6
echo "amp_current_ua = $&current"

* range 1
dc vcell 0.785 0.815 1m
let below = 1e99
let above = 1e99
meas dc below find v(out) at=0.795
meas dc above find v(out) at=0.805
if below < 1e98 and above < 1e98
  let gain = (above - below)/0.01
  echo "r1_gain = $&gain"
end
let hot = 1e99
let cold = 1e99
meas dc cold find v(out) at=0.81
meas dc hot find v(out) at=0.79
if cold < 1e98 and hot < 1e98
  echo "r1_out_25c = $&cold"
  echo "r1_out_45c = $&hot"
end

* range 0
alter vrsel dc = 0
alter vrselb dc = $supply_level
dc vcell 0.74 0.88 2m
let below = 1e99
let above = 1e99
meas dc below find v(out) at=0.795
meas dc above find v(out) at=0.805
if below < 1e98 and above < 1e98
  let gain = (above - below)/0.01
  echo "r0_gain = $&gain"
end
let hot = 1e99
let cold = 1e99
meas dc cold find v(out) at=0.835
meas dc hot find v(out) at=0.765
if cold < 1e98 and hot < 1e98
  echo "r0_out_0c = $&cold"
  echo "r0_out_70c = $&hot"
end

* swing, where the local gain falls 2 % below its value at the tap
let slope = deriv(v(out))
let mid = 1e99
meas dc mid find slope at=0.8
let lower = 1e99
let upper = 1e99
if mid < 1e98
  let limit = 0.98*mid
  meas dc lower when slope=limit rise=1
  meas dc upper when slope=limit fall=last
end
let bottom = 1e99
let top = 1e99
if lower < 1e98 and upper < 1e98
  meas dc bottom find v(out) at=lower
  meas dc top find v(out) at=upper
end
if bottom < 1e98 and top < 1e98
  echo "swing_low = $&bottom"
  echo "swing_high = $&top"
end

* tail margin at the lowest input, with the tap moved to 0.63 V
alter vref dc = 1.125
alter vcell dc = 0.63
op
let tail = v(xamp.tail)
set tail_level = $&tail
echo "tail_v = $tail_level"

* saturation edge, where the replica falls 2 % below its extrapolated saturation line
dc vreplica 0 0.6 5m
let near = 1e99
let far = 1e99
meas dc near find i(vreplica) at=0.4
meas dc far find i(vreplica) at=0.6
let knee = 1e99
if near < 1e98 and far < 1e98
  let ratio = i(vreplica)/(near + (v(replica) - 0.4)*(far - near)/0.2)
  meas dc knee when ratio=0.98
end
if knee < 1e98
  let margin = $tail_level - knee
  echo "tail_edge_v = $&knee"
  echo "tail_margin_v = $&margin"
end
.endc

.end
