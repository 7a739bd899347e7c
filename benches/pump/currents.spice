* pump currents across the control window
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=0 kick=0 running=1 waking=0 sleep_at=1n wake_at=2n t0=0
.include @DRIVERS@
Venable enable_src 0 {vdd}
Vpreset preset_src 0 0
Vup_src up_src 0 0
Vdown_src down_src 0 0
Xup1 up_src 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
Xup2 up 0 0 vdd vdd up_b sky130_fd_sc_hd__inv_2
Xdown1 down_src 0 0 vdd vdd down sky130_fd_sc_hd__inv_2
Xdown2 down 0 0 vdd vdd down_b sky130_fd_sc_hd__inv_2
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid vctrl c1top charge_pump
Xfilter vctrl 0 c1top loop_filter
Vforce vctrl 0 0.85

.control
set num_threads=1
alter vdown_src dc=@VDD@
dc vforce 0.45 1.25 0.4
let up_ua = i(vforce) * 1e6
let up_low = up_ua[0]
let up_mid = up_ua[1]
let up_high = up_ua[2]
print up_low up_mid up_high
alter vup_src dc=@VDD@
alter vdown_src dc=0
dc vforce 0.45 1.25 0.4
let down_ua = -i(vforce) * 1e6
let down_low = down_ua[0]
let down_mid = down_ua[1]
let down_high = down_ua[2]
print down_low down_mid down_high
.endc
.end
