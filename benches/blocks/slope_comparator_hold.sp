slope comparator, drift of top over 1 ms with the ramp held

.param vsel=0.2
.param sampling=32u clock=250n edge=20n hold=1m

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xcs1 top bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs2 top bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr3 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr4 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

vaz az 0 pwl(0 {vdd} {sampling} {vdd} {sampling+edge} 0)
vbottom bottom 0 pwl(0 {vsel} {sampling+2*clock} {vsel} {sampling+2*clock+edge} 0)

Xcomparator vdd 0 vbn az top cmp slope_comparator

.control
set num_threads=1
save v(top)

* top 65 mV and then 450 mV below the trip point; the hold starts 2 us after az falls
let run = 0
while run < 2
  if run = 1
    alterparam vsel=1.4
    reset
  end
  tran 100n 1.034m 0 1u
  let start = 1e99
  let middle = 1e99
  let stop = 1e99
  meas tran start find v(top) at=34u
  meas tran middle find v(top) at=534u
  meas tran stop find v(top) at=1.034m
  if start > 1e98 or middle > 1e98 or stop > 1e98
    echo "no top level"
    quit 1
  end
  let drift_uv = (stop - start)*1e6
  let second_half = stop - middle
  let first_half = middle - start
  if run = 0
    echo "top_drift_vsel_0p2_uv = $&drift_uv"
  end
  if run = 1
    echo "top_drift_vsel_1p4_uv = $&drift_uv"
  end
  * equal halves mean a drift proportional to time; below 10 uV the ratio means nothing
  if abs(first_half) > 1e-5
    let ratio = second_half/first_half
    if run = 0
      echo "drift_halves_ratio_vsel_0p2 = $&ratio"
    end
    if run = 1
      echo "drift_halves_ratio_vsel_1p4 = $&ratio"
    end
  end
  let run = run + 1
end
.endc

.end
