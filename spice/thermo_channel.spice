.subckt thermo_channel_open vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout x xf amp_out

* sensing core
xcore vdd vss iref vs vbn x xf g sd thermo_core

* trim reference
xstring vref vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 trim_string
xmux vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 vtap tap_mux

* gain stage
xamp vdd vss vs fb amp_out vbn opamp
xladder vdd vss vout vtap fb rsel rselb gain_ladder

* trim and range logic
xdecoder vdd vss trim0 trim1 trim2 trim3 trim4 range sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ sel25 sel26 sel27 sel28 sel29 sel30 sel31 rsel rselb trim_decoder
xpulls vdd vss trim0 trim1 trim2 trim3 trim4 range pin_pulls

.ends thermo_channel_open

* closes the follower loop (x to xf) and the op-amp loop (amp_out to vout), which the loop bench breaks at the open channel's pins
.subckt thermo_channel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout
xchannel vdd vss vref iref trim0 trim1 trim2 trim3 trim4 range vout x x vout thermo_channel_open
.ends thermo_channel
