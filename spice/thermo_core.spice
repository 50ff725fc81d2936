.subckt thermo_core vdd vss iref vs vbn x xf
Xbias vdd vss iref vcn vcp vbn x vs cascode_bias
Xcell vdd vss vs vcn vcp vbn x xf thermo_cell
.ends
