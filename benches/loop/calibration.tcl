# short transistor runs at the corner that fit the settling run's stand-ins: vmid, I_unit against vctrl
# at the pump's mirror input, the band the search ends with and its frequency against vctrl, and the
# divider's restart latency. The oscillator runs use benches/tuning, whose procs read these globals:
# dir header netlist circuit vdd settle cycles steps_per_cycle margin runs lowest_steps

namespace eval loop_calibration {
    variable here [file dirname [file normalize [info script]]]
    variable unit_controls {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}
    variable window {0.45 1.25}
}

source [file join $loop_calibration::here .. tuning figures.tcl]
source [file join $loop_calibration::here .. tuning oscillator.tcl]
source [file join $loop_calibration::here .. divider_check.tcl]

proc loop_calibration::setup {} {
    variable here
    set ::circuit [loop_decks::read_text [file join $here .. tuning circuit.cir]]
    set ::settle 20e-9
    set ::cycles 8
    set ::steps_per_cycle 50
    set ::margin 1.35
    set ::runs [dict create]
    set ::lowest_steps 1e9
}

proc loop_calibration::bias {} {
    variable unit_controls
    set lines {"op" "let vmid_v = v(vmid)" "print vmid_v" "dc vcontrol 0.3 1.4 0.01"}
    foreach vctrl $unit_controls index [lsearch -all $unit_controls *] {
        lappend lines "meas dc unit$index find i(vpump) at=$vctrl" "print unit$index"
    }
    set text [run_deck loop_bias [join $lines \n]]
    set currents {}
    foreach index [lsearch -all $unit_controls *] {
        lappend currents [log_value $text unit$index]
    }
    return [dict create vmid [log_value $text vmid_v] unit_controls $unit_controls unit_currents $currents]
}

proc loop_calibration::band {vmid target} {
    variable window
    set lines {}
    for {set band 0} {$band < 16} {incr band} {
        lappend lines [point c$band $band $vmid 1 [expr {65e6 * (4 + $band)}]]
    }
    set text [run_deck loop_bands [join $lines \n]]
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        lappend centres [lindex [result $text c$band] 0]
    }
    set band [nearest_band $centres $target]
    set f_mid [lindex $centres $band]

    set controls [list [lindex $window 0] [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}] [lindex $window 1]]
    set lines {}
    foreach vctrl $controls index {0 1 2 3 4} {
        if {$index == 2} continue
        set guess [expr {$f_mid * min(1.4, max(0.6, 1.0 + 0.4 * ($vctrl - $vmid)))}]
        lappend lines [point v$index $band $vctrl 1 $guess]
    }
    set text [run_deck loop_curve [join $lines \n]]
    set frequencies {}
    foreach index {0 1 2 3 4} {
        lappend frequencies [expr {$index == 2 ? $f_mid : [lindex [result $text v$index] 0]}]
    }
    return [dict create band $band centres $centres controls $controls frequencies $frequencies]
}

# latency at the settling run's clock, with a clean clock into the transistor divider
proc loop_calibration::latency {dir header netlist frequency modulus vdd} {
    set folder [file join $dir divider_latency]
    file mkdir $folder
    set result [divider_check::run $folder $header $netlist [expr {$frequency / 1e6}] \
                    [list [list $modulus 3]] restart]
    set text [divider_check::measure latency [dict get $result data] --vdd $vdd --n $modulus --clock v(clk) \
                  --fb v(fb) --reset v(reset_b)]
    return [expr {[dict get [printed_values $text restart_latency_ns] restart_latency_ns] * 1e-9}]
}

proc loop_calibration::run {dir header netlist vdd target modulus} {
    setup
    set figures [bias]
    set figures [dict merge $figures [band [dict get $figures vmid] $target]]
    dict set figures latency [latency $dir $header $netlist $target $modulus $vdd]
    dict set figures steps_per_cycle $::lowest_steps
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

# frequency of the band's curve at vctrl, and its slope there, by linear interpolation
proc loop_calibration::curve_at {figures vctrl} {
    set controls [dict get $figures controls]
    set frequencies [dict get $figures frequencies]
    set last [expr {[llength $controls] - 2}]
    for {set index 0} {$index < $last && $vctrl > [lindex $controls $index+1]} {incr index} {}
    set v_a [lindex $controls $index]
    set v_b [lindex $controls $index+1]
    set f_a [lindex $frequencies $index]
    set f_b [lindex $frequencies $index+1]
    set slope [expr {($f_b - $f_a) / ($v_b - $v_a)}]
    return [list [expr {$f_a + $slope * ($vctrl - $v_a)}] $slope]
}
