* The cells of bench flow
.include "flow_pick.spice"
