.subckt thermo_core vdd vss iref vs vbn x xf g sd iref_gate
Xbias vdd vss iref vcn vcp vbn x vs sd iref_gate cascode_bias
Xcell vdd vss vs vcn vcp vbn x xf g thermo_cell
.ends
