yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/trim_decoder
file mkdir $out

read_slang --keep-hierarchy rtl/trim_decoder.sv
synth -top trim_decoder

# single-drive cells only, since every output drives tap or range switch gates
abc -liberty $liberty -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *probe* -dont_use *clk*
opt_clean

# the pin gates were mapped on their own, and the channel takes one flat subckt
setattr -mod -unset keep_hierarchy pin_gate*
flatten -noscopeinfo

# the pin gates' port names only alias nets, and each alias would need a buffer
yosys rename -hide w:* i:* %d o:* %d
opt_clean -purge

# rsel is range itself, and a spice subcircuit cannot join two ports without a device
insbuf -buf sky130_fd_sc_hd__buf_1 A X

read_liberty -lib $liberty
check -assert
stat -liberty $liberty

write_verilog -noattr $out/trim_decoder.v
write_json $out/trim_decoder.json
