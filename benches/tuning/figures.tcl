# value printed as 'name = number' by ngspice's print, meas or echo
proc log_value {text name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line -- "^\\s*$name\\s*=\\s*($number)\\s*$" $text -> found]} {
        error "no value for $name in the simulator's output"
    }
    return $found
}

proc has_log_value {text name} {
    return [expr {![catch {log_value $text $name}]}]
}

# lines that void a run; a failed measure keeps no value under its own name, but still voids it
proc log_failures {text {excused {}}} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|could not find|\mmeas\w*\s.*failed} $line]} {
            continue
        }
        set pardoned 0
        foreach name $excused {
            if {[string match "*$name*" $line]} { set pardoned 1 }
        }
        if {!$pardoned} { lappend found [string trim $line] }
    }
    return $found
}

# frequency from two rising-edge times that enclose a whole number of cycles
proc edge_frequency {first last cycles} {
    if {![string is double -strict $first] || ![string is double -strict $last]} {
        error "edge times must be numbers"
    }
    if {$last <= $first || $cycles < 1} {
        error "edge times out of order"
    }
    return [expr {$cycles / double($last - $first)}]
}

# least overlap of adjacent bands, in percent of the narrower band's span
proc least_overlap_pct {lows highs} {
    if {[llength $lows] != [llength $highs] || [llength $lows] < 2} {
        error "band edges need two equal lists of at least two bands"
    }
    set least {}
    for {set band 0} {$band < [llength $lows] - 1} {incr band} {
        set span [expr {[lindex $highs $band] - [lindex $lows $band]}]
        set next_span [expr {[lindex $highs $band+1] - [lindex $lows $band+1]}]
        if {$span <= 0 || $next_span <= 0} {
            error "band $band or the next does not rise with vctrl"
        }
        set share [expr {100.0 * ([lindex $highs $band] - [lindex $lows $band+1]) / min($span, $next_span)}]
        if {$least eq {} || $share < $least} { set least $share }
    }
    return $least
}

# frequency change in percent for one percent of supply, magnitude, from runs at -step and +step percent
proc pushing_pct_per_pct {f_low f_nominal f_high step_pct} {
    if {$f_nominal <= 0 || $step_pct <= 0} {
        error "pushing needs a positive frequency and step"
    }
    return [expr {abs($f_high - $f_low) / $f_nominal * 100.0 / (2.0 * $step_pct)}]
}

# 1 when every interval between successive fb edges is the modulus times the clock period
proc counts_ok {fb_edges clock_period modulus} {
    if {[llength $fb_edges] < 2 || $clock_period <= 0} { return 0 }
    set previous [lindex $fb_edges 0]
    foreach edge [lrange $fb_edges 1 end] {
        set ratio [expr {($edge - $previous) / $clock_period}]
        if {abs($ratio - $modulus) > 0.25} { return 0 }
        set previous $edge
    }
    return 1
}

# the band whose centre lies nearest the target, as the band search picks it
proc nearest_band {centres target} {
    if {[llength $centres] == 0} { error "no band centres" }
    set chosen 0
    for {set band 1} {$band < [llength $centres]} {incr band} {
        if {abs([lindex $centres $band] - $target) < abs([lindex $centres $chosen] - $target)} {
            set chosen $band
        }
    }
    return $chosen
}

# control voltage for the target by linear interpolation along one band; the fallback where it lies outside
proc control_for {controls frequencies target fallback} {
    if {[llength $controls] != [llength $frequencies] || [llength $controls] < 2} {
        error "control voltages and frequencies must pair up"
    }
    for {set index 0} {$index < [llength $controls] - 1} {incr index} {
        set f_a [lindex $frequencies $index]
        set f_b [lindex $frequencies $index+1]
        if {($target - $f_a) * ($target - $f_b) <= 0 && $f_b != $f_a} {
            set v_a [lindex $controls $index]
            set v_b [lindex $controls $index+1]
            return [expr {$v_a + ($v_b - $v_a) * ($target - $f_a) / ($f_b - $f_a)}]
        }
    }
    return $fallback
}
