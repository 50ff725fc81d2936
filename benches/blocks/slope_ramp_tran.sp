slope ramp transient, slope, linearity, span and reset

vsupply vdd 0 {vdd}

* bias stand-in, 2 uA into four vbn units
iref 0 vbn 2u
Xbias1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset sequence
* the second ramp runs into the source's compliance, and the third starts after a 32-clock reset from there
vrst rst 0 pwl(0 {vdd} 5u {vdd} 5.002u 0 705u 0 705.002u {vdd} 713u {vdd} 713.002u 0
+ 2313u 0 2313.002u {vdd} 2321u {vdd} 2321.002u 0)

Xdut vdd 0 vbn rst ramp slope_ramp

* load, Cr in series with Cs and 0.2 pF at top
Xcr1 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr2 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr3 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcr4 ramp top sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs1 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xcs2 top 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
ctop top 0 0.2p

* dc path for the operating point, far too weak to bend the ramp
rtop top 0 1e12

.option reltol=1e-5

.control
set num_threads=1
save v(ramp) i(vsupply)

compose temperatures values 0 0 37 70
let index = 0
while index < 4

  * the first run stays at the corner's temperature
  if index = 0
    tran 1u 2351u 0 0.5u
  else
    let degree = temperatures[index]
    option temp = $&degree
    tran 1u 705u 0 0.5u
  end

  * fit window
  let low = 1e99
  let high = 1e99
  meas tran low when v(ramp)=0.075 rise=1
  meas tran high when v(ramp)=0.7 rise=1
  if low > 1e98 or high > 1e98
    echo "the first ramp did not reach 0.70 V"
    quit 1
  end

  * least-squares slope
  let window = high - low
  let shifted = time - low
  let product = shifted*v(ramp)
  let square = shifted*shifted
  let sum_v = 1e99
  let sum_t = 1e99
  let sum_tv = 1e99
  let sum_tt = 1e99
  meas tran sum_v integ v(ramp) from=low to=high
  meas tran sum_t integ shifted from=low to=high
  meas tran sum_tv integ product from=low to=high
  meas tran sum_tt integ square from=low to=high
  if sum_v > 1e98 or sum_t > 1e98 or sum_tv > 1e98 or sum_tt > 1e98
    echo "the slope fit failed"
    quit 1
  end
  let mean_v = sum_v/window
  let mean_t = sum_t/window
  let fit = (sum_tv/window - mean_t*mean_v)/(sum_tt/window - mean_t*mean_t)
  let slope = fit/1000

  * deviation from the end-point line
  let line = 0.075 + shifted*0.625/window
  let error = v(ramp) - line
  let above = 1e99
  let below = 1e99
  meas tran above max error from=low to=high
  meas tran below min error from=low to=high
  if above > 1e98 or below > 1e98
    echo "the linearity measure failed"
    quit 1
  end
  let nonlinearity = 1000*abs(above)
  if abs(below) > abs(above)
    let nonlinearity = 1000*abs(below)
  end

  if index = 0
    echo "slope_v_ms = $&slope"
    echo "nonlinearity_mv = $&nonlinearity"
  end
  if index = 1
    echo "slope_0c_v_ms = $&slope"
    echo "nonlinearity_0c_mv = $&nonlinearity"
  end
  if index = 2
    echo "slope_37c_v_ms = $&slope"
    echo "nonlinearity_37c_mv = $&nonlinearity"
  end
  if index = 3
    echo "slope_70c_v_ms = $&slope"
    echo "nonlinearity_70c_mv = $&nonlinearity"
  end

  if index = 0

    * reset level and charge injection
    let level = 1e99
    meas tran level find v(ramp) at=4.9u
    if level > 1e98
      quit 1
    end
    let intercept = mean_v + fit*(5.002e-6 - low - mean_t)
    let injection = 1000*(intercept - level)
    let level_uv = 1e6*level
    echo "reset_level_uv = $&level_uv"
    echo "injection_mv = $&injection"

    * supply current while the ramp runs
    let supply = 1e99
    meas tran supply avg i(vsupply) from=100u to=700u
    if supply > 1e98
      quit 1
    end
    let supply_ua = -1e6*supply
    echo "ramp_supply_ua = $&supply_ua"

    * reset settling, from the end of the first ramp and from compliance
    let bound = level + 1e-4
    let first_top = 1e99
    let first_settle = 1e99
    let last_top = 1e99
    let last_settle = 1e99
    meas tran first_top find v(ramp) at=705u
    meas tran first_settle when v(ramp)=bound fall=1 from=705u
    meas tran last_top find v(ramp) at=2313u
    meas tran last_settle when v(ramp)=bound fall=1 from=2313u
    if first_top > 1e98 or first_settle > 1e98 or last_top > 1e98 or last_settle > 1e98
      echo "the ramp did not settle after reset"
      quit 1
    end
    let first_us = 1e6*(first_settle - 705.002e-6)
    let last_us = 1e6*(last_settle - 2313.002e-6)
    echo "reset_from_v = $&first_top"
    echo "reset_settle_us = $&first_us"
    echo "reset_from_compliance_v = $&last_top"
    echo "reset_settle_compliance_us = $&last_us"

    * later reads on a 1 us grid
    * a measure keeps only seven digits, too few for the restart shift
    let limit = 0.99*fit
    set limit_value = $&limit
    linearize v(ramp)
    if length(time) < 2342
      quit 1
    end

    * start after a short reset against the start after a long one
    let second = v(ramp)[733] - v(ramp)[25]
    let third = v(ramp)[2341] - v(ramp)[25]
    let shift = 1e6*second
    if abs(third) > abs(second)
      let shift = 1e6*third
    end
    echo "restart_shift_uv = $&shift"

    * span, where the second ramp's slope has fallen by 1 %
    let local = deriv(v(ramp))
    let edge = 1e99
    meas tran edge when local=$limit_value fall=1 from=733u
    if edge > 1e98
      echo "the second ramp never left its slope"
      quit 1
    end
    let span = 1e99
    meas tran span find v(ramp) at=edge
    if span > 1e98
      quit 1
    end
    echo "span_v = $&span"
  end

  let index = index + 1
end
.endc

.end
