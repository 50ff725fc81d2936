* slope control: the rtl in icarus through d_cosim, between bridges at the corner's supply
* the clock stays in the event domain, so the analog solver never steps with its edges
vclock_control clock_control 0 0
aclock clock_control clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[4e6 4e6]

acontrol_in [rst_n enable start cmp] [rst_n_d enable_d start_d cmp_d] control_in
.model control_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* every output lands 480 ns after its clock edge, which the count cancels; when the analog step has
* passed an output change by more than that, d_cosim cuts the step back to the change, and a solver
* that then steps short of it makes the shim report a time reversal, an error that voids the run;
* the logic spaces its output changes two clocks apart, because a change that comes inside the delay
* of the one before is lost
acontrol [clk rst_n_d enable_d start_d cmp_d] [wake_d az_d sample_d sel_lo_d sel_in_d sel_hi_d rst_d done_d
+ code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/slope_control/slope_control.vvp"] delay=480n

acontrol_out [wake_d az_d sample_d sel_lo_d sel_in_d sel_hi_d rst_d done_d code10_d code9_d code8_d code7_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d] [wake_logic az sample sel_lo sel_in sel_hi rst done
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
