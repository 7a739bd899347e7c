* clock and control drivers: kit inverters, two in a row, from straight-edged sources
Vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
* fb follows ref by offset for 29 cycles, past the release of a wake, and its third edge by kick more
Vfb_src fb_src 0 pwl(0 0
+ {5n+offset} 0 {5n+offset+100p} {vdd} {5n+offset+10n} {vdd} {5n+offset+10.1n} 0
+ {25n+offset} 0 {25n+offset+100p} {vdd} {25n+offset+10n} {vdd} {25n+offset+10.1n} 0
+ {45n+offset+kick} 0 {45n+offset+kick+100p} {vdd} {45n+offset+kick+10n} {vdd} {45n+offset+kick+10.1n} 0
+ {65n+offset} 0 {65n+offset+100p} {vdd} {65n+offset+10n} {vdd} {65n+offset+10.1n} 0
+ {85n+offset} 0 {85n+offset+100p} {vdd} {85n+offset+10n} {vdd} {85n+offset+10.1n} 0
+ {105n+offset} 0 {105n+offset+100p} {vdd} {105n+offset+10n} {vdd} {105n+offset+10.1n} 0
+ {125n+offset} 0 {125n+offset+100p} {vdd} {125n+offset+10n} {vdd} {125n+offset+10.1n} 0
+ {145n+offset} 0 {145n+offset+100p} {vdd} {145n+offset+10n} {vdd} {145n+offset+10.1n} 0
+ {165n+offset} 0 {165n+offset+100p} {vdd} {165n+offset+10n} {vdd} {165n+offset+10.1n} 0
+ {185n+offset} 0 {185n+offset+100p} {vdd} {185n+offset+10n} {vdd} {185n+offset+10.1n} 0
+ {205n+offset} 0 {205n+offset+100p} {vdd} {205n+offset+10n} {vdd} {205n+offset+10.1n} 0
+ {225n+offset} 0 {225n+offset+100p} {vdd} {225n+offset+10n} {vdd} {225n+offset+10.1n} 0
+ {245n+offset} 0 {245n+offset+100p} {vdd} {245n+offset+10n} {vdd} {245n+offset+10.1n} 0
+ {265n+offset} 0 {265n+offset+100p} {vdd} {265n+offset+10n} {vdd} {265n+offset+10.1n} 0
+ {285n+offset} 0 {285n+offset+100p} {vdd} {285n+offset+10n} {vdd} {285n+offset+10.1n} 0
+ {305n+offset} 0 {305n+offset+100p} {vdd} {305n+offset+10n} {vdd} {305n+offset+10.1n} 0
+ {325n+offset} 0 {325n+offset+100p} {vdd} {325n+offset+10n} {vdd} {325n+offset+10.1n} 0
+ {345n+offset} 0 {345n+offset+100p} {vdd} {345n+offset+10n} {vdd} {345n+offset+10.1n} 0
+ {365n+offset} 0 {365n+offset+100p} {vdd} {365n+offset+10n} {vdd} {365n+offset+10.1n} 0
+ {385n+offset} 0 {385n+offset+100p} {vdd} {385n+offset+10n} {vdd} {385n+offset+10.1n} 0
+ {405n+offset} 0 {405n+offset+100p} {vdd} {405n+offset+10n} {vdd} {405n+offset+10.1n} 0
+ {425n+offset} 0 {425n+offset+100p} {vdd} {425n+offset+10n} {vdd} {425n+offset+10.1n} 0
+ {445n+offset} 0 {445n+offset+100p} {vdd} {445n+offset+10n} {vdd} {445n+offset+10.1n} 0
+ {465n+offset} 0 {465n+offset+100p} {vdd} {465n+offset+10n} {vdd} {465n+offset+10.1n} 0
+ {485n+offset} 0 {485n+offset+100p} {vdd} {485n+offset+10n} {vdd} {485n+offset+10.1n} 0
+ {505n+offset} 0 {505n+offset+100p} {vdd} {505n+offset+10n} {vdd} {505n+offset+10.1n} 0
+ {525n+offset} 0 {525n+offset+100p} {vdd} {525n+offset+10n} {vdd} {525n+offset+10.1n} 0
+ {545n+offset} 0 {545n+offset+100p} {vdd} {545n+offset+10n} {vdd} {545n+offset+10.1n} 0
+ {565n+offset} 0 {565n+offset+100p} {vdd} {565n+offset+10n} {vdd} {565n+offset+10.1n} 0)
Xref1 ref_src 0 0 vdd vdd ref_n sky130_fd_sc_hd__inv_2
Xref2 ref_n 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb1 fb_src 0 0 vdd vdd fb_n sky130_fd_sc_hd__inv_2
Xfb2 fb_n 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
Xen1 enable_src 0 0 vdd vdd enable_n sky130_fd_sc_hd__inv_2
Xen2 enable_n 0 0 vdd vdd enable sky130_fd_sc_hd__inv_2
Xpre1 preset_src 0 0 vdd vdd preset_n sky130_fd_sc_hd__inv_2
Xpre2 preset_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2

Vdd vdd 0 {vdd}

* bias and ring give pump_bias and vmid, and the ring's pair loads vctrl; each deck drives run, because
* the ring's bias falls to its standby keep-alive while run is low
Xbias vdd 0 vdd floor_bias bias_ok bias_startup
Xvco vdd 0 vctrl floor_bias 0 0 0 0 run clk pump_bias vmid vco
.ic v(xvco.n1)=0
Cwire_floor floor_bias 0 20f
Cwire_pump pump_bias 0 20f
