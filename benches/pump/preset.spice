* preset of both filter capacitors to vmid
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=0 kick=0 running=1 waking=0 sleep_at=1n wake_at=2n t0=0
.include @DRIVERS@
Venable enable_src 0 0
Vpreset preset_src 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid vctrl c1top charge_pump
Xfilter vctrl 0 c1top loop_filter
.ic v(vctrl)=@VSTART@ v(c1top)=@VSTART@

.control
set num_threads=1
option klu
tran 1n 1u 0 2n
let points_preset = length(time)
print points_preset
meas tran final find v(vctrl) at=1u
meas tran reference find v(vmid) at=1u
let deviation = max(abs(v(vctrl) - final), abs(v(c1top) - final))
meas tran settled when deviation=5m fall=last
meas tran preset_rise when v(preset)=@HALF@ rise=1
let preset_ns = (settled - preset_rise) * 1e9
let preset_error_mv = (final - reference) * 1e3
print preset_ns preset_error_mv
.endc
.end
