.subckt thermo_core vdd vss iref vs vbn x xf g sd
Xbias vdd vss iref vcn vcp vbn x vs sd cascode_bias
Xcell vdd vss vs vcn vcp vbn x xf g thermo_cell
.ends
