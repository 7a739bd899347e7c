# block figures at the corner for the settling run's stand-ins and the loop model, from the shared block
# measurements: vmid, I_unit against vctrl at the pump's mirror input, the band the search ends with and
# its frequency against vctrl, the divider's restart latency, the pump and the filter

namespace eval loop_calibration {
    variable here [file dirname [file normalize [info script]]]
    # the ring's run: two windows to show it has settled, then a step of its control; at the slow corner
    # the ring drifts for about 200 ns after it starts and follows vctrl with a pole near 26 ns
    variable early 130e-9
    variable steady 160e-9
    variable step_time 190e-9
    variable step_v 0.02
    variable followed 90e-9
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
    set ring [ring_step $dir $header $netlist $vdd $figures $target]
    foreach {name key} {scale scale drift_pct ring_drift_pct kvco_hz_per_v ring_kvco control_pole_s ring_pole} {
        dict set figures $key [dict get $ring $name]
    }
    dict set figures steps_per_cycle [expr {min([dict get $figures steps_per_cycle], [dict get $ring steps_per_cycle])}]
    return $figures
}

# The band curve is read 20 ns after the ring starts, while the bias lines still carry the start's
# kickback, so the stand-in is scaled by the ring's settled frequency at the curve's point nearest the
# target. The same run then steps the control by step_v, which gives the pole through which the ring
# follows vctrl, for the model.
proc loop_calibration::ring_step {dir header netlist vdd figures target} {
    variable early
    variable steady
    variable step_time
    variable step_v
    variable followed
    set controls [dict get $figures controls]
    set frequencies [dict get $figures frequencies]
    set index 0
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        if {abs([lindex $frequencies $k] - $target) < abs([lindex $frequencies $index] - $target)} {
            set index $k
        }
    }
    set vctrl [lindex $controls $index]
    set curve [lindex $frequencies $index]
    set stop [expr {$step_time + $followed}]
    set step [expr {1.0 / ($curve * 50)}]
    set circuit [loop_decks::read_text [file join $::model_blocks::here ring.cir]]
    set stepped [expr {$vctrl + $step_v}]
    if {![regsub -line {^vcontrol vctrl 0 .*$} $circuit \
            "vcontrol vctrl 0 pwl(0 $vctrl $step_time $vctrl [expr {$step_time + 100e-12}] $stepped)" circuit]} {
        error "no vcontrol source in the ring deck"
    }
    set sources [lsearch -all -inline -not -glob [split [source_lines [dict get $figures band] $vctrl 1] \n] {alter vcontrol *}]
    set data [file join $dir ring_step.txt]
    set deck [file join $dir ring_step.cir]
    loop_decks::write_deck $deck "ring of band [dict get $figures band] settled at $vctrl V, then stepped" \
        [list $header $netlist] $circuit [join [list {*}$sources "save v(clk)" "tran $step $stop 0 $step" \
            [loop_decks::write_data $data v(clk)] "let time_points = length(time)" "print time_points"] \n]
    set log [run_ngspice $deck [file join $dir ring_step.log]]
    set text [loop_decks::measure -m model.measure ring-step $data --vdd $vdd --early $early --steady $steady \
                  --step-time $step_time --step-v $step_v]
    set values [printed_values $text {steady_frequency_hz drift_pct kvco_hz_per_v control_pole_s}]
    set steady_frequency [dict get $values steady_frequency_hz]
    dict set values scale [expr {$steady_frequency / $curve}]
    dict set values steps_per_cycle [expr {[printed_value $log time_points] / ($stop * $steady_frequency)}]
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
