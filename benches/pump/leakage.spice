* standby leakage into the loop filter
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.param offset=0 kick=0 running=0 waking=0 sleep_at=1n wake_at=2n t0=0
.include @DRIVERS@
Venable enable_src 0 0
Vpreset preset_src 0 0
Xpfd vdd 0 ref fb enable up up_b down down_b in_window pfd
Xpump vdd 0 pump_bias up up_b down down_b enable preset vmid vctrl c1top charge_pump
Vforce vctrl 0 0.85
Vforce_c1 c1top 0 0.85

.control
set num_threads=1
dc vforce 0.45 1.25 0.4 vforce_c1 0.45 1.25 0.4
let leakage_na = (i(vforce) + i(vforce_c1)) * 1e9
let window_standby = v(in_window) / @VDD@
let leakage_low = leakage_na[0]
let leakage_mid = leakage_na[4]
let leakage_high = leakage_na[8]
let standby_window = window_standby[4]
print leakage_low leakage_mid leakage_high standby_window
.endc
.end
