noise: output noise of both ranges on the sampling capacitor at 37 c, from .noise
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* the sign-off run wants the first analysis at the corner's temperature
op
option temp=37

* integrated from 1 hz to 100 mhz; the devices are silent in a transient, so this is an estimate
alter @vreference[acmag] = 1
setplot const
let rms_mv = vector(2)*0
let rms_c = vector(2)*0
let rangeindex = 0
while rangeindex < 2
  alter @erange[gain] = $&rangeindex
  noise v(vsample) vreference dec 20 1 100meg
  let const.rms_mv[rangeindex] = 1000*onoise_total
  let rangeindex = rangeindex + 1
end
let slopes = vector(2)*0
let slopes[0] = abs(@vtransfer_s0[dc])
let slopes[1] = abs(@vtransfer_s1[dc])
let rms_c = 1e-3*rms_mv/slopes
let r0_mv = rms_mv[0]
let r1_mv = rms_mv[1]
let r0_c = rms_c[0]
let r1_c = rms_c[1]
echo "r0_rms_mv = $&r0_mv"
echo "r0_rms_c = $&r0_c"
echo "r1_rms_mv = $&r1_mv"
echo "r1_rms_c = $&r1_c"

* a missing output node integrates to zero without an error
if vecmin(rms_mv) <= 0
  echo "no output noise at vsample"
  quit 1
end
.endc
.end
