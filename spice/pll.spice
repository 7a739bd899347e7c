* alauda-tile analog core
.subckt pll_analog vdd vss ref_clk clk_out fb in_window bias_ok band3 band2 band1 band0 n3 n2 n1 n0
+ run bias_enable pfd_enable pump_enable preset divider_reset_b

* bias and oscillator
xbias vdd vss bias_enable floor_bias bias_ok bias_startup
xvco vdd vss vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid vco

* phase path
xpfd vdd vss ref_clk fb pfd_enable up up_b down down_b in_window pfd
xpump vdd vss pump_bias up up_b down down_b pump_enable preset vmid vctrl c1top charge_pump
xfilter vctrl vss c1top loop_filter

* feedback and output
xdivider vdd vss clk n3 n2 n1 n0 divider_reset_b fb divider
xbuffer vdd vss clk clk_out clock_buffer
.ends pll_analog
