* channel under test and the sampling load of the next converter
.include spice/thermo_core.spice
.include spice/thermo_channel.spice

xdut vdd 0 vref iref trim0 trim1 trim2 trim3 trim4 range vout thermo_channel

.include benches/sample_load.inc
