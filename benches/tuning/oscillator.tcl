# transient runs of the oscillator in benches/tuning/circuit.cir, shared by the tuning and loop benches
# globals: dir header netlist circuit vdd settle cycles steps_per_cycle margin runs lowest_steps

proc band_params {band} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "alterparam b$bit=[expr {($band >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# the bench's sources for one run. They are altered in place, because alterparam needs a reset,
# which parses the whole netlist and its models again (several seconds a run).
proc source_lines {band vctrl supply} {
    global vdd
    set level [expr {$vdd * $supply}]
    set lines [list "alter vcontrol dc = $vctrl"]
    foreach name {vvco vbias vload venable vhigh} {
        lappend lines "alter $name dc = $level"
    }
    foreach bit {0 1 2 3} {
        lappend lines "alter vband$bit dc = [expr {(($band >> $bit) & 1) * $level}]"
    }
    # run is high at the operating point, so the bias runs as in a running tile, and a 0.2 ns low pulse
    # parks the ring by its stop switch, which the bias's standby gate ignores (it acts on run low for
    # more than about 1 ns); the ring restarts at 0.35 ns as before
    lappend lines "alter @vrun\[pwl\] = \[ 0 $level 0.05n $level 0.1n 0 0.3n 0 0.35n $level \]"
    lappend lines "alter @vreset\[pwl\] = \[ 0 0 2n 0 2.1n $level \]"
    return [join $lines \n]
}

# one transient at a band, control voltage and supply scale; the guess sets its step and length, or
# its step alone where a lower bound on the frequency, f_least, sets the length. The run goes on for
# spare guessed cycles after the counted ones.
proc point {tag band vctrl supply f_guess {extra_cycles 0} {f_least {}} {spare 2.0}} {
    global settle cycles steps_per_cycle margin vdd runs
    set step [expr {1.0 / ($f_guess * $margin * $steps_per_cycle)}]
    if {$f_least eq {}} { set f_least $f_guess }
    set stop [expr {$settle + ($cycles + $extra_cycles + $spare) * $margin / $f_least}]
    set threshold [expr {$vdd * $supply / 2.0}]
    dict set runs $tag [dict create supply $supply stop $stop cycles $cycles steps [expr {$stop / $step}]]
    return [join [list \
        [source_lines $band $vctrl $supply] \
        "tran $step $stop 0 $step" \
        "meas tran ${tag}_ta when v(clk)=$threshold rise=1 td=$settle" \
        "meas tran ${tag}_tb when v(clk)=$threshold rise=[expr {$cycles + 1}] td=$settle" \
        "meas tran ${tag}_ivco avg i(vvco) from=\$&${tag}_ta to=\$&${tag}_tb" \
        "let ${tag}_points = length(time)" \
        "print ${tag}_ta ${tag}_tb ${tag}_ivco ${tag}_points"] \n]
}

# the text of one deck; temperature, when given, overrides the corner's (the last .temp card holds)
proc deck_text {name control {temperature {}} {options {}} {timed 0}} {
    global header netlist circuit
    set lines [list "* vco tuning bench, $name" ".include $header" ".include $netlist"]
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines $circuit
    # only the probed vectors are kept, because a whole transient of every node grows to gigabytes
    set setup [list "set num_threads=1" "option method=trap" {*}[lmap option $options {list option $option}]]
    lappend setup "save v(clk) v(fb) v(vmid) i(vvco) i(vpump)" $control
    if {$timed} { lappend setup "rusage everything" }
    lappend lines ".control\n[join $setup \n]\n.endc\n.end"
    return [join $lines \n]\n
}

# one deck of runs
proc run_deck {name control {excused {}} {temperature {}}} {
    global dir
    set deck [file join $dir $name.cir]
    write_file $deck [deck_text $name $control $temperature]
    return [run_ngspice $deck [file join $dir $name.log] $excused]
}

# several decks at once, each item {name control excused temperature}, then any other decks given as
# jobs of run_ngspice_jobs that end in rusage; returns the logs' texts in order and adds each deck's
# elapsed time, parsing included, to deck_seconds
proc run_decks {items workers {options {}} {others {}}} {
    global dir deck_seconds
    if {![info exists deck_seconds]} { set deck_seconds 0.0 }
    set jobs {}
    foreach item $items {
        lassign $item name control excused temperature
        set deck [file join $dir $name.cir]
        write_file $deck [deck_text $name $control $temperature $options 1]
        lappend jobs [list $deck [file join $dir $name.log] $excused]
    }
    lappend jobs {*}$others
    set texts [run_ngspice_jobs $jobs $workers]
    foreach text $texts job $jobs {
        if {![regexp -line {^\s*Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> elapsed]} {
            error "no elapsed time in [lindex $job 1]"
        }
        set deck_seconds [expr {$deck_seconds + $elapsed}]
    }
    return $texts
}

# runs {tag control} spread over at most count decks named name_1 and up, the longest first onto
# the deck with the fewest time steps so far; a run not in runs gives its cost as a third element
proc spread {name items count} {
    global runs
    set costs {}
    foreach item $items index [lsearch -all $items *] {
        set cost [expr {[llength $item] > 2 ? [lindex $item 2] : [dict get $runs [lindex $item 0] steps]}]
        lappend costs [list $index $cost]
    }
    set count [expr {max(1, min($count, [llength $items]))}]
    set loads [lrepeat $count 0.0]
    set members [lrepeat $count {}]
    foreach pair [lsort -real -decreasing -index 1 [lsort -integer -index 0 $costs]] {
        lassign $pair index cost
        set least 0
        for {set k 1} {$k < $count} {incr k} {
            if {[lindex $loads $k] < [lindex $loads $least]} { set least $k }
        }
        lset loads $least [expr {[lindex $loads $least] + $cost}]
        lset members $least [concat [lindex $members $least] $index]
    }
    set decks {}
    set k 0
    foreach chosen $members {
        set control [join [lmap index [lsort -integer $chosen] {lindex $items $index 1}] \n]
        lappend decks [list ${name}_[incr k] $control]
    }
    return $decks
}

# frequency and ring power of one transient; also tracks the fewest steps per cycle
proc result {text tag} {
    global cycles vdd runs lowest_steps
    set run [dict get $runs $tag]
    set counted [expr {[dict exists $run cycles] ? [dict get $run cycles] : $cycles}]
    set f [edge_frequency [printed_value $text ${tag}_ta] [printed_value $text ${tag}_tb] $counted]
    set power [expr {-[printed_value $text ${tag}_ivco] * $vdd * [dict get $run supply]}]
    set steps [expr {[printed_value $text ${tag}_points] / ([dict get $run stop] * $f)}]
    if {$steps < $lowest_steps} { set lowest_steps $steps }
    return [list $f $power]
}
