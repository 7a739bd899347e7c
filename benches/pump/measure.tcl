# arithmetic of the pump bench, kept apart from the simulations so that it can be tested

proc pump_number {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what is not a finite number: '$value'"
    }
    return $value
}

# phase error (fb against ref) at which the net charge per cycle is zero, from a straight-line fit
proc pump_zero_charge {phase_errors charges} {
    if {[llength $phase_errors] != [llength $charges] || [llength $phase_errors] < 2} {
        error "need at least two phase errors with one charge each"
    }
    set count [llength $phase_errors]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $phase_errors y $charges {
        set mean_x [expr {$mean_x + [pump_number $x "phase error"] / $count}]
        set mean_y [expr {$mean_y + [pump_number $y "charge"] / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $phase_errors y $charges {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} { error "phase errors must differ" }
    set slope [expr {$sxy / $sxx}]

    # a late fb edge must charge vctrl up
    if {$slope <= 0} { error "net charge does not rise with a later fb edge (slope $slope)" }
    return [list [expr {$mean_x - $mean_y / $slope}] $slope]
}

# the value of largest magnitude, sign kept
proc pump_worst {values} {
    if {[llength $values] == 0} { error "no values" }
    set worst {}
    foreach value $values {
        pump_number $value "value"
        if {$worst eq {} || abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# in_window as a bit from its level over the supply
proc pump_reading {level vdd} {
    pump_number $level "in_window level"
    pump_number $vdd "supply"
    if {$vdd <= 0} { error "supply must be positive" }
    set fraction [expr {$level / $vdd}]
    if {$fraction > 0.8} { return 1 }
    if {$fraction < 0.2} { return 0 }
    error "in_window sits between the rails ($level V)"
}

# charge that an event releases into the filter, against the same windows of a run without it
proc pump_excess_charge {baseline after} {
    if {[llength $after] == 0 || [llength $after] != [llength $baseline]} {
        error "need the same windows with and without the event"
    }
    set excess 0.0
    foreach with $after without $baseline {
        set excess [expr {$excess + [pump_number $with "charge"] - [pump_number $without "baseline charge"]}]
    }
    return $excess
}
