# random jitter at 700 MHz, a model estimate from the ring's impulse sensitivity and .noise of the cells

namespace eval jitter {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable settle 40e-9
    variable trim_settle 50e-9
    variable steps_per_cycle 200
    variable trim_step 0.02
    variable times {}
    variable workers 4
    variable kick_decks 3
    variable noise_decks 4
}
source [file join $jitter::root benches lib spice.tcl]

proc jitter::python {args} {
    variable root
    if {[catch {exec env PYTHONPATH=$root python3 -m model.jitter {*}$args 2>@stderr} output]} {
        error "model.jitter [lindex $args 0] failed: $output"
    }
    return $output
}

proc jitter::band_lines {band} {
    set lines {}
    foreach bit {0 1 2 3} {
        lappend lines "alterparam b$bit=[expr {($band >> $bit) & 1}]"
    }
    return [join $lines \n]
}

proc jitter::write_deck {dir name header netlist extra control} {
    variable root
    set channel [open [file join $root benches tuning circuit.cir]]
    set circuit [read $channel]
    close $channel
    set deck [file join $dir $name.cir]
    write_file $deck [join [list "* jitter estimate, $name" ".include $header" ".include $netlist" $circuit $extra \
        ".control" "set num_threads=1" $control ".endc" ".end"] \n]\n
    return $deck
}

# decks side by side, at most workers at a time. ngspice's notes on stderr land inside printed lines
# when both streams share a file, so they are kept apart, and both files are searched. The reading is
# strict, so a failed gmin step fails the deck even where source stepping then converges, because the
# noise is linearised about that operating point.
proc jitter::run_decks {phase decks} {
    variable workers
    set jobs {}
    foreach deck $decks {
        set base [file rootname $deck]
        lappend jobs [list $deck $base.log {} $base.err 1]
    }
    return [run_timed_jobs ::jitter::times $phase $jobs $workers]
}

proc jitter::transient {cycle stop} {
    variable steps_per_cycle
    set step [expr {$cycle / $steps_per_cycle}]
    return "tran $step $stop 0 $step"
}

proc noise_jitter {dir header netlist vdd parameters_file} {
    set started [clock milliseconds]
    set jitter::times {}
    set dir [file normalize $dir]
    set parameters_file [file normalize $parameters_file]
    file mkdir $dir
    foreach path [list $header $netlist $parameters_file] {
        if {![file readable $path]} { error "noise_jitter: cannot read $path" }
    }
    set settle $jitter::settle
    set threshold [expr {$vdd / 2.0}]

    # operating point at 700 MHz from the parameter file, then trimmed on the cells; the first run
    # also keeps every node of the vco, to tell ring nodes from bias nodes
    set point [printed_values [jitter::python point $parameters_file] {band vctrl_v kvco_hz_per_v}]
    set band [dict get $point band]
    set v0 [dict get $point vctrl_v]
    set v1 [expr {$v0 + $jitter::trim_step}]
    set nodes [jitter::python nodes $netlist]
    set saves "v(clk)"
    foreach node $nodes { append saves " v($node)" }
    set guess 700e6
    foreach tag {low high} vctrl [list $v0 $v1] {
        set step [expr {1.0 / ($guess * 1.35 * 50)}]
        set stop [expr {$jitter::trim_settle + 9.0 / $guess}]
        set control [join [list "option method=trap" "set wr_singlescale" "set wr_vecnames" "save $saves i(vpump)" \
            "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" "tran $step $stop 0 $step" \
            "meas tran ta when v(clk)=$threshold rise=1 td=$jitter::trim_settle" \
            "meas tran tb when v(clk)=$threshold rise=8 td=$jitter::trim_settle" \
            "meas tran iu avg i(vpump) from=\$&ta to=\$&tb" "let points = length(time)" "print ta tb iu points" \
            "wrdata trim_$tag.txt $saves"] \n]
        set deck($tag) [jitter::write_deck $dir trim_$tag $header $netlist {} $control]
    }
    set trim {}
    foreach text [jitter::run_decks trim [list $deck(low) $deck(high)]] tag {low high} {
        set found [printed_values $text {ta tb iu points}]
        dict set trim $tag f [expr {7.0 / ([dict get $found tb] - [dict get $found ta])}]
        dict set trim $tag iu [dict get $found iu]
        dict set trim $tag steps [expr {[dict get $found points] / ($stop * [dict get $trim $tag f])}]
    }
    set f0 [dict get $trim low f]
    set f1 [dict get $trim high f]
    if {$f1 <= $f0} { error "noise_jitter: band $band does not rise with vctrl near $v0 V" }
    set kvco [expr {($f1 - $f0) / $jitter::trim_step}]
    set vctrl [expr {$v0 + (700e6 - $f0) / $kvco}]
    set gain [expr {([dict get $trim high iu] - [dict get $trim low iu]) / $jitter::trim_step}]
    set unit_current [expr {[dict get $trim low iu] + $gain * ($vctrl - $v0)}]
    if {$gain <= 0 || $unit_current <= 0} { error "noise_jitter: no positive unit current or bias gain at $vctrl V" }

    # ring nodes and kick times
    set cycle [expr {1.0 / 700e6}]
    set kicks {}
    foreach line [split [jitter::python plan $dir --vdd $vdd --period $cycle --decks $jitter::kick_decks \
            --first [expr {$settle + $cycle}] {*}$nodes] \n] {
        switch -- [lindex $line 0] {
            end_s { set stop [lindex $line 1] }
            ring { set ring [lrange $line 1 end] }
            kick { lappend kicks [lindex $line 1] [lindex $line 2] [lrange $line 3 end] }
            default { error "noise_jitter: unread line '$line' from the plan" }
        }
    }

    # charge kicks shared among runs that start together, and a reference run that keeps every vco
    # node; every run carries every kick source, held at zero where the kick is another run's, so all
    # of them step through the same breakpoints
    set tags {}
    for {set kick_deck 0} {$kick_deck < $jitter::kick_decks} {incr kick_deck} { lappend tags kicked_$kick_deck }
    lappend tags reference
    set kick_jobs {}
    foreach tag $tags {
        set sources {}
        set index 0
        foreach {kick_deck node corners} $kicks {
            set used $corners
            if {$tag ne "kicked_$kick_deck"} {
                set used [join [lmap {time value} $corners {string cat $time " 0"}]]
            }
            # a kick is a measurement stimulus, not part of the IP
            lappend sources "ikick_$index 0 $node pwl($used)"
            incr index
        }
        set saves "v(clk) [join [lmap node $ring {string cat v( $node )}]]"
        if {$tag eq "reference"} {
            set saves "v(clk) [join [lmap node $nodes {string cat v( $node )}]]"
        }
        set control [join [list "option method=trap" "set wr_singlescale" "set wr_vecnames" "save $saves" \
            "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" \
            [jitter::transient $cycle $stop] "let points = length(time)" "print points" \
            "wrdata $tag.txt $saves"] \n]
        lappend kick_jobs [jitter::write_deck $dir $tag $header $netlist [join $sources \n] $control]
    }
    set kick_texts [jitter::run_decks kicks $kick_jobs]

    # bias nodes and the noise phase points, from the settled end of the reference run
    set quiet {}
    set points {}
    foreach line [split [jitter::python points $dir --vdd $vdd {*}$nodes] \n] {
        switch -- [lindex $line 0] {
            period_s { set cycle [lindex $line 1] }
            quiet { lappend quiet [lindex $line 1] [lindex $line 2] }
            point { lappend points [lrange $line 2 end] }
            default { error "noise_jitter: unread line '$line' from the phase points" }
        }
    }
    set frequency [expr {1.0 / $cycle}]
    if {abs($frequency / 700e6 - 1) > 0.03} {
        error "noise_jitter: the ring runs at [format %.1f [expr {$frequency / 1e6}]] MHz after trimming, not 700 MHz"
    }
    set steps {}
    foreach text $kick_texts {
        set deck_steps [expr {[dict get [printed_values $text points] points] / ($stop * $frequency)}]
        if {$steps eq {} || $deck_steps < $steps} { set steps $deck_steps }
    }

    # .noise at the phase points with the ring nodes forced; the bias nodes are held, so that their
    # noise, which is common to every stage, is counted once through vctrl and not in each node
    set sources {"vnoise_input noise_input 0 dc 0 ac 1" "rnoise_input noise_input 0 1k"}
    set index 0
    foreach node $ring voltage [lindex $points 0] {
        lappend sources "vforce_$index $node 0 dc $voltage ac 0" "hsense_$index sense_$index 0 vforce_$index 1"
        incr index
    }
    set bias_sources $sources
    lappend bias_sources "hpump sense_pump 0 vpump 1"
    set index 0
    foreach {node voltage} $quiet {
        lappend sources "vquiet_$index $node 0 dc $voltage"
        incr index
    }
    # the phase points are dealt over several decks, which run beside the bias deck
    set noise_jobs {}
    for {set share 0} {$share < $jitter::noise_decks} {incr share} {
        set lines {}
        set run 0
        foreach voltages $points j [lsearch -all $points *] {
            if {$j % $jitter::noise_decks != $share} { continue }
            foreach voltage $voltages i [lsearch -all $voltages *] {
                lappend lines "alter vforce_$i dc = $voltage"
            }
            foreach i [lsearch -all $ring *] {
                incr run
                lappend lines "noise v(sense_$i) vnoise_input dec 4 1k 100meg" "setplot noise[expr {2 * $run - 1}]" \
                    "wrdata ring_noise_${j}_$i.txt onoise_spectrum" \
                    "alter @vforce_$i\[acmag\] = 1" "ac lin 1 1g 1g" \
                    "let cap_${j}_$i = abs(imag(i(vforce_$i))) / (2 * pi * 1e9)" "print cap_${j}_$i" \
                    "alter @vforce_$i\[acmag\] = 0"
            }
        }
        lappend noise_jobs [jitter::write_deck $dir ring_noise_$share $header $netlist [join $sources \n] [join $lines \n]]
    }
    lappend noise_jobs [jitter::write_deck $dir bias_noise $header $netlist [join $bias_sources \n] [join [list \
        "noise v(sense_pump) vnoise_input dec 4 1k 100meg" "setplot noise1" "wrdata bias_noise.txt onoise_spectrum"] \n]]
    jitter::run_decks noise $noise_jobs

    # phase noise and jitter by source
    set csv [file join $dir phase_noise.csv]
    set output [jitter::python estimate $dir $parameters_file --vdd $vdd --kvco $kvco --gain $gain \
        --unit-current $unit_current --frequency $frequency --csv $csv]
    set figures [printed_values $output {jitter_ps jitter_ring_ps jitter_bias_ps jitter_pump_ps jitter_resistor_ps
        jitter_floor_ps jitter_buffer_ps ring_free_dbc_hz_1mhz ring_flicker_corner_mhz}]
    foreach line [split $output \n] {
        if {[string trim $line] ne ""} { puts $line }
    }
    print_figure jitter_band $band %d
    print_figure jitter_vctrl_v $vctrl
    print_figure jitter_f_mhz [expr {$frequency / 1e6}]
    print_figure jitter_kvco_mhz_per_v [expr {$kvco / 1e6}]
    print_figure jitter_unit_current_ua [expr {$unit_current * 1e6}]
    print_figure jitter_bias_gain_ua_per_v [expr {$gain * 1e6}]
    print_figure jitter_trim_steps_per_cycle [expr {min([dict get $trim low steps], [dict get $trim high steps])}]
    print_figure jitter_steps_per_cycle $steps
    dict for {name seconds} [dict get $jitter::times decks] {
        lassign $seconds wall cpu
        print_figure jitter_${name}_wall_s $wall %.1f
        print_figure jitter_${name}_cpu_s $cpu %.1f
    }
    dict for {name seconds} [dict get $jitter::times phases] {
        lassign $seconds wall cpu
        print_figure jitter_${name}_phase_wall_s $wall %.1f
        print_figure jitter_${name}_phase_cpu_s $cpu %.1f
    }
    print_figure jitter_wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
    return [dict get $figures jitter_ps]
}
