.subckt pin_pulls vdd vss trim0 trim1 trim2 trim3 trim4 range sleep

* trim4 pull-up
* eight 0.75/16 units in series hold a pin driven low to about 0.2 uA at ff_hot;
* w stays above 0.55 um because the 0.42 to 0.55 um long bin fails its parameter check at ss
Xup1 trim4 vss up1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup2 up1 vss up2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup3 up2 vss up3 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup4 up3 vss up4 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup5 up4 vss up5 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup6 up5 vss up6 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup7 up6 vss up7 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xup8 up7 vss up_supply vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* pull-down reference, the same stack into a diode (about 0.13 uA from vdd at tt)
Xreference1 pulldown_gate vss reference1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference2 reference1 vss reference2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference3 reference2 vss reference3 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference4 reference3 vss reference4 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference5 reference4 vss reference5 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference6 reference5 vss reference6 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference7 reference6 vss reference7 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference8 reference7 vss reference_supply vdd sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xdiode pulldown_gate pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* sleep switches
* both stacks are cut at vdd, and the pull-down gate is held low so that no pin sinks current
Xup_switch up_supply sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xreference_switch reference_supply sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xpulldown_hold pulldown_gate sleep vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* pull-downs, 1:1 mirrors of the reference, saturated when a pin is driven high
Xdown_trim0 trim0 pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xdown_trim1 trim1 pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xdown_trim2 trim2 pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xdown_trim3 trim3 pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
Xdown_range range pulldown_gate vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* estimated wire loads
cwire_pulldown_gate pulldown_gate vss 2.54f

.ends pin_pulls
