.subckt slope_comparator vdd vss vbn az top cmp

* auto-zero driver
* pmos devices in this block are 0.5 um long or more, since a 0.15 um pmos leaks about 0.4 nA at 37 c
Xazinvn az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xazinvp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xazbufn az_gate az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xazbufp az_gate az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* auto-zero switch, minimum size for little injection
* the nmos conducts at ss_cold, where the trip point is lowest, and the pmos at ff_hot, where it is highest
Xazn top az_gate first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xazp top az_b first vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, eight units on four vbn units (2 uA)
* lvt pmos input, so the trip point sits about 0.5 V below vdd and top stays 0.5 V above vss after the bottom plate step
* eight units bring the input near weak inversion, where the sinks' and vbn's noise refer to top smallest
* bin plowvt 25 (w 1-3, l 1.5-2)
Xin1 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin2 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin3 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin4 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin5 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin6 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin7 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin8 first top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink1 first vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink2 first vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink3 first vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink4 first vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage, a quarter replica of the first
* at the trip point its gate sits at the auto-zeroed level and its current density is the first stage's, so it balances there
Xreplica1 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreplica2 second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink5 second vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level stage
* two replica units on two vbn units in series (about 0.25 uA), so third rests near vdd at the balance
Xlevel1 third second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlevel2 third second vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink6 third vbn level_sink vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink7 level_sink vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
Xoutn cmp third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xoutp cmp third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias loss detector
* long narrow stack, about 70 nA into asleep, far below what one vbn unit sinks
Xweak1 weak_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak2 weak_2 vss weak_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak3 weak_3 vss weak_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak4 weak_4 vss weak_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak5 weak_5 vss weak_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak6 weak_6 vss weak_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak7 weak_7 vss weak_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xweak8 asleep vss weak_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsense asleep vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xawaken awake asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xawakep awake asleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sleep holds
* first goes to vdd, which turns the replica off, and second to vss, which puts third at vdd and cmp at vss
Xholdfirst first awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xholdsecond second asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads
cwire_top top vss 6.78f
cwire_first first vss 3.39f
cwire_second second vss 3.39f
cwire_third third vss 1.69f
cwire_cmp cmp vss 1.69f
cwire_az_b az_b vss 1.69f
cwire_az_gate az_gate vss 1.69f
cwire_asleep asleep vss 1.69f
cwire_awake awake vss 1.69f
cwire_vbn vbn vss 3.39f

.ends slope_comparator
