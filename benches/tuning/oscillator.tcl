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
    lappend lines "alter @vrun\[pwl\] = \[ 0 0 0.3n 0 0.35n $level \]"
    lappend lines "alter @vreset\[pwl\] = \[ 0 0 2n 0 2.1n $level \]"
    return [join $lines \n]
}

# one transient at a band, control voltage and supply scale; the guess sets its step and length
proc point {tag band vctrl supply f_guess {extra_cycles 0}} {
    global settle cycles steps_per_cycle margin vdd runs
    set step [expr {1.0 / ($f_guess * $margin * $steps_per_cycle)}]
    set stop [expr {$settle + ($cycles + $extra_cycles + 2.0) * $margin / $f_guess}]
    set threshold [expr {$vdd * $supply / 2.0}]
    dict set runs $tag [dict create supply $supply stop $stop cycles $cycles]
    return [join [list \
        [source_lines $band $vctrl $supply] \
        "tran $step $stop 0 $step" \
        "meas tran ${tag}_ta when v(clk)=$threshold rise=1 td=$settle" \
        "meas tran ${tag}_tb when v(clk)=$threshold rise=[expr {$cycles + 1}] td=$settle" \
        "meas tran ${tag}_ivco avg i(vvco) from=\$&${tag}_ta to=\$&${tag}_tb" \
        "let ${tag}_points = length(time)" \
        "print ${tag}_ta ${tag}_tb ${tag}_ivco ${tag}_points"] \n]
}

# one deck of runs; temperature, when given, overrides the corner's (the last .temp card holds)
proc run_deck {name control {excused {}} {temperature {}}} {
    global dir header netlist circuit
    set deck [file join $dir $name.cir]
    set lines [list "* vco tuning bench, $name" ".include $header" ".include $netlist"]
    if {$temperature ne {}} {
        lappend lines ".temp $temperature"
    }
    lappend lines $circuit
    # only the probed vectors are kept, because a whole transient of every node grows to gigabytes
    lappend lines ".control\nset num_threads=1\noption method=trap\nsave v(clk) v(fb) v(vmid) i(vvco) i(vpump)\n$control\n.endc\n.end"
    write_file $deck [join $lines \n]\n
    return [run_ngspice $deck [file join $dir $name.log] $excused]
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
