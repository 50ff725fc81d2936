current_design trim_decoder

# virtual clock of the register that drives trim and range
create_clock -name trim_clock -period 20.0

# The driving register gives no clock-to-q credit (-min 0) and the receiver asks for 0.2 ns of hold
# (-min -0.2), so every path must carry at least 0.2 ns and a bare feed-through fails the hold check.
set_input_delay  -clock trim_clock -max 4.0 [all_inputs]
set_input_delay  -clock trim_clock -min 0.0 [all_inputs]
set_output_delay -clock trim_clock -max 4.0 [all_outputs]
set_output_delay -clock trim_clock -min -0.2 [all_outputs]

set_input_transition -max 0.3 [all_inputs]
set_input_transition -min 0.1 [all_inputs]

# four tap switch gates of 10/0.15 um on each output
set_load 0.060 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
