proc required_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# lines that void a run. A failed measure keeps its old value in ngspice, so it voids the run too,
# unless its name is in excused (a measure that may miss, such as an edge past the run's end).
proc log_failures {text {excused {}}} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|could not find|\mfailed\M} $line]} {
            continue
        }
        # a failed gmin step is followed by source stepping, whose own failure is an error line
        if {[regexp -nocase {^\s*warning:.*gmin stepping failed} $line]} {
            continue
        }
        set pardoned 0
        foreach name $excused {
            if {[regexp -- "(^|\[^A-Za-z0-9_\])[string map {. \\.} $name](\[^A-Za-z0-9_\]|$)" $line]} {
                set pardoned 1
            }
        }
        if {!$pardoned} { lappend found [string trim $line] }
    }
    return $found
}

# ngspice exits 0 after many errors, so its log is searched as well; it runs in the deck's folder,
# where it leaves its model warnings
proc run_ngspice {deck log {excused {}}} {
    set deck [file normalize $deck]
    set log [file normalize $log]
    set failed [catch {
        set here [pwd]
        cd [file dirname $deck]
        try {
            exec ngspice -b $deck > $log 2>@1
        } finally {
            cd $here
        }
    } message]
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set failures [log_failures $text $excused]
    if {[llength $failures] > 0} {
        error "ngspice reported '[lindex $failures 0]' in $log"
    }
    return $text
}

# several decks at once, each a single-threaded ngspice in its own process, at most workers at a
# time; returns the texts in the order of jobs, a job being {deck log excused}. Every job is waited
# for before the first failure is raised.
proc run_ngspice_jobs {jobs workers} {
    if {$workers < 1} { error "workers must be at least 1" }
    # SPICE_WORKERS caps the count for runs by hand beside other work; CI leaves it unset
    if {[info exists ::env(SPICE_WORKERS)] && $::env(SPICE_WORKERS) ne ""} {
        if {![string is integer -strict $::env(SPICE_WORKERS)] || $::env(SPICE_WORKERS) < 1} {
            error "SPICE_WORKERS must be a whole number of at least 1, not '$::env(SPICE_WORKERS)'"
        }
        set workers [expr {min($workers, $::env(SPICE_WORKERS))}]
    }
    set ::spice_jobs_done [dict create]
    set queue {}
    for {set k 0} {$k < [llength $jobs]} {incr k} { lappend queue $k }
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set k [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [lindex $jobs $k] deck log
            set deck [file normalize $deck]
            set log [file normalize $log]
            set channel [open [list | sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh \
                [file dirname $deck] $deck $log] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice_job_ended $channel $k]
            incr running
        }
        vwait ::spice_job_event
        incr running -1
    }
    set texts {}
    set first_failure {}
    for {set k 0} {$k < [llength $jobs]} {incr k} {
        lassign [lindex $jobs $k] deck log excused
        set outcome [dict get $::spice_jobs_done $k]
        if {$outcome ne {}} {
            if {$first_failure eq {}} { set first_failure "ngspice failed on $deck: $outcome (see $log)" }
            lappend texts {}
            continue
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set failures [log_failures $text $excused]
        if {[llength $failures] > 0 && $first_failure eq {}} {
            set first_failure "ngspice reported '[lindex $failures 0]' in $log"
        }
        lappend texts $text
    }
    if {$first_failure ne {}} { error $first_failure }
    return $texts
}

proc spice_job_ended {channel k} {
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set outcome {}
    if {[catch {close $channel} message]} { set outcome [expr {$message eq {} ? "exit status" : $message}] }
    dict set ::spice_jobs_done $k $outcome
    set ::spice_job_event $k
}

# values printed as 'name = number' by meas, print or echo; the first line for each name counts
proc printed_values {text names} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values [dict create]
    foreach name $names {
        set pattern "^\\s*[string map {. \\.} $name]\\s*=\\s*($number)(\\s|$)"
        if {![regexp -line -- $pattern $text -> value]} {
            error "no value for $name in the simulator's output"
        }
        dict set values $name $value
    }
    return $values
}

proc printed_value {text name} {
    return [dict get [printed_values $text [list $name]] $name]
}

proc has_printed_value {text name} {
    return [expr {![catch {printed_value $text $name}]}]
}

# older name, still used by the loop bench's calibration
interp alias {} log_value {} printed_value

proc print_figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
