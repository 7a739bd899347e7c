# usage: tclsh benches/crossings.tcl [-benches "tuning pump divider startup"] [-crossings "NAME ..."] [-output FOLDER]

set configuration benches/crossings/crossings.toml
set output build/crossings

# name, corner, changes, description
set crossings {
    {slow_cold_low slow {temp=-40 vdd=1.71} {ss, -40 C, 1.71 V, passives high}}
    {slow_cold_high slow {temp=-40 vdd=1.89} {ss, -40 C, 1.89 V, passives high}}
    {fast_hot_low fast {temp=125 vdd=1.71} {ff, 125 C, 1.71 V, passives low}}
    {slow_passives_low slow_passives_low {} {ss, 125 C, 1.71 V, passives low}}
    {fast_passives_high fast_passives_high {} {ff, -40 C, 1.89 V, passives high}}
}

# bench, block, figures for the table
set benches {
    {tuning oscillator {low_mhz high_mhz overlap_pct pushing_pct_per_pct ring_max_mhz divider_counts_with_margin wall_s}}
    {pump {charge pump} {}}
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

proc figures_of {line} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+|none)} $line] {
        dict set figures $name $value
    }
    return $figures
}

# one bench at one crossing: figures, the verdicts of the specification's rows, and any failure
proc run_bench {bench corner changes folder} {
    global configuration
    set command [list signoff sim $configuration $bench --corner $corner --samples 0 --out $folder -j 1]
    foreach change $changes {lappend command --at $change}
    set started [clock milliseconds]
    set failed [catch {exec {*}$command 2>@1} text]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    set result [dict create figures {} rows {} fault "" minutes $minutes]
    if {[regexp -line {there is no bench [^\n]*} $text fault]} {
        dict set result fault "not run: [string trim $fault]"
        return $result
    }
    set summary ""
    foreach line [split $text \n] {
        if {[string match "$bench $corner*:*" $line]} {set summary $line}
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status detail]} {
            dict lappend result rows [list $row $status $detail]
        }
    }
    if {$summary eq ""} {
        dict set result fault "no result line from signoff: [lindex [split [string trim $text] \n] end]"
        return $result
    }
    set figures [figures_of [string range $summary [string first : $summary] end]]
    dict set result figures $figures
    if {![dict size $figures] || [regexp {runs? failed|exited with|printed:} $summary]} {
        dict set result fault [string trim [string range $summary [expr {[string first : $summary] + 1}] end]]
    } elseif {$failed && ![llength [dict get $result rows]]} {
        dict set result fault "signoff exited non-zero: [lindex [split [string trim $text] \n] end]"
    }
    return $result
}

# pass or fail: the specification's rows where signoff judged any, otherwise the block's own criteria
proc verdict {bench result ring_max} {
    if {[dict get $result fault] ne ""} {return "FAIL: [dict get $result fault]"}
    set figures [dict get $result figures]
    set misses {}
    foreach row [dict get $result rows] {
        lassign $row name status detail
        if {[string match missed* $status] || [string match "not measured*" $status]} {
            lappend misses "$name $status ($detail)"
        }
    }
    switch -- $bench {
        divider {
            foreach name {counts_right_700 n_change_ok} {
                if {![dict exists $figures $name] || [dict get $figures $name] != 1} {lappend misses "$name is not 1"}
            }
            if {$ring_max eq ""} {
                set note "30% margin over the ring not judged, as the tuning bench did not run here"
            } elseif {![dict exists $figures max_clock_mhz] || [dict get $figures max_clock_mhz] < 1.3 * $ring_max} {
                lappend misses "counts to less than 1.3 times the ring's highest frequency ($ring_max MHz)"
            }
        }
        startup {
            if {![dict exists $figures bias_ok_high] || [dict get $figures bias_ok_high] != 1} {
                lappend misses "bias_ok is not high at the end of the run"
            }
        }
        tuning {
            if {![dict exists $figures divider_counts_with_margin] || [dict get $figures divider_counts_with_margin] != 1} {
                lappend misses "the divider does not count at 1.3 times the ring's highest frequency"
            }
        }
    }
    if {[llength $misses]} {return "FAIL: [join $misses {; }]"}
    if {[info exists note]} {return "pass ($note)"}
    return pass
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
        set result [run_bench $bench $corner $changes [file join $output runs $bench.$name]]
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
