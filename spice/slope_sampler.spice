.subckt slope_sampler vdd vss vin vlo vhi sel_in sel_lo sel_hi sample ramp top

* input resistor, about 1 kOhm, the channel's present sampling load
Xinput vin input vss sky130_fd_pr__res_high_po w=1.41 l=3.4

* sampling capacitor, 2 pF
* every mim has its top plate on top, so the bottom plates' substrate capacitance sits on plate and ramp
Xsample1 top plate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xsample2 top plate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ramp coupling capacitor, 4 pF
Xramp1 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xramp2 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xramp3 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Xramp4 top ramp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input switch, lvt transmission gate
* lvt so that both halves conduct near 0.8 V at 1.62 V, where standard devices leave a gap
* small, because the 1 kOhm and Cs settle in about 0.1 us of the 32 us window
Xinn input in_gate_n plate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinp input in_gate_p plate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low reference switch, nmos alone at 0.2 V, small beside the tap's 17 kOhm
Xlon vlo lo_gate plate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high reference switch, sized as the input switch
* the nmos half is weak at 1.12 V and 1.62 V and only serves a lower tap
Xhin vhi hi_gate_n plate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhip vhi hi_gate_p plate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom plate to vss, closed while sample is low
* standard device at 0.5 um for low leakage while a tap is sampled through its source resistance
Xground plate ground_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers, minimum nmos
* the pmos are 0.5 um long, because a 0.15 um one leaks about 0.4 nA at 37 C

* input switch drivers
Xindn in_gate_p sel_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xindp in_gate_p sel_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinbn in_gate_n in_gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinbp in_gate_n in_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* low reference drivers
Xlodn lo_bar sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlodp lo_bar sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xlobn lo_gate lo_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xlobp lo_gate lo_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* high reference drivers
Xhidn hi_gate_p sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhidp hi_gate_p sel_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xhibn hi_gate_n hi_gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xhibp hi_gate_n hi_gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ground switch driver
Xgrdn ground_gate sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xgrdp ground_gate sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
* the mim bottom plates add about 12 aF/um2 of met3 to substrate, about 10 fF a unit
cwire_input input vss 3.39f
cwire_plate plate vss 20.3f
cwire_ramp ramp vss 40.6f
cwire_top top vss 3.39f
cwire_in_gate_n in_gate_n vss 1.69f
cwire_in_gate_p in_gate_p vss 1.69f
cwire_lo_bar lo_bar vss 1.69f
cwire_lo_gate lo_gate vss 1.69f
cwire_hi_gate_n hi_gate_n vss 1.69f
cwire_hi_gate_p hi_gate_p vss 1.69f
cwire_ground_gate ground_gate vss 1.69f

.ends slope_sampler
