.subckt thermo_channel_open vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout wake vlo vhi vbn
+ x xf amp_out iref_core iref_gate

* sensing core
xcore vdd vss iref_core vs vbn x xf g sd iref_gate thermo_core

* sleep switches
xpower vdd vss wake sleep iref iref_core vbn g vref vref_string power_switch

* trim reference
xstring vref_string vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 vlo vhi trim_string
xmux vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 vtap tap_mux

* gain stage
xamp vdd vss vs fb amp_out vbn sleep wake opamp
xladder vdd vss vout vtap fb rsel rselb gain_ladder

* trim and range logic
xdecoder vdd vss trim0 trim1 trim2 trim3 trim4 range wake sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb trim_decoder
xpulls vdd vss trim0 trim1 trim2 trim3 trim4 range sleep pin_pulls

* estimated wire loads
cwire_t0 t0 vss 23f
cwire_t1 t1 vss 23f
cwire_t2 t2 vss 23f
cwire_t3 t3 vss 23f
cwire_t4 t4 vss 23f
cwire_t5 t5 vss 23f
cwire_t6 t6 vss 23f
cwire_t7 t7 vss 23f
cwire_t8 t8 vss 23f
cwire_t9 t9 vss 23f
cwire_t10 t10 vss 23f
cwire_t11 t11 vss 23f
cwire_t12 t12 vss 23f
cwire_t13 t13 vss 23f
cwire_t14 t14 vss 23f
cwire_t15 t15 vss 23f
cwire_t16 t16 vss 23f
cwire_t17 t17 vss 23f
cwire_t18 t18 vss 23f
cwire_t19 t19 vss 23f
cwire_t20 t20 vss 23f
cwire_t21 t21 vss 23f
cwire_t22 t22 vss 23f
cwire_t23 t23 vss 23f
cwire_t24 t24 vss 23f
cwire_t25 t25 vss 23f
cwire_t26 t26 vss 23f
cwire_t27 t27 vss 23f
cwire_t28 t28 vss 23f
cwire_t29 t29 vss 23f
cwire_t30 t30 vss 23f
cwire_t31 t31 vss 23f
cwire_sel0 sel0 vss 27.6f
cwire_sel1 sel1 vss 27.6f
cwire_sel2 sel2 vss 27.6f
cwire_sel3 sel3 vss 27.6f
cwire_sel4 sel4 vss 27.6f
cwire_sel5 sel5 vss 27.6f
cwire_sel6 sel6 vss 27.6f
cwire_sel7 sel7 vss 27.6f
cwire_sel8 sel8 vss 27.6f
cwire_sel9 sel9 vss 27.6f
cwire_sel10 sel10 vss 27.6f
cwire_sel11 sel11 vss 27.6f
cwire_sel12 sel12 vss 27.6f
cwire_sel13 sel13 vss 27.6f
cwire_sel14 sel14 vss 27.6f
cwire_sel15 sel15 vss 27.6f
cwire_sel16 sel16 vss 27.6f
cwire_sel17 sel17 vss 27.6f
cwire_sel18 sel18 vss 27.6f
cwire_sel19 sel19 vss 27.6f
cwire_sel20 sel20 vss 27.6f
cwire_sel21 sel21 vss 27.6f
cwire_sel22 sel22 vss 27.6f
cwire_sel23 sel23 vss 27.6f
cwire_sel24 sel24 vss 27.6f
cwire_sel25 sel25 vss 27.6f
cwire_sel26 sel26 vss 27.6f
cwire_sel27 sel27 vss 27.6f
cwire_sel28 sel28 vss 27.6f
cwire_sel29 sel29 vss 27.6f
cwire_sel30 sel30 vss 27.6f
cwire_sel31 sel31 vss 27.6f
cwire_rsel rsel vss 15.6f
cwire_rselb rselb vss 15.6f
cwire_vs vs vss 4.68f
cwire_vbn vbn vss 7.8f
cwire_fb fb vss 6.24f
cwire_vtap vtap vss 7.8f
cwire_amp_out amp_out vss 6.24f
cwire_vout vout vss 7.8f
cwire_vref vref vss 7.8f
cwire_iref iref vss 7.8f
cwire_trim0 trim0 vss 7.8f
cwire_trim1 trim1 vss 7.8f
cwire_trim2 trim2 vss 7.8f
cwire_trim3 trim3 vss 7.8f
cwire_trim4 trim4 vss 7.8f
cwire_range range vss 7.8f
cwire_wake wake vss 15.6f
cwire_sleep sleep vss 15.6f
cwire_iref_core iref_core vss 7.8f
cwire_vref_string vref_string vss 7.8f
cwire_vlo vlo vss 7.8f
cwire_vhi vhi vss 7.8f

.ends thermo_channel_open

* closes the follower loop (x to xf), the op-amp loop (amp_out to vout) and the iref loop (iref_core to
* iref_gate), which the loop bench breaks at the open channel's pins; awake, as the channel's own rows see it
.subckt thermo_channel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout
xchannel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout vdd vlo vhi vbn x x vout iref_core
+ iref_core thermo_channel_open
.ends thermo_channel
