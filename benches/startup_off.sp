startup_off: the cell held in its zero-current state, then released with the supply up
.param code=16 rng=1 held=1
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

* the off state of the cell: mirror gate and x at the rail, no current in either branch
.ic v(xdut.xcore.x)={held*vdd} v(xdut.xcore.xcell.g)={held*vdd} v(xdut.vs)=0

.control
set num_threads=1
setplot const
let expected = 0
let band = 0
op
let expected = v(vsample)
let band = 0.1*abs(v(transfer_s1))
save vsample xdut.vs
tran 0.2u 300u 0 0.5u uic
let outside = abs(v(vsample) - expected) gt band
let settle_us = 1e6*vecmax(outside*time)
let vs_final = v(xdut.vs)[length(time) - 1]
echo "settle_us = $&settle_us"
echo "vs_final_v = $&vs_final"
.endc
.end
