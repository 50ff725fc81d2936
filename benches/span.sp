span: trimmed end outputs of both ranges and the swing of the gain stage
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)*0
let tx = 0
let vx = 0
let s1 = 0
let target = 0
let fraction = 0
let trimmed = 0
let margin = 10
let tail_min = 10
let rangeindex = 0

* trim at 37 c from the two end codes
alterparam code = 0
reset
dc temp 37 38 1
let const.ends[0] = v(vout)[0]
alterparam code = 31
reset
dc temp 37 38 1
let const.ends[1] = v(vout)[0]
let tx = v(transfer_tx)[0]
let vx = v(transfer_vx)[0]
let s1 = v(transfer_s1)[0]
let target = vx + s1*(37 - tx)
let fraction = 31*(const.ends[0] - target)/(const.ends[0] - const.ends[1])
let trimmed = floor(fraction + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
alterparam code = $&trimmed

* a swing limit is where the output leaves the gain stage's mid-range line,
* taken against vs, by 0.1 c; end outputs come from that line, so a clipped
* end output cannot pass as a margin
while rangeindex < 2
  alterparam rng = $&rangeindex
  reset
  if rangeindex = 0
    dc temp -30 100 2
    let temps = -30 + 2*vector(66)
    let tcold = 0
    let thot = 70
  else
    dc temp 5 65 1
    let temps = 5 + vector(61)
    let tcold = 25
    let thot = 45
  end
  let npoints = length(temps)
  let vo = v(vout)
  let vsense = v(xdut.xchannel.vs)

  * mid-range point, gain and sensitivity
  let middle = 0
  let index = 0
  while index < npoints
    if abs(temps[index] - 35) < abs(temps[middle] - 35)
      let middle = index
    end
    let index = index + 1
  end
  let gain = (vo[middle + 2] - vo[middle - 2])/(vsense[middle + 2] - vsense[middle - 2])
  let tc = (vsense[middle + 2] - vsense[middle - 2])/(temps[middle + 2] - temps[middle - 2])
  let departure = abs(vo - vo[middle] - gain*(vsense - vsense[middle]))/abs(gain*tc)

  * widest run around mid-range within 0.1 c
  let low = middle
  while low > 0
    if departure[low - 1] > 0.1
      break
    end
    let low = low - 1
  end
  let high = middle
  while high < npoints - 1
    if departure[high + 1] > 0.1
      break
    end
    let high = high + 1
  end
  let vtop = vecmax(vo[low,high])
  let vbottom = vecmin(vo[low,high])

  * end outputs extrapolated from the linear gain stage
  let icold = 0
  let ihot = 0
  let index = 0
  while index < npoints
    if abs(temps[index] - tcold) < 0.01
      let icold = index
    end
    if abs(temps[index] - thot) < 0.01
      let ihot = index
    end
    let index = index + 1
  end
  let vend_cold = vo[middle] + gain*(vsense[icold] - vsense[middle])
  let vend_hot = vo[middle] + gain*(vsense[ihot] - vsense[middle])
  let span = abs(vo[icold] - vo[ihot])

  * op-amp tail voltage over 0 to 70 c, for its saturation margin
  let inside = (temps ge 0) and (temps le 70)
  let tail = vecmin(v(xdut.xchannel.xamp.tail)*inside + 10*(1 - inside))
  if tail < tail_min
    let tail_min = tail
  end
  let margin_top = vtop - vend_cold
  if vend_hot > vend_cold
    let margin_top = vtop - vend_hot
  end
  let margin_bottom = vend_hot - vbottom
  if vend_cold < vend_hot
    let margin_bottom = vend_cold - vbottom
  end
  if margin_top < margin
    let margin = margin_top
  end
  if margin_bottom < margin
    let margin = margin_bottom
  end
  if rangeindex = 0
    echo "r0_v = $&span"
    echo "r0_swing_top_v = $&vtop"
    echo "r0_swing_bottom_v = $&vbottom"
    echo "r0_end_cold_v = $&vend_cold"
    echo "r0_end_hot_v = $&vend_hot"
  else
    echo "r1_v = $&span"
    echo "r1_swing_top_v = $&vtop"
    echo "r1_swing_bottom_v = $&vbottom"
    echo "r1_end_cold_v = $&vend_cold"
    echo "r1_end_hot_v = $&vend_hot"
  end
  let rangeindex = rangeindex + 1
end
echo "tail_min_v = $&tail_min"
echo "trim_code = $&trimmed"
echo "swing_margin_v = $&margin"
.endc
.end
