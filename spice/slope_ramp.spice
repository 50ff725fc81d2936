.subckt slope_ramp vdd vss vbn rst ramp

* mirror input, one vbn unit (0.5 uA)
Xsink bias_low vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, about 0.3 V across 600 kOhm
* the drop sets the master's source-drain voltage, and the ramp source copies it
Xdrop1 bias_high drop_1 vss sky130_fd_pr__res_high_po w=0.35 l=216
Xdrop2 drop_1 drop_2 vss sky130_fd_pr__res_high_po w=0.35 l=216
Xdrop3 drop_2 bias_low vss sky130_fd_pr__res_high_po w=0.35 l=216

* mirror master, five 2/6 units, bin plowvt 23 (w 1-3, l 4-8)
* lvt, so the vbn unit keeps about 0.6 V of drain at ss_cold
Xmaster1 master_drain bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmaster2 master_drain bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmaster3 master_drain bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmaster4 master_drain bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmaster5 master_drain bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master cascode, five 2/6 units
Xmcascode1 bias_high bias_low master_drain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcascode2 bias_high bias_low master_drain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcascode3 bias_high bias_low master_drain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcascode4 bias_high bias_low master_drain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcascode5 bias_high bias_low master_drain vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp source, ten 2/6 units in series, 1/50 of the master (10 nA)
* the series stack keeps the master's current density, so the ratio holds over corners
Xsource1 stack_1 bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource2 stack_2 bias_high stack_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource3 stack_3 bias_high stack_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource4 stack_4 bias_high stack_3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource5 stack_5 bias_high stack_4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource6 stack_6 bias_high stack_5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource7 stack_7 bias_high stack_6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource8 stack_8 bias_high stack_7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource9 stack_9 bias_high stack_8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsource10 source_out bias_high stack_9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp cascode, two 2/6 units in series
* at a fifth of the master cascode's density, so the source keeps about 90 mV more across it than the master
Xcascode1 cascode_middle bias_low source_out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcascode2 ramp bias_low cascode_middle vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp capacitor, six units (6.6 pF)
* with the 1.44 pF load this gives 1.25 V/ms at tt, 37 C
Xcap1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
Xcap2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
Xcap3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
Xcap4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
Xcap5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35
Xcap6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=23.35 l=23.35

* reset driver, 0.5 um lengths for low leakage
Xinvn1 reset_inverted rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinvp1 reset_inverted rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinvn2 reset_gate reset_inverted vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinvp2 reset_gate reset_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reset switch, 0.42/1, which leaks about 2 pA at ff_hot and settles from 0.9 V in about 1 us
* the source keeps running into the closed switch, which holds the start level about 0.1 mV above vss
Xswitch ramp reset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwire_vbn vbn vss 6.78f
cwire_bias_low bias_low vss 6.78f
cwire_bias_high bias_high vss 6.78f
cwire_drop_1 drop_1 vss 1.69f
cwire_drop_2 drop_2 vss 1.69f
cwire_master_drain master_drain vss 3.39f
cwire_source_out source_out vss 3.39f
cwire_cascode_middle cascode_middle vss 1.69f
cwire_ramp ramp vss 6.78f
cwire_rst rst vss 3.39f
cwire_reset_inverted reset_inverted vss 1.69f
cwire_reset_gate reset_gate vss 1.69f

.ends slope_ramp
