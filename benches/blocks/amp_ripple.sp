op-amp with gain ladder, supply to output gain in both ranges

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap stand-in with its switch gate on a quiet copy of the supply
vref ref 0 1.2
Xupper ref divided 0 sky130_fd_pr__res_high_po w=1 l=122
Xlower1 divided divider 0 sky130_fd_pr__res_high_po w=1 l=122
Xlower2 divider 0 0 sky130_fd_pr__res_high_po w=1 l=122
vgate gate 0 {vdd}
Xtapswitch divided gate vtap 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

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
save v(out) v(vdd) i(vsupply)

op
let supply = v(vdd)
set supply_level = $&supply
let current = -i(vsupply)*1e6
echo "amp_current_ua = $&current"
alter vsupply acmag = 1

* 20 points a decade from 10 hz, so 100 khz, 1 mhz and 10 mhz are points 80, 100 and 120
foreach range 1 0
  if $range = 0
    alter vrsel dc = 0
    alter vrselb dc = $supply_level
  end
  ac dec 20 10 10meg
  let ratio = db(v(out))
  let worst = vecmax(ratio)
  let at_100k = ratio[80]
  let at_1meg = ratio[100]
  let at_10meg = ratio[120]
  echo "r{$range}_worst_db = $&worst"
  echo "r{$range}_100k_db = $&at_100k"
  echo "r{$range}_1meg_db = $&at_1meg"
  echo "r{$range}_10meg_db = $&at_10meg"
end
.endc

.end
