* an inverter into a flop into an inverter, with two wire loads
.subckt pair vdd vss clk start done wake
Xcell1 start vss vss vdd vdd n1 inv
Xcell2 clk n1 vss vss vdd vdd done flop
Xcell3 done vss vss vdd vdd wake inv
cwire_clk clk vss 10f
cwire_n1 n1 vss 2f
.ends pair

.subckt inv A VGND VNB VPB VPWR Y
.ends inv

.subckt flop CLK D VGND VNB VPB VPWR Q
.ends flop
