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

# signed change of frequency, in percent, where the supply steps with vctrl held
proc supply_step_pct {f_before f_after} {
    if {$f_before <= 0 || $f_after <= 0} {
        error "a supply step needs two positive frequencies"
    }
    return [expr {($f_after / $f_before - 1.0) * 100.0}]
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

# slopes of a tuning curve between successive control voltages
proc segment_slopes {controls frequencies} {
    if {[llength $controls] != [llength $frequencies] || [llength $controls] < 2} {
        error "control voltages and frequencies must pair up"
    }
    set slopes {}
    for {set index 0} {$index < [llength $controls] - 1} {incr index} {
        set dv [expr {[lindex $controls $index+1] - [lindex $controls $index]}]
        if {$dv <= 0} { error "control voltages must ascend" }
        lappend slopes [expr {([lindex $frequencies $index+1] - [lindex $frequencies $index]) / $dv}]
    }
    return $slopes
}

# largest departure of any slope from the reference slope, in percent of the reference
proc spread_pct {slopes reference} {
    if {$reference <= 0 || [llength $slopes] == 0} {
        error "spread needs slopes and a positive reference"
    }
    set worst 0.0
    foreach slope $slopes {
        set share [expr {100.0 * abs($slope - $reference) / $reference}]
        if {$share > $worst} { set worst $share }
    }
    return $worst
}

# how far the target lies inside a band's window, in percent of the target; negative outside
proc window_margin_pct {f_low f_high target} {
    if {$target <= 0 || $f_high <= $f_low} {
        error "window needs a positive target and a rising band"
    }
    return [expr {100.0 * min($target - $f_low, $f_high - $target) / $target}]
}

# half the change of the band centre between the temperature extremes, in percent of their mean
proc centre_drift_pct {f_cold f_hot} {
    if {$f_cold <= 0 || $f_hot <= 0} { error "band centres must be positive" }
    return [expr {100.0 * ($f_hot - $f_cold) / ($f_hot + $f_cold)}]
}

# bands the search may keep for the target, from a dict of band centres at vmid. It keeps the nearer
# of the two bands around the target, but its counts over 64 reference cycles resolve one part in 64,
# so the farther band is kept too where the two distances differ by less than that.
proc search_candidates {centres target {resolution 64}} {
    set below {}
    set above {}
    foreach band [lsort -integer [dict keys $centres]] {
        set f [dict get $centres $band]
        if {$f <= $target} { set below $band }
        if {$f >= $target && $above eq {}} { set above $band }
    }
    if {$below eq {} && $above eq {}} { error "no band centres" }
    if {$below eq {} || $above eq {}} {
        set edge [expr {$below eq {} ? $above : $below}]
        if {$edge != 0 && $edge != 15} {
            error "target [expr {$target / 1e6}] MHz is not bracketed by the measured bands"
        }
        return [list $edge]
    }
    if {$below == $above} { return [list $below] }
    if {$above != $below + 1} { error "bands $below and $above are not adjacent" }
    set distance_below [expr {$target - [dict get $centres $below]}]
    set distance_above [expr {[dict get $centres $above] - $target}]
    set nearer [expr {$distance_below <= $distance_above ? $below : $above}]
    set farther [expr {$nearer == $below ? $above : $below}]
    if {abs($distance_below - $distance_above) < $target / double($resolution)} {
        return [list $nearer $farther]
    }
    return [list $nearer]
}

# ratio of the wire-loaded ring's frequency to the bare ring's at the same point
proc wire_load_ratio {f_loaded f_bare} {
    if {![string is double -strict $f_loaded] || ![string is double -strict $f_bare]} {
        error "wire-load ratio needs two frequencies"
    }
    if {$f_loaded <= 0 || $f_bare <= 0} { error "frequencies must be positive" }
    if {$f_bare <= $f_loaded} { error "the bare ring is not faster than the wire-loaded one" }
    return [expr {double($f_loaded) / $f_bare}]
}

# band 15 at vmid against its pre-layout target of reach times w; met at 1 or more
proc range_target_ratio {f_band15 ratio {reach 1500e6}} {
    if {![string is double -strict $f_band15] || ![string is double -strict $ratio]} {
        error "target ratio needs a frequency and a wire-load ratio"
    }
    if {$f_band15 <= 0 || $ratio <= 0 || $ratio > 1} { error "target ratio out of range" }
    return [expr {double($f_band15) / ($reach * $ratio)}]
}

# name and value of each ring node's wire-load capacitor in the vco subcircuit, in node order
proc ring_wire_loads {netlist {nodes {n1 n2 n3 n4 n5}}} {
    set body {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+vco\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} { error "no vco subcircuit in the netlist" }
    set found [dict create]
    foreach line $body {
        if {[regexp -nocase {^\s*(c\w*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name plus minus value]} {
            set plus [string tolower $plus]
            if {$plus in $nodes && [string tolower $minus] eq "vss"} {
                if {[dict exists $found $plus]} { error "two wire loads on ring node $plus" }
                dict set found $plus [list [string tolower $name] $value]
            }
        }
    }
    return [lmap node $nodes {
        if {![dict exists $found $node]} { error "no wire load on ring node $node" }
        dict get $found $node
    }]
}
