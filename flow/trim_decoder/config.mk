export DESIGN_NAME = trim_decoder
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/trim_decoder.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# slang, as in the channel's own synthesis, so both read the RTL alike
export SYNTH_HDL_FRONTEND = slang

# corners
export SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
