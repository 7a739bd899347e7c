* a vco subcircuit cut down to its ring nodes, with a wire load elsewhere and a second subcircuit after it
.subckt vco vdd vss vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid
CVM vmid vss 20f m=1
XMPI1 n1 n5 sp1cut vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=1 mult=1 m=1
CR1 n1 vss 25f m=1
CR2 n2 vss 25f m=1
CR3 n3 vss 30f m=1
CR4 n4 vss 25f m=1
CPB pbias vss 20f m=1
CR5 n5 vss 25f m=1
.ends vco

.subckt divider vdd vss clk n3 n2 n1 n0 reset_b fb
cload n1 vss 5f
.ends divider
