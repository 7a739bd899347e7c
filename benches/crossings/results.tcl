# reading and judging the crossing runs of benches/crossings.tcl

proc figures_of {line} {
    set figures [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+|none)} $line] {
        dict set figures $name $value
    }
    return $figures
}

# one bench at one crossing
proc run_bench {configuration bench corner changes folder} {
    set command [list signoff sim $configuration $bench --corner $corner --samples 0 --out $folder -j 1]
    foreach change $changes {lappend command --at $change}
    set started [clock milliseconds]
    set failed [catch {exec {*}$command 2>@1} text]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
    set result [read_result $bench $corner $text $failed]
    return [dict replace [with_logged_figures $result $folder $bench] minutes $minutes]
}

# signoff's result line names only the first figures, so those of the run's own log are added where
# there is exactly one run of the bench in the folder
proc with_logged_figures {result folder bench} {
    set logs [glob -nocomplain -type f [file join $folder spec $bench * command.log]]
    if {[llength $logs] != 1} {return $result}
    set channel [open [lindex $logs 0]]
    set text [read $channel]
    close $channel
    set figures [dict get $result figures]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $text] {
        dict set figures $name $value
    }
    return [dict replace $result figures $figures]
}

# figures, the verdicts of the specification's rows, and any failure, from what signoff sim printed
proc read_result {bench corner text failed} {
    set result [dict create figures {} rows {} fault "" minutes 0]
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

# a missing or unprinted figure reads as minus one, which no criterion accepts
proc number {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {return -1}
    return [dict get $figures $name]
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
                if {[number $figures $name] != 1} {lappend misses "$name is not 1"}
            }
            if {$ring_max eq ""} {
                set note "30% margin over the ring not judged, as the tuning bench did not run here"
            } elseif {[number $figures max_clock_mhz] < 1.3 * $ring_max} {
                lappend misses "counts to less than 1.3 times the ring's highest frequency ($ring_max MHz)"
            }
        }
        startup {
            if {[number $figures bias_ok_high] != 1} {lappend misses "bias_ok is not high at the end of the run"}
        }
        pump_offset {
            # the nominal pump against the limit of pump_offset_mismatch, which no row judges here
            set offset [number $figures offset_ps]
            if {$offset < 0 || $offset > 250} {lappend misses "offset_ps is not within 250 ps"}
        }
        tuning {
            if {[number $figures divider_counts_with_margin] != 1} {
                lappend misses "the divider does not count at 1.3 times the ring's highest frequency"
            }
        }
    }
    if {[llength $misses]} {return "FAIL: [join $misses {; }]"}
    if {[info exists note]} {return "pass ($note)"}
    return pass
}
