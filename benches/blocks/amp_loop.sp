op-amp with gain ladder, loop gain in both ranges by a tian probe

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

Xamp vdd 0 vs fb drive vbn 0 vdd opamp
Xladder vdd 0 out vtap fb rsel rselb gain_ladder
vrsel rsel 0 {vdd}
vrselb rselb 0 0

* loop break between the op-amp output and the ladder with its load
vinject out drive dc 0 ac 0
iinject 0 out dc 0 ac 0

* sampling load
Xsample out sample 0 sky130_fd_pr__res_high_po w=1 l=1.9
Xhold sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
set num_threads=1
save v(vdd) v(out) v(drive) v(fb) i(vinject)

op
let supply = v(vdd)
set supply_level = $&supply

foreach range 1 0
  if $range = 0
    alter vrsel dc = 0
    alter vrselb dc = $supply_level
  end

* voltage injection, then current injection
  alter iinject acmag = 0
  alter vinject acmag = 1
  ac dec 40 10 100meg
  let voltage_ratio = -v(drive)/v(out)
  let amplifier = -v(drive)/v(fb)
  set voltage_plot = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 10 100meg
  let current_ratio = i(vinject)/(1 - i(vinject))
  let tv = {$voltage_plot}.voltage_ratio
  let loop = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let amplifier_gain = mag({$voltage_plot}.amplifier)

  let dc_gain = 1e99
  let crossover = 1e99
  let phase = 1e99
  meas ac dc_gain find loop_db at=10
  meas ac crossover when loop_db=0
  if crossover < 1e98
    meas ac phase find loop_phase at=crossover
  end
* gain-bandwidth product from the dominant-pole region, since the loaded output reads high above crossover
  let gain_10k = 1e99
  meas ac gain_10k find amplifier_gain at=10e3
  if dc_gain < 1e98
    echo "r{$range}_loop_gain_db = $&dc_gain"
  end
  if crossover < 1e98 and phase < 1e98
    let margin = 180 + phase
    let crossover_khz = crossover/1e3
    echo "r{$range}_crossover_khz = $&crossover_khz"
    echo "r{$range}_phase_margin_deg = $&margin"
  end
  if gain_10k < 1e98
    let gbw_mhz = gain_10k*10e3/1e6
    echo "r{$range}_gbw_mhz = $&gbw_mhz"
  end
end
.endc

.end
