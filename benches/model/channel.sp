model channel: the transistor channel against temperature, one range and code a run
* code and rng come from the model bench, ahead of this deck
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
  dc temp 25 45 2.5
else
  dc temp 0 70 5
end
let drive = v(vdd) - v(xdut.xchannel.g)
wrdata channel.txt v(vsample) drive
.endc
.end
