* clock and control drivers: kit inverters, two in a row, from straight-edged sources
Vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vfb_src fb_src 0 pulse(0 {vdd} {5n + offset} 100p 100p 9.9n 20n)
Xref1 ref_src 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb1 fb_src 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
Xen1 enable_src 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_2
Xen2 enable_n 0 0 vdd vdd enable sky130_fd_sc_hd__inv_2
Xpre1 preset_src 0 0 vdd vdd preset_n sky130_fd_sc_hd__inv_2
Xpre2 preset_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

* pump_bias from a pmos mirror leg at the unit current that the ring bias gives at typical
.param iunit=48u vmid=0.85
Vdd vdd 0 {vdd}
Iunit unit_bias 0 {iunit}
XPdiode unit_bias unit_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPleg pump_bias unit_bias vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* vmid from a high-impedance divider tap
Vmid_src vmid_src 0 {vmid}
Rmid vmid_src vmid 100k
