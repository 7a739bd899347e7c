# block figures at the corner for the settling run's stand-ins and the loop model, from the shared block
# measurements: vmid, I_unit against vctrl at the pump's mirror input, the band the search ends with and
# its frequency against vctrl, the divider's restart latency, the pump and the filter

namespace eval loop_calibration {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $loop_calibration::here .. model measure.tcl]

proc loop_calibration::run {dir header netlist vdd target} {
    # the loop runs at one N, so only the bands around its target are measured, which halves the
    # block measurements; measure_blocks leaves its own folder in the global dir
    set saved $::dir
    set targets $::model_blocks::targets
    set ::model_blocks::targets [list $target]
    try {
        set parameters [measure_blocks [file join $dir blocks] $header $netlist $vdd]
    } finally {
        set ::model_blocks::targets $targets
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
    return $figures
}

# the oscillator stand-in's models: the band's curve, carried on linearly to 0 and vdd, and I_unit in uA
proc loop_calibration::models {figures vdd} {
    set controls [dict get $figures controls]
    set frequencies [dict get $figures frequencies]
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
