.subckt opamp vdd vss inp inn out vbn sleep wake

* input filter, about 0.6 MOhm and 11 pF (near 25 kHz)
* the cell's supply ripple peaks near the range-0 loop bandwidth; the filter takes it off the signal input
* no dc current flows, so the filter adds no offset; the hold gates sit in inversion at vs
* three long units, not fifteen short ones: every internal node of the chain takes its own gmin shunt
* in the operating-point search, and fifteen of them nearly doubled its iterations
Xfilter1 inp filter_1 vss sky130_fd_pr__res_high_po w=0.35 l=216
Xfilter2 filter_1 filter_2 vss sky130_fd_pr__res_high_po w=0.35 l=216
Xfilter3 filter_2 filtered vss sky130_fd_pr__res_high_po w=0.35 l=216
Xhold1 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold2 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold3 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold4 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold5 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold6 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold7 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold8 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold9 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold10 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold11 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold12 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xhold13 vss filtered vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail, four vbn units (2 uA)
* vbn unit, low vdsat so the tail stays saturated with inp at 0.75 V
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, twelve units a side (360 um2), bin nlowvt 10 (w 5-7, l 4-8)
Xinp1 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp2 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp3 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp4 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp5 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp6 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp7 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp8 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp9 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp10 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp11 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp12 pair_first filtered tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn1 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn2 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn3 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn4 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn5 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn6 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn7 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn8 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn9 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn10 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn11 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn12 pair_diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes, one 4/1.5 unit a side, bin nlowvt 20 (w 3-5, l 1-2)
* small, so little of first's capacitance goes to vss; the pair drains sit near 0.5 V
Xcasf first cascode pair_first vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasd diode cascode pair_diode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, three stacks of two a side (612 um2), bin plowvt 8 (w 5-7, l 8-20.2)
* stacked to a low gm/id so the load adds little to the input-referred offset
Xlda1 diode_a diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlda2 diode diode diode_a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xldb1 diode_b diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xldb2 diode diode diode_b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xldc1 diode_c diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xldc2 diode diode diode_c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfa1 first_a diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfa2 first diode first_a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfb1 first_b diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfb2 first diode first_b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfc1 first_c diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xlfc2 first diode first_c vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=17 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage source, bin plowvt 9 (w 5-7, l 4-8)
* three units at 2 uA each match the load's vsg within 2 mV over corners and 0 to 70 C, which keeps the systematic offset low
Xsrc1 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsrc2 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsrc3 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage sink, twelve vbn units (6 uA)
Xsink1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink3 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink4 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink5 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink6 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink7 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink8 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink9 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink10 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink11 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink12 out vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, about 0.25 uA a branch
* two vbn units in series set the current
Xcbsink1 bias_mirror vbn bias_sink vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbsink2 bias_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbdiode bias_mirror bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcbsource cascode bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a cascode replica on a vbn unit keeps first at least 0.18 V above the pair drains at ss_cold
Xcbreplica cascode cascode bias_foot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcbfoot bias_foot bias_foot vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 3.4 pF on the cascode gates
* out follows the cascode sources above the loop bandwidth, so the stack's noise must be filtered here
Xquiet1 vss cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xquiet2 vss cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xquiet3 vss cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xquiet4 vss cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode compensation, about 4 pF into the source of the first-side cascode
* the current returns to first through the cascode, so out no longer follows vdd through the capacitor above the loop bandwidth
Xmiller1 pair_first out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xmiller2 pair_first out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* about 1 pF from first to vdd
* damps the pole pair of the cascode loop near 3 MHz, where the supply gain peaked at -12.7 dB at ss_cold without it
Xdamp first vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bias loss pull-up
* a missing vbn lets the stack pull sense high, which turns on the pull and drives out to vdd
* long narrow stack, about 70 nA into sense at 0.3 V (tt, 27 C, stack alone), far below what one vbn unit sinks
Xweak1 weak_1 vss weak_cut vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak2 weak_2 vss weak_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak3 weak_3 vss weak_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak4 weak_4 vss weak_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak5 weak_5 vss weak_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak6 weak_6 vss weak_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak7 weak_7 vss weak_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak8 sense vss weak_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull first sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep
* vbn is clamped in sleep, so the stack is cut and sense held low, or the pull would drive out to vdd
Xweak_cut weak_cut sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense_hold sense sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first at vdd turns the second-stage source off, and out at vss leaves the ladder without current
Xfirst_hold first wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xout_hold out sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwire_inp inp vss 3.39f
cwire_filtered filtered vss 3.39f
cwire_filter_1 filter_1 vss 1.69f
cwire_filter_2 filter_2 vss 1.69f
cwire_inn inn vss 3.39f
cwire_tail tail vss 3.39f
cwire_pair_first pair_first vss 3.39f
cwire_pair_diode pair_diode vss 3.39f
cwire_cascode cascode vss 3.39f
cwire_diode diode vss 6.78f
cwire_first first vss 6.78f
cwire_out out vss 6.78f
cwire_vbn vbn vss 6.78f
cwire_sense sense vss 1.69f
cwire_bias_mirror bias_mirror vss 1.69f
cwire_bias_sink bias_sink vss 1.69f
cwire_bias_foot bias_foot vss 1.69f

.ends opamp
