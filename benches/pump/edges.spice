* pfd and pump into the loop filter, fb edge @OFFSET@ after ref
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=@OFFSET@
.include @DRIVERS@
Venable enable_src 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Vpreset preset_src 0 0
Xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid pump_out c1top charge_pump
Vmeter pump_out vctrl 0
Xfilter vctrl 0 c1top loop_filter
.ic v(vctrl)=@VSTART@ v(c1top)=@VSTART@

.control
set num_threads=1
option klu
tran 2p 85n 0 5p
meas tran charge integ i(vmeter) from=63.1n to=83.1n
meas tran up_rise when v(up)=@HALF@ rise=4
meas tran up_fall when v(up)=@HALF@ fall=4
meas tran down_rise when v(down)=@HALF@ rise=4
meas tran down_fall when v(down)=@HALF@ fall=4
meas tran ref_fall when v(ref)=@HALF@ fall=4
meas tran window_sample find v(in_window) at=75.5n
meas tran ref_first when v(ref)=@HALF@ rise=1
meas tran fb_first when v(fb)=@HALF@ rise=1
@FIRST@
let charge_fc = charge * 1e15
let reset_ps = (min(up_fall, down_fall) - max(up_rise, down_rise)) * 1e12
let window_level = window_sample / @VDD@
print charge_fc reset_ps window_level ref_first fb_first
@PRINTFIRST@
.endc
.end
