* clock and control drivers: kit inverters, two in a row, from straight-edged sources
Vref_src ref_src 0 pulse(0 {vdd} {5n+t0} 100p 100p 9.9n 20n)
* fb follows ref by offset, and its third edge by kick more
Vfb_src fb_src 0 pwl(0 0
+ {5n+t0+offset} 0 {5n+t0+offset+100p} {vdd} {5n+t0+offset+10n} {vdd} {5n+t0+offset+10.1n} 0
+ {25n+t0+offset} 0 {25n+t0+offset+100p} {vdd} {25n+t0+offset+10n} {vdd} {25n+t0+offset+10.1n} 0
+ {45n+t0+offset+kick} 0 {45n+t0+offset+kick+100p} {vdd} {45n+t0+offset+kick+10n} {vdd} {45n+t0+offset+kick+10.1n} 0
+ {65n+t0+offset} 0 {65n+t0+offset+100p} {vdd} {65n+t0+offset+10n} {vdd} {65n+t0+offset+10.1n} 0
+ {85n+t0+offset} 0 {85n+t0+offset+100p} {vdd} {85n+t0+offset+10n} {vdd} {85n+t0+offset+10.1n} 0
+ {105n+t0+offset} 0 {105n+t0+offset+100p} {vdd} {105n+t0+offset+10n} {vdd} {105n+t0+offset+10.1n} 0)
Xref1 ref_src 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb1 fb_src 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
Xen1 enable_src 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_2
Xen2 enable_n 0 0 vdd vdd enable sky130_fd_sc_hd__inv_2
Xpre1 preset_src 0 0 vdd vdd preset_n sky130_fd_sc_hd__inv_2
Xpre2 preset_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

Vdd vdd 0 {vdd}

* bias and ring give pump_bias and vmid, and the ring's pair loads vctrl. run low gates the ring's bias as in
* standby, so a deck that needs the pump's running current keeps run high and lets the ring idle in band 0.
* A wake (waking=1) puts the running ring to standby at sleep_at and raises run again at wake_at, so the
* bias restarts from the gated state that a standby entry leaves; t0 delays the reference and fb edges so
* the release comes as long after run as pll_control leaves it
* (running, waking, sleep_at, wake_at and t0 are set by each deck's own .param line)
Vrun run 0 pwl(0 {vdd*running} {sleep_at} {vdd*running} {sleep_at+100p} {vdd*running*(1-waking)}
+ {wake_at} {vdd*running*(1-waking)} {wake_at+100p} {vdd*running})
Xbias vdd 0 vdd floor_bias bias_ok bias_startup
Xvco vdd 0 vctrl floor_bias 0 0 0 0 run clk pump_bias vmid vco
Cwire_floor floor_bias 0 20f
Cwire_pump pump_bias 0 20f
