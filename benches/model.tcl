set here [file dirname [file normalize [info script]]]
source [file join $here model measure.tcl]
set started [clock milliseconds]

set folder [file normalize [required_env SIGNOFF_DIR]]
set header [file normalize [required_env SIGNOFF_HEADER]]
set netlist [file normalize [required_env SIGNOFF_NETLIST]]
set vdd [required_env SIGNOFF_VDD]
set root [file dirname $here]
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

# a missing or failed tool leaves its figures unprinted, so their rows fail and the others are still judged
proc complain {message} {
    puts stderr "model: $message"
}

# figures printed by a tool as 'name = number'
proc tool_figures {text names} {
    set values [dict create]
    foreach name $names {
        if {[catch {printed_values $text [list $name]} found]} {
            error "no $name in the tool's output"
        }
        dict set values $name [dict get $found $name]
    }
    return $values
}

# a run that serves the relock row alone measures the bands around 700 MHz only and leaves out what the
# loop at N = 7 and the N step need
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set temperature [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) : ""}]
set relock_only 0
if {$corner ne "" && [string is double -strict $temperature]} {
    set own [model_blocks::corner_temperature [file join $root signoff pll.limits.toml] $corner]
    set relock_only [model_blocks::relock_only $folder $temperature $own]
}

# block measurements and the frequency-domain model
if {$relock_only} {
    puts "model: at $temperature C (the $corner corner's own is $own C), this run serves the relock\
        row alone: the bands around 350 MHz are not simulated, and ref_over_bw_n7, ref_over_bw_n14,\
        peaking_n7_db, peaking_n14_db, n_step_us and jitter_ps are not printed, and the supply's drop is\
        neither simulated nor run in the model, so the supply_drop and supply_step figures are not printed.\
        The pump's gain at lock is not checked at a fifth of the step, and pump_gain_error_pct is not printed."
    set ::model_blocks::targets {700e6}
    set ::model_blocks::supply_drop 0
    set ::model_blocks::pump_check 0
}
set parameters [measure_blocks [file join $folder blocks] $header $netlist $vdd]
if {!$relock_only} {
    set text [exec $python -m model.loop figures $parameters 2>@1]
    puts $text
}
set channel [open $parameters]
set fitted [read $channel]
close $channel
foreach key {pump_gain_a pump_offset_s r_ohm c1_f c2_f window_s standby_leakage_a divider_restart_s ring_start_s standby_ua vmid_v} {
    if {![regexp "\"$key\": (\[-+0-9.eE\]+)" $fitted -> value]} {
        error "no $key in $parameters"
    }
    print_figure fitted_$key $value
}

# the pump's gain that the model uses, read within 25 ps of zero charge, against the same runs at a fifth
# of the step
if {!$relock_only} {
    set pump [dict create]
    foreach key {pump_gain_a pump_check_gain_a pump_offset_s pump_check_offset_s pump_gain_error_pct} {
        if {![regexp "\"$key\": (\[-+0-9.eE\]+)" $fitted -> value]} { error "no $key in $parameters" }
        dict set pump $key $value
    }
    print_figure pump_gain_ua [expr {[dict get $pump pump_gain_a] * 1e6}]
    print_figure pump_check_gain_ua [expr {[dict get $pump pump_check_gain_a] * 1e6}]
    print_figure pump_offset_ps [expr {[dict get $pump pump_offset_s] * 1e12}]
    print_figure pump_check_offset_ps [expr {[dict get $pump pump_check_offset_s] * 1e12}]
    print_figure pump_gain_error_pct [dict get $pump pump_gain_error_pct]
}
if {![regexp {"standby_ua": ([-+0-9.eE]+)} $fitted -> standby]} {
    error "no standby_ua in $parameters"
}
print_figure standby_ua $standby
set channel [open [file join $folder blocks blocks.txt]]
set blocks [read $channel]
close $channel
foreach block $::model_blocks::standby_blocks {
    set name standby_supply_${block}_a
    print_figure standby_ua_$block [expr {[dict get [printed_values $blocks $name] $name] * 1e6}]
}

# the ring's control time constant in the band for 700 MHz and, where measured, for 350 MHz; the model
# carries the longer
if {![regexp {"control_tau_s": ([-+0-9.eE]+)} $fitted -> tau]} {
    error "no control_tau_s in $parameters"
}
print_figure control_tau_ns [expr {$tau * 1e9}]
set steps [dict create]
foreach name {control_band control_vctrl_v control_settled_hz control_drift_pct control_kvco_hz_per_v control_tau_s} {
    if {![regexp -line "^$name = (.+)\$" $blocks -> values]} { error "no $name in the block measurements" }
    dict set steps $name $values
}
foreach target $::model_blocks::targets \
        band [dict get $steps control_band] vctrl [dict get $steps control_vctrl_v] \
        settled [dict get $steps control_settled_hz] drift [dict get $steps control_drift_pct] \
        kvco [dict get $steps control_kvco_hz_per_v] step_tau [dict get $steps control_tau_s] {
    set n [expr {round($target / $::model_blocks::fref)}]
    print_figure control_band_n$n $band %.0f
    print_figure control_vctrl_n${n}_v $vctrl %.5f
    print_figure control_settled_n${n}_mhz [expr {$settled / 1e6}] %.3f
    print_figure control_drift_n${n}_pct $drift
    print_figure control_kvco_n${n}_mhz_per_v [expr {$kvco / 1e6}]
    print_figure control_tau_n${n}_ns [expr {$step_tau * 1e9}]
    lassign [model_blocks::step_times $target] early steady step_time
    print_figure control_settle_n${n}_ns [expr {$steady * 1e9}] %.0f
    print_figure control_step_n${n}_ns [expr {$step_time * 1e9}] %.0f
}
foreach name {band_settle_s band_early_s band_settle_error_pct} {
    if {![regexp -line "^$name = (\\S+)\$" $blocks -> value]} { error "no $name in the block measurements" }
    dict set steps $name $value
}
print_figure band_settle_ns [expr {[dict get $steps band_settle_s] * 1e9}] %.0f
print_figure band_early_ns [expr {[dict get $steps band_early_s] * 1e9}] %.0f
print_figure band_settle_error_pct [dict get $steps band_settle_error_pct]
print_figure steps_per_cycle [dict get [printed_values $blocks steps_per_cycle_min] steps_per_cycle_min] %.0f

# the ring's step for a 5% drop of the supply with vctrl held, in a running ring and in one started at
# the lower supply, and the step that the model takes from them
if {!$relock_only} {
    set drop [dict create]
    foreach name {supply_drop_pct supply_drop_band supply_drop_vctrl_v supply_drop_wait_s supply_drop_running_pct
                  supply_drop_settle_error_pct supply_drop_settled_pct supply_drop_steps_per_cycle} {
        if {![regexp -line "^$name = (\\S+)\$" $blocks -> value]} { error "no $name in the block measurements" }
        dict set drop $name $value
    }
    if {![regexp {"supply_step_pct": ([-+0-9.eE]+)} $fitted -> model_step]} {
        error "no supply_step_pct in $parameters"
    }
    print_figure supply_drop_pct [dict get $drop supply_drop_pct] %.1f
    print_figure supply_drop_band [dict get $drop supply_drop_band] %.0f
    print_figure supply_drop_vctrl_v [dict get $drop supply_drop_vctrl_v] %.5f
    print_figure supply_drop_wait_ns [expr {[dict get $drop supply_drop_wait_s] * 1e9}] %.0f
    print_figure supply_drop_running_pct [dict get $drop supply_drop_running_pct]
    print_figure supply_drop_settle_error_pct [dict get $drop supply_drop_settle_error_pct]
    print_figure supply_drop_settled_pct [dict get $drop supply_drop_settled_pct]
    print_figure supply_drop_steps_per_cycle [dict get $drop supply_drop_steps_per_cycle] %.0f
    print_figure supply_step_pct $model_step
}
foreach {-> name seconds} [regexp -all -inline -line {^(\w+_(?:wall|cpu)_s) = (-?[0-9.]+)$} $blocks] {
    print_figure measure_$name $seconds %.1f
}
print_figure measure_wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f

# relock, the N step and the supply step come from the time-domain model around pll_control
set runner [file join $root benches logic model_runs.tcl]
if {![file exists $runner]} {
    complain "relock_us, n_step_us and the supply step: benches/logic/model_runs.tcl does not exist, so they were not run"
} elseif {[catch {exec tclsh $runner $parameters [file join $folder runs] 2>@1} text]} {
    complain "relock_us, n_step_us and the supply step: the runner failed: $text"
} else {
    foreach line [split $text \n] {
        if {[regexp {^supply step } $line]} { puts "model: $line" }
    }
    if {[catch {tool_figures $text {relock_us n_step_us}} values]} {
        complain "relock_us and n_step_us: $values"
    } else {
        print_figure relock_us [dict get $values relock_us]
        if {!$relock_only} { print_figure n_step_us [dict get $values n_step_us] }
    }
    if {!$relock_only} {
        foreach name {supply_step_relock_us supply_step_overshoot_pct} {
            if {[catch {tool_figures $text [list $name]} values]} {
                complain "$name: $values"
            } else {
                print_figure $name [dict get $values $name]
            }
        }
    }
}

# jitter is estimated at the typical corner only
if {$corner eq "typical" && !$relock_only} {
    set noise [file join $root benches jitter noise.tcl]
    if {![file exists $noise]} {
        complain "jitter_ps: benches/jitter/noise.tcl does not exist, so the jitter was not estimated"
    } else {
        set jitter_dir [file join $folder jitter]
        file mkdir $jitter_dir
        if {[catch {
            source $noise
            noise_jitter $jitter_dir $header $netlist $vdd $parameters
        } text]} {
            complain "jitter_ps: the noise procedure failed: $text"
        }
    }
}

print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
