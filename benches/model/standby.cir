.param vstart=0.85

* every analog block held as in standby: run low, pump tri-stated, pfd and divider in reset, bias on;
* each block has its own supply, so the standby current is read block by block
vsupply_startup vdd_startup 0 {vdd}
vsupply_vco vdd_vco 0 {vdd}
vsupply_pump vdd_pump 0 {vdd}
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_divider vdd_divider 0 {vdd}
vsupply_buffer vdd_buffer 0 {vdd}

* static levels of the logic's outputs, not counted
vlogic vdd 0 {vdd}

xbias vdd_startup 0 vdd floor_bias bias_ok bias_startup
xvco vdd_vco 0 vctrl floor_bias 0 0 0 0 0 clk pump_bias vmid vco
xdivider vdd_divider 0 clk vdd vdd vdd 0 0 fb divider
xbuffer vdd_buffer 0 clk clk_out clock_buffer
cclock_load clk_out 0 0.5p
xpfd vdd_pfd 0 0 fb 0 up up_b down down_b in_window pfd
xpump vdd_pump 0 pump_bias up up_b down down_b 0 0 vmid vctrl c1top charge_pump
cwire_floor floor_bias 0 20f
cwire_pump pump_bias 0 20f

* both filter nodes held at one level, so the sources read the net leakage into them
vforce vctrl 0 {vstart}
vforce_c1 c1top 0 {vstart}
