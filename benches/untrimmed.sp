untrimmed: range 1 at 37 c before trim, and the fractional code that nulls its error
* every point is a one-point temperature sweep at 37 c
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let outputs = vector(32)*0
let solved = vector(32)*0
let tx = 0
let vx = 0
let slope = 0
let target = 0
let supply = 0
let vs_v = 0
let vtap_v = 0
let input_mv = 0
let cell_drive_v = 0
let lower = 15
let fraction = 0
let guess = 0
let jumps = 0
let side = 0
let value = 0
let bracketed = 0

* adjacent codes either side of the target
* the first pair, 15 and 16, also gives the mid-scale reading, and each later pair comes from
* the line through the last one, with at most four jumps
* codes are set by altering the trim drive gains, because a reset costs about a second a code
while bracketed = 0
  let side = 0
  while side < 2
    let value = lower + 1 - side
    if const.solved[value] = 0
      let bit0 = value - 2*floor(value/2)
      let bit1 = floor(value/2) - 2*floor(value/4)
      let bit2 = floor(value/4) - 2*floor(value/8)
      let bit3 = floor(value/8) - 2*floor(value/16)
      let bit4 = floor(value/16) - 2*floor(value/32)
      alter @etrim0[gain] = $&bit0
      alter @etrim1[gain] = $&bit1
      alter @etrim2[gain] = $&bit2
      alter @etrim3[gain] = $&bit3
      alter @etrim4[gain] = $&bit4
      dc temp 37 37 1
      let const.outputs[value] = v(vout)
      let const.solved[value] = 1

      * operating figures at code 16
      if value = 16
        let const.vs_v = v(xdut.xchannel.vs)
        let const.vtap_v = v(xdut.xchannel.vtap)
        let const.input_mv = 1000*(v(xdut.xchannel.vs) - v(xdut.xchannel.fb))
        let const.cell_drive_v = v(vdd) - v(xdut.xchannel.g)
        let const.supply = v(vdd)
        let const.tx = v(transfer_tx)
        let const.vx = v(transfer_vx)
        let const.slope = v(transfer_s1)
        let const.target = const.vx + const.slope*(37 - const.tx)
      end
    end
    let side = side + 1
  end

  let vlower = const.outputs[lower]
  let vupper = const.outputs[lower + 1]
  if abs(vlower - vupper) < 1e-6
    echo "codes $&lower and the next read the same output, $&vlower V"
    quit 1
  end
  let fraction = (vlower - target)/(vlower - vupper)
  let guess = lower + fraction
  if fraction >= 0
    if fraction <= 1
      let bracketed = 1
    end
  end

  * past an end code the last pair extrapolates
  if bracketed = 0
    let next = floor(guess)
    if next < 0
      let next = 0
    end
    if next > 30
      let next = 30
    end
    if next = lower
      let bracketed = 1
    else
      if jumps = 4
        echo "no pair of adjacent codes brackets the target $&target V after $&jumps jumps"
        quit 1
      end
      let lower = next
      let jumps = jumps + 1
    end
  end
end

* an end code used for the result must read inside the gain stage's linear window
let window_low = 0.25
let window_high = supply - 0.27
let endcode = -1
if lower = 0
  let endcode = 0
end
if lower = 30
  let endcode = 31
end
if endcode >= 0
  let vend = const.outputs[endcode]
  if vend < window_low
    echo "code $&endcode reads $&vend V, below the window of $&window_low to $&window_high V"
    quit 1
  end
  if vend > window_high
    echo "code $&endcode reads $&vend V, above the window of $&window_low to $&window_high V"
    quit 1
  end
end

* reading at mid-scale against the nominal range 1 line
let code_needed = guess
let vmid = (const.outputs[15] + const.outputs[16])/2
let error_c = tx + (vmid - vx)/slope - 37
let v16 = const.outputs[16]
let vlower = const.outputs[lower]
let vupper = const.outputs[lower + 1]
let codes_solved = 32*mean(const.solved)

* cell current as the mirror gate drive, about 1.2 to 1.45 V on and below 0.5 V off
echo "cell_drive_v = $&cell_drive_v"
echo "code_needed = $&code_needed"
echo "error_c = $&error_c"
echo "vout16_v = $&v16"
echo "code_lower = $&lower"
echo "vout_lower_v = $&vlower"
echo "vout_upper_v = $&vupper"
echo "codes_solved = $&codes_solved"
echo "target_v = $&target"
echo "vs_v = $&vs_v"
echo "vtap_v = $&vtap_v"
echo "input_mv = $&input_mv"
.endc
.end
