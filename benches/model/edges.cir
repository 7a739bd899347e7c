.param offset=0 vstart=0.85

* reference and feedback through two kit inverters each
vsupply vdd 0 {vdd}
vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb_src fb_src 0 pulse(0 {vdd} {5n + offset} 100p 100p 9.9n 20n)
xref1 ref_src 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xfb1 fb_src 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
venable_src enable_src 0 {vdd}
xen1 enable_src 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_2
xen2 enable_n 0 0 vdd vdd enable sky130_fd_sc_hd__inv_2

* bias and the ring give pump_bias and vmid, and the ring's pair loads vctrl; run stays high, because run low
* gates the bias as in standby, and the ring idles in band 0
xbias vdd 0 vdd floor_bias bias_ok bias_startup
xvco vdd 0 vctrl floor_bias 0 0 0 0 vdd clk pump_bias vmid vco
cwire_floor floor_bias 0 20f
cwire_pump pump_bias 0 20f

* pfd and pump into the loop filter, the pump's output read through a zero-volt source
xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
xpump vdd 0 pump_bias up up_b down down_b enable 0 vmid pump_out c1top charge_pump
vmeter pump_out vctrl 0
xfilter vctrl 0 c1top loop_filter
.ic v(vctrl)={vstart} v(c1top)={vstart}
