span: trimmed end outputs of both ranges and the swing of the gain stage
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let ends = vector(2)
let tx = 0
let vx = 0
let s1 = 0
let target = 0
let fraction = 0
let trimmed = 0
let margin = 10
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

* the swing limits are where the op-amp input moves by 0.1 c of vs away from
* its value at mid-range, so a clipped end output cannot pass as a margin
while rangeindex < 2
  alterparam rng = $&rangeindex
  reset
  if rangeindex = 0
    dc temp -40 110 1
    let temps = -40 + vector(151)
    let tcold = 0
    let thot = 70
  else
    dc temp 0 70 0.5
    let temps = 0.5*vector(141)
    let tcold = 25
    let thot = 45
  end
  let npoints = length(temps)
  let vo = v(vout)
  let vsense = v(xdut.vs)
  let difference = v(xdut.vs) - v(xdut.fb)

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
  let departure = abs(difference - difference[middle])/abs(tc)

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
@TAILMARGIN@
echo "trim_code = $&trimmed"
echo "swing_margin_v = $&margin"
.endc
.end
