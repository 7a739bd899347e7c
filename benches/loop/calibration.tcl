# block figures at the corner for the settling run's stand-ins and the loop model, from the shared block
# measurements: vmid, I_unit against vctrl at the pump's mirror input, the band the search ends with and
# its frequency against vctrl, the divider's restart latency, the pump and the filter

namespace eval loop_calibration {
    variable here [file dirname [file normalize [info script]]]
    # the band curve is read 20 ns after the ring starts, when it runs up to 4% fast, so the settled ring
    # meets the target between the curve's controls for the target and for these times the target
    variable reaches {1.0 1.03 1.06}
}

source [file join $loop_calibration::here .. model measure.tcl]

proc loop_calibration::run {dir header netlist vdd target} {
    # the loop runs at one N, so only the bands around its target are measured, which halves the
    # block measurements; measure_blocks leaves its own folder in the global dir
    variable reaches
    set saved $::dir
    set targets $::model_blocks::targets
    set ::model_blocks::targets [list $target]
    set ::model_blocks::settled_reaches [lrange $reaches 1 end]
    try {
        set parameters [measure_blocks [file join $dir blocks] $header $netlist $vdd]
    } finally {
        set ::model_blocks::targets $targets
        set ::model_blocks::settled_reaches {}
        set ::dir $saved
    }
    set text [loop_decks::measure -m model.agreement stand-ins $parameters --target $target]
    set blocks [model_blocks::read_text [file join $dir blocks blocks.txt]]
    set figures [dict create parameters $parameters \
        steps_per_cycle [dict get [printed_values $blocks steps_per_cycle_min] steps_per_cycle_min]]
    foreach {name key} {band band band_error_pct band_error_pct vmid_v vmid divider_restart_s latency
                        band_vctrl_v controls band_frequency_hz frequencies unit_current_vctrl_v unit_controls
                        unit_current_a unit_currents} {
        if {![regexp -line "^$name = (.+)\$" $text -> value]} {error "no $name from the block figures"}
        dict set figures $key [string trim $value]
    }
    set ring [ring_step [file join $dir blocks] $vdd $figures $target]
    foreach {name key} {scale scale drift_pct ring_drift_pct kvco_hz_per_v ring_kvco control_pole_s ring_pole
                        lock_vctrl lock_vctrl starts ring_starts settled ring_settled wall_s ring_wall_s cpu_s ring_cpu_s} {
        dict set figures $key [dict get $ring $name]
    }
    return $figures
}

# the band's curve, linear between its points as the stand-in reads it, and carried on past its ends
proc loop_calibration::curve_at {controls frequencies vctrl} {
    set last [expr {[llength $controls] - 2}]
    for {set k 0} {$k < $last && $vctrl > [lindex $controls $k+1]} {incr k} {}
    set v0 [lindex $controls $k]
    set f0 [lindex $frequencies $k]
    set slope [expr {([lindex $frequencies $k+1] - $f0) / ([lindex $controls $k+1] - $v0)}]
    return [expr {$f0 + $slope * ($vctrl - $v0)}]
}

proc loop_calibration::control_at {controls frequencies frequency} {
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        if {[lindex $frequencies $k] <= [lindex $frequencies $k-1]} {error "the band's curve does not rise with vctrl"}
    }
    set last [expr {[llength $controls] - 2}]
    for {set k 0} {$k < $last && $frequency > [lindex $frequencies $k+1]} {incr k} {}
    set v0 [lindex $controls $k]
    set f0 [lindex $frequencies $k]
    set slope [expr {([lindex $frequencies $k+1] - $f0) / ([lindex $controls $k+1] - $v0)}]
    return [expr {$v0 + ($frequency - $f0) / $slope}]
}

# the control at which the parabola through three points of the ring's settled frequency gives target,
# by Newton's method from the chord of the outer two
proc loop_calibration::settled_control {controls frequencies target} {
    lassign $controls v0 v1 v2
    lassign $frequencies f0 f1 f2
    set first [expr {($f1 - $f0) / ($v1 - $v0)}]
    set second [expr {(($f2 - $f1) / ($v2 - $v1) - $first) / ($v2 - $v0)}]
    set v [expr {$v0 + ($target - $f0) * ($v2 - $v0) / ($f2 - $f0)}]
    for {set k 0} {$k < 20} {incr k} {
        set f [expr {$f0 + $first * ($v - $v0) + $second * ($v - $v0) * ($v - $v1)}]
        set slope [expr {$first + $second * (2 * $v - $v0 - $v1)}]
        if {!($slope > 0)} {error "the ring's settled frequency does not rise with vctrl near $v V"}
        set v [expr {$v - ($f - $target) / $slope}]
    }
    if {abs($f - $target) > 1e-6 * $target} {error "no control found for $target Hz"}
    return $v
}

# Three runs of the ring side by side, each started at its control as the transistor run starts it, where
# the band curve gives the target times each of reaches. They run with the block measurements, whose
# control step is the first of them. The settled frequencies of the three place the control at which the
# settled ring runs at the target (lock_vctrl), and the step of step_v at the end of the first gives the
# pole through which the ring follows vctrl, for the model. The stand-in is scaled to run at the target at
# lock_vctrl, because a scale taken at the curve's point nearest the target (0.11 V away at typical) left
# the transistor ring 0.3% slow in lock. The ring is started at each control rather than stepped there,
# because a ring stepped up by 24 mV at typical read 0.6 MHz faster than one started there.
proc loop_calibration::ring_step {blocks vdd figures target} {
    variable reaches
    set early $::model_blocks::step_early
    set steady $::model_blocks::step_steady
    set step_time $::model_blocks::step_time
    set step_v $::model_blocks::step_v
    set controls [dict get $figures controls]
    set frequencies [dict get $figures frequencies]
    set band [dict get $figures band]
    set text [model_blocks::read_text [file join $blocks blocks.txt]]
    if {[lindex [printed_value $text control_band] 0] != $band} {
        error "the block measurements stepped the ring of band [printed_value $text control_band], the loop chose band $band"
    }
    set runs $::model_blocks::control_runs
    set starts [list [printed_value $text control_vctrl_v]]
    set files [list [file join $blocks [dict get $runs step]]]
    foreach reach [lrange $reaches 1 end] run [dict get $runs settled] {
        lassign $run measured_reach start data
        if {$measured_reach != $reach} {error "the block measurements ran the ring at $measured_reach of the target, not $reach"}
        lappend starts $start
        lappend files [file join $blocks $data]
    }
    foreach start $starts reach $reaches {
        set expected [control_at $controls $frequencies [expr {$reach * $target}]]
        if {abs($start - $expected) > 1e-5} {
            error "the ring run for [expr {$reach * $target / 1e6}] MHz started at $start V, the band curve gives $expected V"
        }
    }

    set text [loop_decks::measure -m model.measure ring-step [lindex $files 0] --vdd $vdd --early $early \
                  --steady $steady --step-time $step_time --step-v $step_v]
    set values [printed_values $text {steady_frequency_hz drift_pct kvco_hz_per_v control_pole_s}]
    set settled [list [dict get $values steady_frequency_hz]]
    foreach data [lrange $files 1 end] {
        set text [loop_decks::measure -m model.measure ring-settled $data --vdd $vdd --early $early --steady $steady \
                      --end $step_time]
        lappend settled [printed_value $text steady_frequency_hz]
    }
    set lock [settled_control $starts $settled $target]
    if {!(0 < $lock && $lock < $vdd)} {error "the settled ring meets the target at $lock V, outside the supply"}
    dict set values lock_vctrl $lock
    dict set values starts $starts
    dict set values settled $settled
    dict set values scale [expr {$target / [curve_at $controls $frequencies $lock]}]
    lassign [dict get $::model_blocks::times phases control] wall_s cpu_s
    dict set values wall_s $wall_s
    dict set values cpu_s $cpu_s
    return $values
}

# the oscillator stand-in's models: the band's curve, carried on linearly to 0 and vdd, and I_unit in uA
proc loop_calibration::models {figures vdd} {
    set controls [dict get $figures controls]
    set frequencies {}
    foreach frequency [dict get $figures frequencies] {
        lappend frequencies [expr {$frequency * [dict get $figures scale]}]
    }
    set low_slope [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / ([lindex $controls 1] - [lindex $controls 0])}]
    set high_slope [expr {([lindex $frequencies end] - [lindex $frequencies end-1]) / ([lindex $controls end] - [lindex $controls end-1])}]
    set f_zero [expr {max(1e6, [lindex $frequencies 0] - $low_slope * [lindex $controls 0])}]
    set f_top [expr {[lindex $frequencies end] + $high_slope * ($vdd - [lindex $controls end])}]
    set ring_controls [list 0 {*}$controls $vdd]
    set ring_frequencies [list $f_zero {*}$frequencies $f_top]

    set unit_microamps {}
    foreach current [dict get $figures unit_currents] {
        lappend unit_microamps [format %.6g [expr {$current * 1e6}]]
    }
    return [join [list \
        ".model ring_curve d_osc cntl_array=\[[join $ring_controls]\] freq_array=\[[join $ring_frequencies]\]" \
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12" \
        ".model unit_curve pwl x_array=\[[join [dict get $figures unit_controls]]\] y_array=\[[join $unit_microamps]\]" \
        "+ input_domain=0.01 fraction=true"] \n]
}
