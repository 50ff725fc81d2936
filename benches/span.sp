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
let drive_min = 10
let rangeindex = 0
let step = 0
let first = 0
let last = 0
let middle = 0
let tcold = 0
let thot = 0
let count = 0
let temps = vector(80)*0
let outputs = vector(80)*0
let senses = vector(80)*0
let fixed = vector(5)*0
let gain = 0
let tc = 0
let vo_middle = 0
let vs_middle = 0
let side = 0
let direction = 0
let probe = 0
let inside = 0
let low = 0
let high = 0
let departure = 0
let index = 0
let walking = 0
let outward = 0
let stride = 0
let base = 0
let beyond = 0
let reached = 0

* trim at 37 c from the two end codes
alter @etrim0[gain] = 0
alter @etrim1[gain] = 0
alter @etrim2[gain] = 0
alter @etrim3[gain] = 0
alter @etrim4[gain] = 0
dc temp 37 37 1
let const.ends[0] = v(vout)
alter @etrim0[gain] = 1
alter @etrim1[gain] = 1
alter @etrim2[gain] = 1
alter @etrim3[gain] = 1
alter @etrim4[gain] = 1
dc temp 37 37 1
let const.ends[1] = v(vout)
let tx = v(transfer_tx)
let vx = v(transfer_vx)
let s1 = v(transfer_s1)
let target = vx + s1*(37 - tx)
let fraction = 31*(const.ends[0] - target)/(const.ends[0] - const.ends[1])
let trimmed = floor(fraction + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
let bit0 = trimmed - 2*floor(trimmed/2)
let bit1 = floor(trimmed/2) - 2*floor(trimmed/4)
let bit2 = floor(trimmed/4) - 2*floor(trimmed/8)
let bit3 = floor(trimmed/8) - 2*floor(trimmed/16)
let bit4 = floor(trimmed/16) - 2*floor(trimmed/32)
alter @etrim0[gain] = $&bit0
alter @etrim1[gain] = $&bit1
alter @etrim2[gain] = $&bit2
alter @etrim3[gain] = $&bit3
alter @etrim4[gain] = $&bit4

* a swing limit is where the output leaves the gain stage's mid-range line,
* taken against vs, by 0.1 c; end outputs come from that line, so a clipped
* end output cannot pass as a margin
* every point is its own operating-point search, so only the points the figures
* need are solved: the middle and two steps either side for the line, both ends,
* then a walk from each end on the sweep grid to where the departure passes 0.1 c
while rangeindex < 2
  alter @erange[gain] = $&rangeindex
  if rangeindex = 0
    let step = 2
    let first = -30
    let last = 100
    let middle = 34
    let tcold = 0
    let thot = 70
  else
    let step = 1
    let first = 5
    let last = 65
    let middle = 35
    let tcold = 25
    let thot = 45
  end
  let const.fixed[0] = middle
  let const.fixed[1] = middle - 2*step
  let const.fixed[2] = middle + 2*step
  let const.fixed[3] = tcold
  let const.fixed[4] = thot
  let count = 0
  let index = 0
  while index < 5
    let probe = const.fixed[index]
    dc temp $&probe $&probe 1
    let const.temps[count] = probe
    let const.outputs[count] = v(vout)
    let const.senses[count] = v(xdut.xchannel.vs)
    let tail = v(xdut.xchannel.xamp.tail)
    if tail < tail_min
      let tail_min = tail
    end
    let drive = v(vdd) - v(xdut.xchannel.g)
    if drive < drive_min
      let drive_min = drive
    end
    let count = count + 1
    let index = index + 1
  end

  * mid-range gain and sensitivity
  let vo_middle = const.outputs[0]
  let vs_middle = const.senses[0]
  let gain = (const.outputs[2] - const.outputs[1])/(const.senses[2] - const.senses[1])
  let tc = (const.senses[2] - const.senses[1])/(4*step)

  * walk each side from its end on the sweep grid: outward four steps at a time while the
  * departure stays within 0.1 c, then one step at a time from the last point inside;
  * inward one step at a time toward the middle when the end itself departs
  let side = 0
  while side < 2
    if side = 0
      let probe = tcold
      let direction = -1
      let index = 3
    else
      let probe = thot
      let direction = 1
      let index = 4
    end
    let departure = abs(const.outputs[index] - vo_middle - gain*(const.senses[index] - vs_middle))/abs(gain*tc)
    let inside = probe
    let outward = 1
    let stride = 4*step
    if departure > 0.1
      let direction = -direction
      let inside = middle
      let outward = 0
      let stride = step
    end
    let base = probe
    let walking = 1
    while walking > 0
      let probe = base + direction*stride
      let beyond = (probe lt (first - step/2)) or (probe gt (last + step/2))
      let reached = abs(probe - middle) lt (step/2)
      if beyond
        if stride > step
          let stride = step
        else
          let walking = 0
        end
      end
      if reached
        let walking = 0
      end
      if walking > 0
        if beyond = 0
          dc temp $&probe $&probe 1
          let const.temps[count] = probe
          let const.outputs[count] = v(vout)
          let const.senses[count] = v(xdut.xchannel.vs)
          let departure = abs(const.outputs[count] - vo_middle - gain*(const.senses[count] - vs_middle))/abs(gain*tc)
          let count = count + 1
          if outward > 0
            if departure > 0.1
              if stride > step
                let stride = step
              else
                let walking = 0
              end
            else
              let inside = probe
              let base = probe
            end
          else
            if departure > 0.1
              let base = probe
            else
              let inside = probe
              let walking = 0
            end
          end
        end
      end
    end
    if side = 0
      let low = inside
    else
      let high = inside
    end
    let side = side + 1
  end

  * swing limits over the solved points inside the linear run
  let solved = const.temps[0,count - 1]
  let within = (solved ge (low - step/2)) and (solved le (high + step/2))
  let vo = const.outputs[0,count - 1]
  let vtop = vecmax(vo*within - 10*(1 - within))
  let vbottom = vecmin(vo*within + 10*(1 - within))

  * end outputs extrapolated from the linear gain stage
  let vend_cold = vo_middle + gain*(const.senses[3] - vs_middle)
  let vend_hot = vo_middle + gain*(const.senses[4] - vs_middle)
  let span = abs(const.outputs[3] - const.outputs[4])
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
    echo "r0_points = $&count"
  else
    echo "r1_v = $&span"
    echo "r1_swing_top_v = $&vtop"
    echo "r1_swing_bottom_v = $&vbottom"
    echo "r1_end_cold_v = $&vend_cold"
    echo "r1_end_hot_v = $&vend_hot"
    echo "r1_points = $&count"
  end
  let rangeindex = rangeindex + 1
end
* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
echo "cell_drive_v = $&drive_min"
echo "tail_min_v = $&tail_min"
echo "trim_code = $&trimmed"
echo "swing_margin_v = $&margin"
.endc
.end
