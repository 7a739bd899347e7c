# transient runs of the oscillator in benches/tuning/circuit.cir, shared by the tuning and loop benches
# globals: dir header netlist circuit vdd settle cycles steps_per_cycle margin runs lowest_steps

proc band_params {band} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "alterparam b$bit=[expr {($band >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# one transient at a band, control voltage and supply scale; the guess sets its step and length
proc point {tag band vctrl supply f_guess {extra_cycles 0}} {
    global settle cycles steps_per_cycle margin vdd runs
    set step [expr {1.0 / ($f_guess * $margin * $steps_per_cycle)}]
    set stop [expr {$settle + ($cycles + $extra_cycles + 2.0) * $margin / $f_guess}]
    set threshold [expr {$vdd * $supply / 2.0}]
    dict set runs $tag [dict create supply $supply stop $stop]
    return [join [list \
        "alterparam vc=$vctrl" \
        "alterparam supply=$supply" \
        [band_params $band] \
        "reset" \
        "tran $step $stop 0 $step" \
        "meas tran ${tag}_ta when v(clk)=$threshold rise=1 td=$settle" \
        "meas tran ${tag}_tb when v(clk)=$threshold rise=[expr {$cycles + 1}] td=$settle" \
        "meas tran ${tag}_ivco avg i(vvco) from=\$&${tag}_ta to=\$&${tag}_tb" \
        "let ${tag}_points = length(time)" \
        "print ${tag}_ta ${tag}_tb ${tag}_ivco ${tag}_points"] \n]
}

proc run_deck {name control {excused {}}} {
    global dir header netlist circuit
    set deck [file join $dir $name.cir]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel "* vco tuning bench, $name"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel $circuit
    # only the probed vectors are kept, because a whole transient of every node grows to gigabytes
    puts $channel ".control\nset num_threads=1\noption method=trap\nsave v(clk) v(fb) v(vmid) i(vvco) i(vpump)\n$control\n.endc\n.end"
    close $channel
    # ngspice drops model-check files into its working folder, so it runs in the run folder
    set origin [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $origin
    if {$failed} {
        error "ngspice failed on $deck: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set failures [log_failures $text $excused]
    if {[llength $failures] > 0} {
        error "$name: ngspice reported '[lindex $failures 0]' (see $log)"
    }
    return $text
}

# frequency and ring power of one transient; also tracks the fewest steps per cycle
proc result {text tag} {
    global cycles vdd runs lowest_steps
    set f [edge_frequency [log_value $text ${tag}_ta] [log_value $text ${tag}_tb] $cycles]
    set run [dict get $runs $tag]
    set power [expr {-[log_value $text ${tag}_ivco] * $vdd * [dict get $run supply]}]
    set steps [expr {[log_value $text ${tag}_points] / ([dict get $run stop] * $f)}]
    if {$steps < $lowest_steps} { set lowest_steps $steps }
    return [list $f $power]
}

