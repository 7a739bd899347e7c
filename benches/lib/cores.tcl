namespace eval cores {
    # most phases of a bench deal their runs over four decks or fewer, so cores past four a bench would sit
    # idle and go to more benches at a time instead
    variable most_workers 4
}

proc cores::whole_count {name value} {
    # decimal digits only, because Tcl reads a leading zero as octal and allows spaces around a number
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$name must be a whole number of at least 1, not '$value'"
    }
    return $value
}

# benches at a time and ngspice processes a bench
proc cores::split {cores} {
    variable most_workers
    set cores [whole_count cores $cores]
    set workers [expr {min($most_workers, $cores)}]
    # a bench leaves its workers idle between phases, so a quarter more fills the gaps; on two cores one
    # bench runs alone, which keeps each bench within half its time-out
    set benches [expr {max(1, (5 * $cores + 2 * $workers) / (4 * $workers))}]
    return [list $benches $workers]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh cores.tcl benches|workers CORES, or check BENCHES WORKERS"
    try {
        switch -- [lindex $argv 0] {
            benches - workers {
                if {[llength $argv] != 2} { error $usage }
                lassign [cores::split [lindex $argv 1]] benches workers
                puts [set [lindex $argv 0]]
            }
            check {
                if {[llength $argv] != 3} { error $usage }
                cores::whole_count SIGNOFF_BENCHES [lindex $argv 1]
                cores::whole_count SPICE_WORKERS [lindex $argv 2]
            }
            default { error $usage }
        }
    } on error message {
        puts stderr $message
        exit 1
    }
}
