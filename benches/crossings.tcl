# usage: tclsh benches/crossings.tcl [-benches "tuning pump pump_offset divider startup"] [-crossings "NAME ..."] [-output FOLDER]

source [file join [file dirname [file normalize [info script]]] crossings results.tcl]

set configuration benches/crossings/crossings.toml
set output build/crossings

# name, corner, changes, description
set crossings {
    {slow_cold_low slow {temp=-40 vdd=1.71} {ss, -40 C, 1.71 V, passives high}}
    {slow_cold_high slow {temp=-40 vdd=1.89} {ss, -40 C, 1.89 V, passives high}}
    {fast_hot_low fast {temp=125 vdd=1.71} {ff, 125 C, 1.71 V, passives low}}
    {slow_passives_low slow_passives_low {temp=125} {ss, 125 C, 1.71 V, passives low}}
    {fast_passives_high fast_passives_high {temp=-40} {ff, -40 C, 1.89 V, passives high}}
}
# the passives crossings name their temperature too, because without it a bench whose only row has an
# at of its own runs there instead (pump_offset ran at -40 C in the 125 C crossing)

# bench, block, figures for the table
set benches {
    {tuning oscillator {low_mhz high_mhz overlap_pct pushing_pct_per_pct ring_max_mhz divider_counts_with_margin wall_s}}
    {pump {charge pump} {}}
    {pump_offset {charge pump offset} {offset_ps mismatch_pct wall_s}}
    {divider divider {max_clock_mhz counts_right_700 n_change_ok restart_latency_ns power_mw wall_seconds}}
    {startup {bias start-up and output buffer} {startup_ns bias_ua unit_ua bias_ok_high rise_ps fall_ps buffer_mw wall_seconds}}
}

set chosen_benches {}
set chosen_crossings {}
foreach {option value} $argv {
    switch -- $option {
        -benches {set chosen_benches $value}
        -crossings {set chosen_crossings $value}
        -output {set output $value}
        default {error "unknown option $option"}
    }
}
foreach name $chosen_benches {
    if {$name ni [lmap entry $benches {lindex $entry 0}]} {error "unknown bench $name"}
}
foreach name $chosen_crossings {
    if {$name ni [lmap entry $crossings {lindex $entry 0}]} {error "unknown crossing $name"}
}

file mkdir $output
set lines {}
lappend lines "| Block | Crossing | Figures | Minutes | Result |" "|---|---|---|---|---|"
set failures 0
foreach crossing $crossings {
    lassign $crossing name corner changes description
    if {[llength $chosen_crossings] && $name ni $chosen_crossings} continue
    set ring_max ""
    foreach entry $benches {
        lassign $entry bench block shown
        if {[llength $chosen_benches] && $bench ni $chosen_benches} continue
        set result [run_bench $configuration $bench $corner $changes [file join $output runs $bench.$name]]
        set figures [dict get $result figures]
        if {$bench eq "tuning" && [dict exists $figures ring_max_mhz]} {set ring_max [dict get $figures ring_max_mhz]}
        if {![llength $shown]} {set shown [dict keys $figures]}
        set words {}
        foreach figure $shown {
            if {[dict exists $figures $figure]} {lappend words "$figure = [dict get $figures $figure]"}
        }
        set outcome [verdict $bench $result $ring_max]
        if {![string match pass* $outcome]} {incr failures}
        set line "| $block | $description | [join $words {, }] | [format %.1f [dict get $result minutes]] | $outcome |"
        puts $line
        flush stdout
        lappend lines $line
    }
}

set channel [open [file join $output summary.md] w]
puts $channel "# Crossings\n"
puts $channel "Schematic simulations through `signoff sim $configuration`, one run a bench and crossing.\n"
puts $channel [join $lines \n]
close $channel
puts "$failures of [expr {[llength $lines] - 2}] runs failed; table in [file join $output summary.md]"
exit [expr {$failures > 0}]
