set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here loop decks.tcl]
source [file join $here loop calibration.tcl]
source [file join $here loop runs.tcl]
set started [clock milliseconds]

set dir [file normalize [required_env SIGNOFF_DIR]]
set header [file normalize [required_env SIGNOFF_HEADER]]
set netlist [file normalize [required_env SIGNOFF_NETLIST]]
set vdd [required_env SIGNOFF_VDD]
foreach path [list $header $netlist] {
    if {![file readable $path]} {error "cannot read $path"}
}

set fref 50e6
set modulus 14
set target [expr {$fref * $modulus}]

# block figures at this corner for the stand-ins and the model
set calibration [loop_calibration::run $dir $header $netlist $vdd $target]
print_figure vmid_v [dict get $calibration vmid]
print_figure band [dict get $calibration band] %d
print_figure band_error_pct [dict get $calibration band_error_pct]
print_figure restart_latency_ps [expr {[dict get $calibration latency] * 1e12}]
print_figure lock_vctrl_v [dict get $calibration lock_vctrl] %.5f
print_figure ring_scale [dict get $calibration scale] %.5f
print_figure ring_start_v [dict get $calibration ring_start] %.5f
print_figure ring_settled_mhz [expr {[dict get $calibration ring_settled] / 1e6}] %.3f
print_figure ring_drift_pct [dict get $calibration ring_drift_pct]
print_figure ring_settle_ns [expr {$loop_calibration::ring_steady * 1e9}] %.0f
print_figure ring_kvco_mhz_per_v [expr {[dict get $calibration ring_kvco] / 1e6}]
print_figure ring_pole_ns [expr {[dict get $calibration ring_pole] * 1e9}]
print_figure ring_wall_s [dict get $calibration ring_wall_s] %.1f
print_figure ring_cpu_s [dict get $calibration ring_cpu_s] %.1f
print_figure blocks_steps_per_cycle [dict get $calibration steps_per_cycle]
print_figure blocks_wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f

# settling run (stand-in ring and divider, from pll_control's preset) beside the transistor run (whole deck
# put to standby in lock and woken, then the two reference steps and, in a deck of its own, the supply step)
set runs [loop_runs::run $dir $header $netlist $vdd $calibration $fref $modulus]
set settling [dict get $runs settling]
foreach name {lock_error_ppm lock_flagged lock_time_us settled settle_time_us initial_phase_error_ps
              phase_error_signed_ps settled_vctrl_v settled_c1top_v cycles cpu_s steps_per_cycle} {
    if {[dict exists $settling $name]} {
        print_figure settling_$name [dict get $settling $name]
    }
}
print_figure settling_vctrl_from_lock_mv [expr {([dict get $settling settled_vctrl_v] - [dict get $calibration lock_vctrl]) * 1e3}]
# lock_error_ppm and phase_error_ps are the settling run's, whose pfd, pump and filter are transistors
print_figure lock_error_ppm [dict get $settling lock_error_ppm]
print_figure phase_error_ps [expr {abs([dict get $settling phase_error_signed_ps])}]

set transistor [dict get $runs transistor]
foreach name {count_right correction_right first_phase_error_ps tenth_phase_error_ps phase_error_ps
              start_vctrl_mv start_c1top_mv start_ring_control_mv frequency_start_vctrl_mv model_kvco_mhz_per_v
              model_pump_gain_ua cpu_s steps_per_cycle} {
    print_figure transistor_$name [dict get $transistor $name]
}
# the supply deck's count, ring step, phase errors and correction after a 5% drop of vdd
foreach name [list {*}$loop_runs::supply_figures supply_cpu_s] {
    print_figure transistor_$name [dict get $transistor $name]
}
# spur_dbc and power_mw are the transistor run's, over the last eight cycles of its phase-step deck
foreach name {spur_dbc wake_spur_dbc power_mw phase_step_error_pct frequency_step_error_pct} {
    print_figure $name [dict get $transistor $name]
}
print_figure runs_wall_s [dict get $runs wall_s] %.1f

# the settling run counts its steps a reference cycle, the others a ring cycle
print_figure steps_per_cycle [expr {min([dict get $calibration steps_per_cycle], [dict get $transistor steps_per_cycle])}]
print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
