.subckt thermo_converter vdd vss vbn vin vlo vhi sel_in sel_lo sel_hi sample rst az cmp
xsampler vdd vss vin vlo vhi sel_in sel_lo sel_hi sample ramp top slope_sampler
xramp vdd vss vbn rst ramp slope_ramp
xcomparator vdd vss vbn az top cmp slope_comparator

* estimated wire loads
cwire_ramp ramp vss 3.39f
cwire_top top vss 1.69f
.ends thermo_converter
