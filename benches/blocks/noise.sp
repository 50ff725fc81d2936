noise: range 1 output noise on the sampling capacitor at 37 c, from .noise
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
noise v(vsample) vreference dec 20 1 100meg
setplot noise2
let rms_mv = 1000*onoise_total
let rms_c = 1e-3*rms_mv/abs(@vtransfer_s1[dc])

* a missing output node integrates to zero without an error
if rms_mv <= 0
  echo "no output noise at vsample"
  quit 1
end
echo "r1_rms_mv = $&rms_mv"
echo "r1_rms_c = $&rms_c"
.endc
.end
