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
# unless its name is in excused (a measure that may miss, such as an edge past the run's end). A strict
# reading also fails on a failed gmin step, for analyses whose answer hangs on the operating point alone.
proc log_failures {text {excused {}} {strict 0}} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|could not find|\mfailed\M} $line]} {
            continue
        }
        # a failed gmin step is followed by source stepping, whose own failure is an error line
        if {!$strict && [regexp -nocase {^\s*warning:.*gmin stepping failed} $line]} {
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
# time; returns the texts in the order of jobs. A job is {deck log ?excused? ?stderr? ?strict?}:
# with a stderr file, ngspice's notes go there and are searched too, because on a shared file they
# land inside printed lines. Every job is waited for before the first failure is raised. Each job's
# wall and CPU seconds are left in spice_jobs_timing, as {wall cpu} in the order of jobs.
proc run_ngspice_jobs {jobs workers} {
    set ::spice_jobs_timing {}
    if {$workers < 1} { error "workers must be at least 1" }
    # SPICE_WORKERS caps the count; make sets it from the cores there are, and a run by hand may lower it
    if {[info exists ::env(SPICE_WORKERS)] && $::env(SPICE_WORKERS) ne ""} {
        if {![string is integer -strict $::env(SPICE_WORKERS)] || $::env(SPICE_WORKERS) < 1} {
            error "SPICE_WORKERS must be a whole number of at least 1, not '$::env(SPICE_WORKERS)'"
        }
        set workers [expr {min($workers, $::env(SPICE_WORKERS))}]
    }
    foreach job $jobs {
        if {[llength $job] < 2 || [llength $job] > 5} { error "a job is {deck log ?excused? ?stderr? ?strict?}, not '$job'" }
        set strict [lindex $job 4]
        if {$strict ne {} && ![string is boolean -strict $strict]} { error "strict must be a boolean, not '$strict'" }
    }
    set ::spice_jobs_done [dict create]
    set ::spice_jobs_output [dict create]
    set begun [dict create]
    set queue {}
    for {set k 0} {$k < [llength $jobs]} {incr k} { lappend queue $k }
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set k [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [lindex $jobs $k] deck log excused errors
            set deck [file normalize $deck]
            set log [file normalize $log]
            # the shell's times line gives the CPU seconds of its child, ngspice
            if {$errors eq {}} {
                set command {cd "$1" || exit 1; ngspice -b "$2" > "$3" 2>&1; status=$?; times; exit $status}
                set errors $log
            } else {
                set command {cd "$1" || exit 1; ngspice -b "$2" > "$3" 2> "$4"; status=$?; times; exit $status}
            }
            set channel [open [list | sh -c $command sh [file dirname $deck] $deck $log [file normalize $errors]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list spice_job_ended $channel $k]
            dict set begun $k [clock milliseconds]
            incr running
        }
        vwait ::spice_job_event
        dict set begun $::spice_job_event [list [dict get $begun $::spice_job_event] [clock milliseconds]]
        incr running -1
    }
    set texts {}
    set first_failure {}
    for {set k 0} {$k < [llength $jobs]} {incr k} {
        lassign [lindex $jobs $k] deck log excused errors strict
        if {$strict eq {}} { set strict 0 }
        lassign [dict get $begun $k] started ended
        lappend ::spice_jobs_timing [list [expr {($ended - $started) / 1000.0}] \
            [spice_child_seconds [dict get $::spice_jobs_output $k]]]
        set outcome [dict get $::spice_jobs_done $k]
        if {$outcome ne {}} {
            if {$first_failure eq {}} { set first_failure "ngspice failed on $deck: $outcome (see $log)" }
            lappend texts {}
            continue
        }
        set files [list $log]
        if {$errors ne {}} { lappend files $errors }
        set text {}
        foreach path $files {
            set channel [open $path]
            set found [read $channel]
            close $channel
            if {$path eq $log} { set text $found }
            set failures [log_failures $found $excused $strict]
            if {[llength $failures] > 0 && $first_failure eq {}} {
                set first_failure "ngspice reported '[lindex $failures 0]' in $path"
            }
        }
        lappend texts $text
    }
    if {$first_failure ne {}} { error $first_failure }
    return $texts
}

proc spice_job_ended {channel k} {
    dict append ::spice_jobs_output $k [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set outcome {}
    if {[catch {close $channel} message]} { set outcome [expr {$message eq {} ? "exit status" : $message}] }
    dict set ::spice_jobs_done $k $outcome
    set ::spice_job_event $k
}

# user and system seconds of the children from the shell's times output (its last line), or -1
proc spice_child_seconds {text} {
    set lines [split [string trim $text] \n]
    set pattern {^\s*([0-9]+)m([0-9.]+)s\s+([0-9]+)m([0-9.]+)s\s*$}
    if {![regexp $pattern [lindex $lines end] -> user_m user_s system_m system_s]} { return -1 }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# jobs run as one phase of a bench; in the dict variable named by store, the phase's wall time and its
# decks' CPU time add up under phases, and each deck's own are kept under decks, all as {wall cpu}.
# A CPU time that could not be read is -1, and makes its phase's -1 too.
proc run_timed_jobs {store phase jobs workers} {
    upvar #0 $store times
    if {![info exists times]} { set times [dict create] }
    set started [clock milliseconds]
    try {
        return [run_ngspice_jobs $jobs $workers]
    } finally {
        set wall [expr {([clock milliseconds] - $started) / 1000.0}]
        set cpu 0.0
        foreach job $jobs timing $::spice_jobs_timing {
            lassign $timing deck_wall deck_cpu
            set cpu [expr {$deck_cpu < 0 || $cpu < 0 ? -1 : $cpu + $deck_cpu}]
            dict set times decks [file rootname [file tail [lindex $job 0]]] $timing
        }
        lassign [expr {[dict exists $times phases $phase] ? [dict get $times phases $phase] : {0.0 0.0}}] old_wall old_cpu
        dict set times phases $phase [list [expr {$old_wall + $wall}] [expr {$old_cpu + $cpu}]]
    }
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
