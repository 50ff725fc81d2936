power: supply and reference power at typical, from a short transient
.param code=16 rng=1
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1
save vsupply#branch vreference#branch iref vdd xdut.xchannel.g
tran 0.1u 20u
let window = time ge 10u
let supply_uw = -1e6*mean(v(vdd)*vsupply#branch*window)/mean(window)
let reference_uw = -1e6*1.2*mean(vreference#branch*window)/mean(window)
let iref_uw = 1e6*2e-6*mean(v(iref)*window)/mean(window)
let total_uw = supply_uw + reference_uw + iref_uw
* cell current as the mirror gate drive
let cell_drive_v = mean((v(vdd) - v(xdut.xchannel.g))*window)/mean(window)
echo "cell_drive_v = $&cell_drive_v"
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "iref_uw = $&iref_uw"
echo "total_uw = $&total_uw"
.endc
.end
