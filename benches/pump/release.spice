* charge into the loop filter when the pfd and pump are released
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=0 kick=0 release=15.5n asleep=1 starting=0 running=1 waking=0 sleep_at=1n wake_at=2n t0=0
.include @DRIVERS@
Venable enable_src 0 pwl(0 {vdd*(1-asleep)} {release} {vdd*(1-asleep)} {release+100p} {vdd})
Vpreset preset_src 0 pwl(0 {vdd*starting} {release} {vdd*starting} {release+100p} 0)
Xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid pump_out pump_c1 charge_pump
Vmeter pump_out vctrl 0
Vmeter_c1 pump_c1 c1top 0
Xfilter vctrl 0 c1top loop_filter
@IC@

.control
set num_threads=1
option klu method=gear
@RUNS@
.endc
.end
