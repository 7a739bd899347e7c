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

# ngspice exits 0 after many errors, so its log is searched as well; it runs in the deck's folder,
# where it leaves its model warnings
proc run_ngspice {deck log} {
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
    foreach pattern {{(?im)^\s*error\M[^\n]*} {(?im)^[^\n]*\mfailed\M[^\n]*} {(?im)^[^\n]*timestep too small[^\n]*}
                     {(?im)^[^\n]*could not find[^\n]*} {(?im)^[^\n]*singular matrix[^\n]*}} {
        if {[regexp $pattern $text found]} {
            error "ngspice reported '[string trim $found]' in $log"
        }
    }
    return $text
}

# values printed as 'name = number' by .meas, print or echo
proc printed_values {text names} {
    set values [dict create]
    foreach name $names {
        set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        if {![regexp -line -- "^\\s*$name\\s*=\\s*($number)(\\s|$)" $text -> value]} {
            error "no value for $name in the simulator's output"
        }
        dict set values $name $value
    }
    return $values
}

proc print_figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
