yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/slope_control
file mkdir $out

read_slang rtl/slope_control.sv
synth -top slope_control -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *_0 -dont_use *_2 -dont_use *_4 -dont_use *_6 -dont_use *_8 \
    -dont_use *_12 -dont_use *_16 -dont_use *lpflow* -dont_use *probe* -dont_use *clk*
# inner net names only alias the cells' own nets, and each alias would need a buffer
yosys rename -hide w:* i:* %d o:* %d
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# a spice subcircuit cannot join two ports without a device
insbuf -buf sky130_fd_sc_hd__buf_1 A X

read_liberty -lib $liberty
check -assert
stat -liberty $liberty

write_verilog -noattr $out/slope_control.v
write_json $out/slope_control.json
