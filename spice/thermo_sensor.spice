* the channel with its sleep switches and the converter; the control logic joins at the control nets
.subckt thermo_sensor vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout wake sel_in sel_lo sel_hi
+ sample rst az cmp
xchannel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout wake vlo vhi vbn x x vout iref_core
+ iref_core thermo_channel_open
xconverter vdd vss vbn vout vlo vhi sel_in sel_lo sel_hi sample rst az cmp thermo_converter

* estimated wire loads
cwire_sel_in sel_in vss 7.8f
cwire_sel_lo sel_lo vss 7.8f
cwire_sel_hi sel_hi vss 7.8f
cwire_sample sample vss 7.8f
cwire_rst rst vss 7.8f
cwire_az az vss 7.8f
cwire_cmp cmp vss 7.8f
.ends thermo_sensor
