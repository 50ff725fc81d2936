slope comparator, crossing delay through three conversion phases

.param slope=1250
.param vsel1=0.2 vsel2=0.7 vsel3=1.4
.param sampling=32u clock=250n margin=10u edge=20n

* phase timing, two clocks from az to the bottom plate step and one more to the ramp release
.param fall1={sampling}
.param step1={fall1+2*clock}
.param release1={fall1+3*clock}
.param cross1={release1+0.5*vsel1/slope}
.param start2={cross1+margin}
.param fall2={start2+sampling}
.param step2={fall2+2*clock}
.param release2={fall2+3*clock}
.param cross2={release2+0.5*vsel2/slope}
.param start3={cross2+margin}
.param fall3={start3+sampling}
.param step3={fall3+2*clock}
.param release3={fall3+3*clock}
.param cross3={release3+0.5*vsel3/slope}
.param finish={cross3+margin}

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitor, two units to the bottom plate
Xcs1 top bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs2 top bottom sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ramp capacitor, four units to an ideal ramp
Xcr1 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr2 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr3 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr4 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

vaz az 0 pwl(0 {vdd} {fall1} {vdd} {fall1+edge} 0
+ {start2} 0 {start2+edge} {vdd} {fall2} {vdd} {fall2+edge} 0
+ {start3} 0 {start3+edge} {vdd} {fall3} {vdd} {fall3+edge} 0)
vbottom bottom 0 pwl(0 {vsel1} {step1} {vsel1} {step1+edge} 0
+ {start2} 0 {start2+edge} {vsel2} {step2} {vsel2} {step2+edge} 0
+ {start3} 0 {start3+edge} {vsel3} {step3} {vsel3} {step3+edge} 0)
vramp ramp 0 pwl(0 0 {release1} 0 {start2} {slope*(start2-release1)} {start2+5*edge} 0
+ {release2} 0 {start3} {slope*(start3-release2)} {start3+5*edge} 0
+ {release3} 0 {finish} {slope*(finish-release3)})

Xcomparator vdd 0 vbn az top cmp slope_comparator
ccmp cmp 0 10f

* timing carried to the control block
vfall1 fall1 0 {fall1}
vrelease1 release1 0 {release1}
vcross1 cross1 0 {cross1}
vfall2 fall2 0 {fall2}
vrelease2 release2 0 {release2}
vcross2 cross2 0 {cross2}
vfall3 fall3 0 {fall3}
vrelease3 release3 0 {release3}
vcross3 cross3 0 {cross3}
vfinish finish 0 {finish}

.control
set num_threads=1
save v(vdd) v(top) v(cmp) i(vsupply) v(fall1) v(fall2) v(fall3) v(release1) v(cross1) v(release2) v(cross2) v(release3) v(cross3) v(finish)

* the typical ramp, then ramps that bring top in at about 0.5 and 1.3 mV/us
let run = 0
while run < 3
  if run = 0
    set suffix = ns
  end
  if run = 1
    alterparam slope=750
    reset
    set suffix = slow_ns
  end
  if run = 2
    alterparam slope=2000
    reset
    set suffix = fast_ns
  end

  op
  let finish = v(finish)
  set stop = "$&finish"
  tran 10n $stop 0 50n
  let half = v(vdd)[0]/2
  let falls = vector(3)
  let releases = vector(3)
  let crossings = vector(3)
  let falls[0] = v(fall1)[0]
  let falls[1] = v(fall2)[0]
  let falls[2] = v(fall3)[0]
  let releases[0] = v(release1)[0]
  let releases[1] = v(release2)[0]
  let releases[2] = v(release3)[0]
  let crossings[0] = v(cross1)[0]
  let crossings[1] = v(cross2)[0]
  let crossings[2] = v(cross3)[0]

  * crossing delays, cmp must be low at the release and rise after the ideal crossing
  let delays = vector(3)
  let errors = vector(3)
  let phase = 0
  while phase < 3
    let release = releases[phase]
    let crossing = crossings[phase]
    let level = 1e99
    meas tran level find v(cmp) at=$&release
    if level > half
      echo "cmp not low at the ramp release"
      quit 1
    end
    let cmp_rise = 1e99
    meas tran cmp_rise when v(cmp)=$&half rise=1 from=$&release
    if cmp_rise > 1e98
      echo "cmp never rose"
      quit 1
    end
    let delays[phase] = (cmp_rise - crossing)*1e9

    * top at the ideal crossing against its level before az fell
    let stored_time = falls[phase] - 10n
    let stored = 1e99
    let reached = 1e99
    meas tran stored find v(top) at=$&stored_time
    meas tran reached find v(top) at=$&crossing
    if stored > 1e98 or reached > 1e98
      echo "no top level at the crossing"
      quit 1
    end
    let errors[phase] = (reached - stored)*1e6
    let phase = phase + 1
  end
  let delay_low = delays[0]
  let delay_mid = delays[1]
  let delay_high = delays[2]
  let spread = vecmax(delays) - vecmin(delays)
  echo "delay_vsel_0p2_$suffix = $&delay_low"
  echo "delay_vsel_0p7_$suffix = $&delay_mid"
  echo "delay_vsel_1p4_$suffix = $&delay_high"
  echo "delay_spread_$suffix = $&spread"

  * approach slope of top, over 10 us ending 10 us before the 0.7 V crossing
  let early = 1e99
  let late = 1e99
  let early_time = crossings[1] - 20u
  let late_time = crossings[1] - 10u
  meas tran early find v(top) at=$&early_time
  meas tran late find v(top) at=$&late_time
  if early > 1e98 or late > 1e98
    echo "no approach slope"
    quit 1
  end
  let top_slope = (late - early)*1e3/10
  if run = 0
    echo "top_slope_mv_per_us = $&top_slope"
  end
  if run = 1
    echo "top_slope_slow_mv_per_us = $&top_slope"
  end
  if run = 2
    echo "top_slope_fast_mv_per_us = $&top_slope"
  end

  if run = 0
    let error_low = errors[0]
    let error_mid = errors[1]
    let error_high = errors[2]
    echo "top_error_vsel_0p2_uv = $&error_low"
    echo "top_error_vsel_0p7_uv = $&error_mid"
    echo "top_error_vsel_1p4_uv = $&error_high"

    * trip point, the top level just before az falls
    let trip = 1e99
    let sample_time = falls[0] - 10n
    meas tran trip find v(top) at=$&sample_time
    if trip > 1e98
      echo "no trip point"
      quit 1
    end
    echo "trip_v = $&trip"

    * deepest excursion of top, in the 1.4 V phase
    let top_low = 1e99
    let low_from = releases[2] - 200n
    let low_to = crossings[2]
    meas tran top_low min v(top) from=$&low_from to=$&low_to
    if top_low > 1e98
      echo "no excursion of top"
      quit 1
    end
    let excursion = trip - top_low
    echo "top_low_v = $&top_low"
    echo "top_excursion_v = $&excursion"

    * supply current, while auto-zeroed and while deciding
    let az_current = 1e99
    let ramp_current = 1e99
    let az_to = falls[0]
    let ramp_from = releases[2]
    let ramp_to = crossings[2] - 5u
    meas tran az_current avg i(vsupply) from=10u to=$&az_to
    meas tran ramp_current avg i(vsupply) from=$&ramp_from to=$&ramp_to
    if az_current > 1e98 or ramp_current > 1e98
      echo "no supply current"
      quit 1
    end
    let az_ua = -az_current*1e6
    let ramp_ua = -ramp_current*1e6
    echo "az_current_ua = $&az_ua"
    echo "ramp_current_ua = $&ramp_ua"
  end
  let run = run + 1
end
.endc

.end
