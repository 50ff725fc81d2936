.subckt power_switch vdd vss wake sleep iref_pin iref vbn g vref vref_string

* sleep from wake
* half-micron lengths, since a 0.15 um pfet leaks about 0.4 nA at 37 c
Xsleep_p sleep wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xsleep_n sleep wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* iref pin
* a pmos, because the pin sits near 1.3 v where an nmos pass would be off
* short and wide, so 2 uA drops a few mV and the iref loop keeps its margin (phase_margin_bias)
Xiref_pass iref_pin sleep iref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the pin at vdd in sleep, so a mirror output feeding it falls to leakage
* a weak stack of about 3 MOhm, because a mirror whose own supply sits a few mV off vdd would
* otherwise drive about 15 nA per mV through a strong hold
Xiref_hold1 iref_pin wake iref_hold1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xiref_hold2 iref_hold1 wake iref_hold2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xiref_hold3 iref_hold2 wake iref_hold3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xiref_hold4 iref_hold3 wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias clamps
* the inner iref net is clamped with vbn, since a floating one would turn the helper on against the vbn clamp
Xiref_clamp iref sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvbn_clamp vbn sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xg_clamp g wake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string switch
* eight lvt units, about 0.2 kOhm against the string's 120 kOhm; the tap error that it adds is a
* fixed share of vref, which the trim takes up
* the well sits on vref, since a well on vdd made the on-resistance, and so every tap, follow the
* supply (0.094 c of supply shift at ss_cold)
Xstring1 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring2 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring3 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring4 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring5 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring6 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring7 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xstring8 vref_string sleep vref vref sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends power_switch
