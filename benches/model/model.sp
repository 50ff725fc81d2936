model: the verilog-a channel against temperature, one range and code a run
* code, rng and the fitted model card come from the model bench, ahead of this deck
.include benches/drive.inc
.csparam range_high={rng}

nchannel vdd 0 vref trim0 trim1 trim2 trim3 trim4 range vout thermo_channel_fit
.include benches/sample_load.inc

.control
pre_osdi thermo_channel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
if range_high
  dc temp 25 45 5
else
  dc temp 0 70 10
end
wrdata model.txt v(vsample)
.endc
.end
