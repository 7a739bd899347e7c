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

# block figures at this corner for the stand-ins
set calibration [loop_calibration::run $dir $header $netlist $vdd $target $modulus]
print_figure vmid_v [dict get $calibration vmid]
print_figure band [dict get $calibration band] %d
print_figure band_error_pct [expr {100.0 * ([lindex [dict get $calibration centres] [dict get $calibration band]] / $target - 1)}]
print_figure restart_latency_ps [expr {[dict get $calibration latency] * 1e12}]
print_figure calibration_steps_per_cycle [dict get $calibration steps_per_cycle]

# settling run: stand-in ring and divider, from pll_control's preset
set settling [loop_runs::settling $dir $header $netlist $vdd $calibration $fref $modulus]
foreach name {lock_error_ppm lock_flagged lock_time_us settled settle_time_us initial_phase_error_ps
              settled_vctrl_v settled_c1top_v wall_s steps_per_cycle} {
    if {[dict exists $settling $name]} {
        print_figure settling_$name [dict get $settling $name]
    }
}
# lock_error_ppm is the settling run's
print_figure lock_error_ppm [dict get $settling lock_error_ppm]

# loop model's parts at this corner
set parts [loop_runs::model_parts $dir $header $netlist $vdd $calibration $settling $fref $modulus]
foreach name {pump_gain_ua pump_offset_ps kvco_mhz_per_v r_kohm c1_pf c2_pf} {
    print_figure model_$name [dict get $parts $name]
}

# transistor run: whole deck started in lock, then the two steps
set transistor [loop_runs::transistor $dir $header $netlist $vdd $calibration $settling $parts $fref $modulus]
foreach name {count_right correction_right wall_s steps_per_cycle} {
    print_figure transistor_$name [dict get $transistor $name]
}
# spur_dbc, phase_error_ps and power_mw are the transistor run's, over the lock cycles before the phase step
foreach name {spur_dbc phase_error_ps power_mw phase_step_error_pct frequency_step_error_pct} {
    print_figure $name [dict get $transistor $name]
}

print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
