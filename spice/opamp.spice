.subckt opamp vdd vss inp inn out vbn

* tail, four vbn units (2 uA)
* vbn unit, low vdsat so the tail stays saturated with inp at 0.75 V
Xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, twelve units a side (360 um2), bin nlowvt 10 (w 5-7, l 4-8)
Xinp1 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp2 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp3 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp4 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp5 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp6 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp7 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp8 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp9 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp10 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp11 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp12 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn1 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn2 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn3 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn4 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn5 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn6 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn7 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn8 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn9 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn10 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn11 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinn12 diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* miller compensation
* nulling resistor about 40 kOhm, above 1/gm of the second stage to put the zero in the left half plane
Xnull first miller vss sky130_fd_pr__res_high_po w=1 l=122
Xmiller1 miller out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Xmiller2 miller out sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bias loss pull-up
* a missing vbn lets the stack pull sense high, which turns on the pull and drives out to vdd
* long narrow stack, about 70 nA into sense at 0.3 V (tt, 27 C, stack alone), far below what one vbn unit sinks
Xweak1 weak_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak2 weak_2 vss weak_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak3 weak_3 vss weak_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak4 weak_4 vss weak_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak5 weak_5 vss weak_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak6 weak_6 vss weak_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak7 weak_7 vss weak_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak8 sense vss weak_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpull first sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwire_inp inp vss 3.39f
cwire_inn inn vss 3.39f
cwire_tail tail vss 3.39f
cwire_miller miller vss 3.39f
cwire_diode diode vss 6.78f
cwire_first first vss 6.78f
cwire_out out vss 6.78f
cwire_vbn vbn vss 6.78f
cwire_sense sense vss 1.69f

.ends opamp
