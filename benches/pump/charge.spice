* net charge per cycle of the pfd and pump into the loop filter
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=0 kick=0 running=1 waking=0 sleep_at=1n wake_at=2n t0=0
.include @DRIVERS@
Venable enable_src 0 {vdd}
Vpreset preset_src 0 0
Xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid pump_out c1top charge_pump
Vmeter pump_out vctrl 0
Xfilter vctrl 0 c1top loop_filter
.ic v(vctrl)=@VSTART@ v(c1top)=@VSTART@

.control
set num_threads=1
option klu method=gear
@RUNS@
.endc
.end
