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
