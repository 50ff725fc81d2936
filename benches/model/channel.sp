model channel: the transistor channel against temperature, one range and code a run
* code and rng come from the model bench, ahead of this deck
* every point is its own operating-point search, so the sweep takes 10 c steps in range 0 and 5 c in range 1
.include benches/drive.inc
.csparam range_high={rng}
.include spice/thermo_channel.spice

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout thermo_channel
.include benches/sample_load.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if range_high
  dc temp 25 45 5
else
  dc temp 0 70 10
end
let drive = v(vdd) - v(xdut.xchannel.g)
wrdata channel.txt v(vsample) drive
.endc
.end
