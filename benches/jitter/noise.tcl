# random jitter at 700 MHz, a model estimate from the ring's impulse sensitivity and .noise of the cells

namespace eval jitter {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable settle 20e-9
    variable trim_settle 30e-9
    variable steps_per_cycle 200
    variable trim_step 0.02
    variable times {}
    variable workers 4
    variable kick_decks 3
    # the gate-line nodes that follow each side's diode, and the current step into each as a share of
    # the unit current
    variable lines {n xvco.nbias p xvco.pbias}
    variable line_step 0.05
    variable edge_sweep "dec 2 1k 100meg"
}
source [file join $jitter::root benches lib spice.tcl]
source [file join $jitter::root benches model measure.tcl]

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

proc jitter::circuit {{name tuning/circuit.cir}} {
    variable root
    set channel [open [file join $root benches $name]]
    set text [read $channel]
    close $channel
    # the tuning circuit holds run low at the operating point, which gates the ring's bias as in standby;
    # its ring runs, as the tuning bench's own, keep run high with a 0.2 ns low pulse that parks the ring
    # alone (benches/tuning/oscillator.tcl)
    set parked "vrun run 0 pwl(0 0 0.3n 0 0.35n {vsup})"
    if {$name eq "tuning/circuit.cir"} {
        if {[string first $parked $text] < 0} { error "noise_jitter: no '$parked' in the tuning circuit" }
        set text [string map [list $parked "vrun run 0 pwl(0 {vsup} 0.05n {vsup} 0.1n 0 0.3n 0 0.35n {vsup})"] $text]
    }
    return $text
}

# the circuit as it stands while the ring runs: run high and the divider released. The stock sources
# hold both low at the operating point, which parks the ring and resets the divider, so a noise run
# linearised there would see the stop switch conduct and the first stage cut from its starving devices.
proc jitter::running_circuit {} {
    set text [jitter::circuit]
    foreach {start running} {"vrun run 0 pwl(0 {vsup} 0.05n {vsup} 0.1n 0 0.3n 0 0.35n {vsup})" "vrun run 0 {vsup}"
                             "vreset reset_source 0 pwl(0 0 2n 0 2.1n {vsup})" "vreset reset_source 0 {vsup}"} {
        if {[string first $start $text] < 0} { error "noise_jitter: no '$start' in the tuning circuit" }
        set text [string map [list $start $running] $text]
    }
    return $text
}

# every node of a saved state as a nodeset, but for the nodes the deck forces itself, so that the
# operating point starts from the running ring. From the solver's own start one phase point of the
# running circuit converged by source stepping alone.
proc jitter::nodesets {state forced} {
    set lines {}
    set row {}
    foreach {node value} $state {
        if {$node in $forced} { continue }
        lappend row "v($node)=$value"
        if {[llength $row] == 6} {
            lappend lines "+ [join $row]"
            set row {}
        }
    }
    if {[llength $row]} { lappend lines "+ [join $row]" }
    if {![llength $lines]} { error "noise_jitter: no free node to set" }
    return ".nodeset\n[join $lines \n]"
}

proc jitter::frozen_sources {state nodes} {
    set sources {}
    foreach node $nodes {
        if {![dict exists $state $node]} { error "noise_jitter: the reference run did not save $node" }
        lappend sources "vfrozen_[llength $sources] $node 0 dc [dict get $state $node]"
    }
    return $sources
}

proc jitter::write_deck {dir name header netlist extra control {circuit {}}} {
    if {$circuit eq {}} { set circuit [jitter::circuit] }
    set deck [file join $dir $name.cir]
    write_file $deck [join [list "* jitter estimate, $name" ".include $header" ".include $netlist" $circuit $extra \
        ".control" "set num_threads=1" $control ".endc" ".end"] \n]\n
    return $deck
}

# a settled reading of the running ring: frequency over seven cycles from settle, the same over seven
# cycles a window earlier for the settle error, and the means of the unit current and both gate lines
proc jitter::settled_reading {settle guess threshold} {
    variable lines
    set early [expr {$settle - 8.0 / $guess}]
    set control {}
    foreach {name td} [list early $early late $settle] {
        lappend control "meas tran ${name}_a when v(clk)=$threshold rise=1 td=$td" \
            "meas tran ${name}_b when v(clk)=$threshold rise=8 td=$td"
    }
    lappend control "meas tran iu avg i(vpump) from=\$&late_a to=\$&late_b" \
        "meas tran vn avg v([dict get $lines n]) from=\$&late_a to=\$&late_b" \
        "meas tran vp avg v([dict get $lines p]) from=\$&late_a to=\$&late_b" \
        "let points = length(time)" "print early_a early_b late_a late_b iu vn vp points"
    return $control
}

proc jitter::reading {text} {
    set found [printed_values $text {early_a early_b late_a late_b iu vn vp points}]
    lassign [jitter::python settle --early [dict get $found early_a] [dict get $found early_b] \
        --late [dict get $found late_a] [dict get $found late_b]] f error
    dict set found f $f
    dict set found settle_error $error
    return $found
}

# decks side by side, at most workers at a time. ngspice's notes on stderr land inside printed lines
# when both streams share a file, so they are kept apart, and both files are searched. The reading is
# strict, so a failed gmin step fails the deck even where source stepping then converges, because the
# noise is linearised about that operating point; a transient named in lenient is read as usual.
proc jitter::run_decks {phase decks {lenient {}}} {
    variable workers
    set jobs {}
    foreach deck $decks {
        set base [file rootname $deck]
        lappend jobs [list $deck $base.log {} $base.err [expr {$deck ni $lenient}]]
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
    set sense_settle $jitter::trim_settle
    set guess 700e6

    # operating point at 700 MHz from the parameter file, then trimmed on the cells; the first run
    # also keeps every node of the vco, to tell ring nodes from bias nodes
    set point [printed_values [jitter::python point $parameters_file] {band vctrl_v kvco_hz_per_v}]
    set band [dict get $point band]
    set v0 [dict get $point vctrl_v]
    set v1 [expr {$v0 + $jitter::trim_step}]
    set vmid [dict get [printed_values [jitter::python value $parameters_file vmid_v] vmid_v] vmid_v]
    set nodes [jitter::python nodes $netlist]
    set saves "v(clk)"
    foreach node $nodes { append saves " v($node)" }
    set trim_stop [expr {$sense_settle + 9.0 / $guess}]
    set trim_step_time [expr {1.0 / ($guess * 1.35 * 50)}]
    # the transients take KLU, and the .noise decks keep the default solver, because KLU breaks .noise
    foreach tag {low high} vctrl [list $v0 $v1] {
        set control [list "option method=trap" "option klu" "set wr_singlescale" "set wr_vecnames" "save $saves i(vpump)" \
            "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" \
            "tran $trim_step_time $trim_stop 0 $trim_step_time" {*}[jitter::settled_reading $sense_settle $guess $threshold] \
            "wrdata trim_$tag.txt $saves"]
        set deck($tag) [jitter::write_deck $dir trim_$tag $header $netlist {} [join $control \n]]
    }

    # the pfd's edges in lock, with the reference and feedback through the kit inverters that the pump
    # bench gives them, beside the trims
    set cell_nodes [concat [jitter::python nodes $netlist --cell pfd --instance xpfd] \
        {ref_n ref fb_n fb up up_b down down_b in_window}]
    set pump_nodes [jitter::python nodes $netlist --cell charge_pump --instance xpump]
    set cell_saves [join [lmap node [concat ref_src $cell_nodes $pump_nodes] {string cat v( $node )}]]
    set control [list "option method=gear" "set wr_singlescale" "set wr_vecnames" "save $cell_saves" \
        "alterparam offset=0" "alterparam vstart=$vmid" "reset" "tran 5p 28n 0 10p" \
        "meas tran up_rise when v(up)=$threshold rise=2" "meas tran up_fall when v(up)=$threshold fall=2" \
        "let on_time = up_fall - up_rise" "print on_time up_rise up_fall" "wrdata cell_edges.txt $cell_saves"]
    set cell_circuit "[jitter::circuit model/edges.cir]\n.include [model_blocks::stdcells]"
    set deck(cells) [jitter::write_deck $dir cell_edges $header $netlist {} [join $control \n] $cell_circuit]

    set trim {}
    foreach text [jitter::run_decks trim [list $deck(low) $deck(high) $deck(cells)] [list $deck(cells)]] tag {low high cells} {
        if {$tag eq "cells"} {
            set cell_run [printed_values $text {on_time up_rise up_fall}]
            set on_time [dict get $cell_run on_time]
            continue
        }
        set found [jitter::reading $text]
        dict set found steps [expr {[dict get $found points] / ($trim_stop * [dict get $found f])}]
        dict set trim $tag $found
    }
    set f0 [dict get $trim low f]
    set f1 [dict get $trim high f]
    if {$f1 <= $f0} { error "noise_jitter: band $band does not rise with vctrl near $v0 V" }
    set kvco [expr {($f1 - $f0) / $jitter::trim_step}]
    set vctrl [expr {$v0 + (700e6 - $f0) / $kvco}]
    set unit_current [expr {[dict get $trim low iu] + ([dict get $trim high iu] - [dict get $trim low iu]) * \
        ($vctrl - $v0) / $jitter::trim_step}]
    if {$unit_current <= 0} { error "noise_jitter: no positive unit current at $vctrl V" }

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

    # charge kicks shared among runs that start together, and a reference run that keeps every vco,
    # divider and buffer node; every run carries every kick source, held at zero where the kick is
    # another run's, so all of them step through the same breakpoints
    set edge_nodes [concat clk [jitter::python nodes $netlist --cell divider --instance xdivider] fb \
        [jitter::python nodes $netlist --cell clock_buffer --instance xbuffer] clk_out]
    set circuit_nodes [jitter::python circuit $netlist [file join $jitter::root benches tuning circuit.cir]]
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
            set saves [join [lmap node [lsort -unique [concat $nodes $edge_nodes $circuit_nodes]] {string cat v( $node )}]]
        }
        set control [join [list "option method=trap" "option klu" "set wr_singlescale" "set wr_vecnames" "save $saves" \
            "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" \
            [jitter::transient $cycle $stop] "let points = length(time)" "print points" \
            "wrdata $tag.txt $saves"] \n]
        lappend kick_jobs [jitter::write_deck $dir $tag $header $netlist [join $sources \n] $control]
    }

    # the gate lines' own sensitivities at the lock point: the settled ring unstepped, then with a
    # current step into each line's diode node
    set line_step [expr {$jitter::line_step * $unit_current}]
    foreach tag {base n p} {
        set sources {}
        if {$tag ne "base"} {
            # a step is a measurement stimulus, not part of the IP
            lappend sources "iline_step 0 [dict get $jitter::lines $tag] dc $line_step"
        }
        set control [list "option method=trap" "option klu" "save v(clk) i(vpump) v([dict get $jitter::lines n]) v([dict get $jitter::lines p])" \
            "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" \
            "tran $trim_step_time $trim_stop 0 $trim_step_time" {*}[jitter::settled_reading $sense_settle $guess $threshold]]
        lappend kick_jobs [jitter::write_deck $dir line_$tag $header $netlist [join $sources \n] [join $control \n]]
    }
    # every noise vector of the circuit, from which the ring noise decks take each device's total
    set control [list "alterparam vc=$vctrl" [jitter::band_lines $band] "reset" \
        "noise v(clk) vnoise_input dec 1 1meg 10meg 1" "setplot noise1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata noise_names.txt all"]
    lappend kick_jobs [jitter::write_deck $dir noise_names $header $netlist \
        [join {"vnoise_input noise_input 0 dc 0 ac 1" "rnoise_input noise_input 0 1k"} \n] [join $control \n]]

    set kick_texts [jitter::run_decks kicks $kick_jobs]
    set line_texts [lrange $kick_texts end-3 end-1]
    set kick_texts [lrange $kick_texts 0 end-4]

    set vectors {}
    foreach line [split [jitter::python devices $dir noise_names.txt] \n] {
        switch -- [lindex $line 0] {
            device_count { set device_count [lindex $line 2] }
            devices { set vectors [lrange $line 1 end] }
            default { error "noise_jitter: unread line '$line' from the device list" }
        }
    }
    if {![llength $vectors] || [llength $vectors] != $device_count} {
        error "noise_jitter: the device list of the noise runs is empty or incomplete"
    }

    set line_runs {}
    foreach tag {base n p} text $line_texts {
        set found [jitter::reading $text]
        dict set found steps [expr {[dict get $found points] / ($trim_stop * [dict get $found f])}]
        dict set line_runs $tag $found
    }
    set sensitivity [printed_values [jitter::python lines \
        --base {*}[lmap name {f vn vp} {dict get $line_runs base $name}] \
        --n-step {*}[lmap name {f vn vp} {dict get $line_runs n $name}] \
        --p-step {*}[lmap name {f vn vp} {dict get $line_runs p $name}]] {kn_hz_per_v kp_hz_per_v}]
    set kn [dict get $sensitivity kn_hz_per_v]
    set kp [dict get $sensitivity kp_hz_per_v]
    set base_f [dict get $line_runs base f]
    if {abs($base_f / 700e6 - 1) > 0.01} {
        error "noise_jitter: the unstepped ring runs at [format %.2f [expr {$base_f / 1e6}]] MHz, not 700 MHz"
    }

    # bias nodes and the noise phase points, from the settled end of the reference run
    set quiet {}
    set points {}
    set point_states {}
    foreach line [split [jitter::python points $dir --vdd $vdd {*}$nodes] \n] {
        switch -- [lindex $line 0] {
            period_s { set cycle [lindex $line 1] }
            quiet { lappend quiet [lindex $line 1] [lindex $line 2] }
            point { lappend points [lrange $line 2 end] }
            state { lappend point_states [lrange $line 2 end] }
            default { error "noise_jitter: unread line '$line' from the phase points" }
        }
    }
    if {[llength $point_states] != [llength $points]} { error "noise_jitter: [llength $point_states] node states for [llength $points] phase points" }
    set frequency [expr {1.0 / $cycle}]
    if {abs($frequency / 700e6 - 1) > 0.03} {
        error "noise_jitter: the ring runs at [format %.1f [expr {$frequency / 1e6}]] MHz after trimming, not 700 MHz"
    }
    set steps {}
    foreach text $kick_texts {
        set deck_steps [expr {[dict get [printed_values $text points] points] / ($stop * $frequency)}]
        if {$steps eq {} || $deck_steps < $steps} { set steps $deck_steps }
    }

    # node states at every crossing on the edge paths: the pfd and the reference's drivers from the
    # pfd run, the divider and the buffer from the reference run's settled end
    # a path counts the nodes that drive a gate and its outputs; a node inside a series stack crosses
    # too, but its crossing times no edge
    set pfd_nodes [join [concat [jitter::python nodes $netlist --cell pfd --instance xpfd --gates] \
        up up_b down down_b in_window] ,]
    set divider_nodes [join [concat [jitter::python nodes $netlist --cell divider --instance xdivider --gates] fb] ,]
    set buffer_nodes [join [concat [jitter::python nodes $netlist --cell clock_buffer --instance xbuffer --gates] \
        clk_out] ,]
    set edge_sets {}
    foreach {name table after node_list paths circuit} [list \
            cells cell_edges.txt 20e-9 $cell_nodes [list {reference ref_src ref ref_n,ref} [list pfd ref up $pfd_nodes] \
                [list pfd fb down $pfd_nodes]] $cell_circuit \
            ring reference.txt $settle $edge_nodes [list [list divider clk fb $divider_nodes] \
                [list buffer clk clk_out $buffer_nodes]] {}] {
        set arguments [list edges $dir --vdd $vdd --table $table --name $name --after $after]
        foreach path $paths { lappend arguments --path {*}$path }
        set states {}
        foreach line [split [jitter::python {*}$arguments {*}$node_list] \n] {
            if {[lindex $line 0] ne "state"} { error "noise_jitter: unread line '$line' from the edge states" }
            lappend states [lrange $line 1 end]
        }
        lappend edge_sets $name $node_list $states $circuit
    }

    # .noise at the phase points with the ring nodes forced; the bias nodes are held, so that their
    # noise, which is common to every stage, is counted once through the gate lines and not in each node.
    # Each run keeps every device's total, because the ring's flicker upconversion is taken device by device.
    # A phase point is a deck of its own, because its nodesets come from the running ring at that moment.
    # The clock path is frozen at the run's values as well: solved at dc, clk follows n5 without the
    # output stage's delay and the divider's dynamic nodes flip, and at ss the operating point then
    # failed its gmin steps.
    set running [jitter::running_circuit]
    set at_lock [list "alterparam vc=$vctrl" [jitter::band_lines $band] "reset"]
    set held {}
    set index 0
    foreach {node voltage} $quiet {
        lappend held "vquiet_$index $node 0 dc $voltage"
        incr index
    }
    set quiet_nodes [dict keys $quiet]
    set frozen [lsort -unique $edge_nodes]
    set state_saves [join [lmap {node value} [lindex $point_states 0] {string cat v( $node )}]]
    set noise_jobs {}
    foreach voltages $points state $point_states j [lsearch -all $points *] {
        set sources {"vnoise_input noise_input 0 dc 0 ac 1" "rnoise_input noise_input 0 1k"}
        foreach node $ring voltage $voltages i [lsearch -all $ring *] {
            lappend sources "vforce_$i $node 0 dc $voltage ac 0" "hsense_$i sense_$i 0 vforce_$i 1"
        }
        lappend sources {*}$held {*}[jitter::frozen_sources $state $frozen] \
            [jitter::nodesets $state [concat $ring $quiet_nodes $frozen]]
        set lines [concat $at_lock {"set wr_singlescale" "set wr_vecnames"} [list "op" "wrdata ring_op_$j.txt $state_saves"]]
        set run 0
        foreach i [lsearch -all $ring *] {
            incr run
            lappend lines "noise v(sense_$i) vnoise_input dec 4 1k 100meg 1" "setplot noise[expr {2 * $run - 1}]" \
                "wrdata ring_noise_${j}_$i.txt onoise_spectrum $vectors" \
                "alter @vforce_$i\[acmag\] = 1" "ac lin 1 1g 1g" \
                "let cap_${j}_$i = abs(imag(i(vforce_$i))) / (2 * pi * 1e9)" "print cap_${j}_$i" \
                "alter @vforce_$i\[acmag\] = 0"
        }
        lappend noise_jobs [jitter::write_deck $dir ring_noise_$j $header $netlist [join $sources \n] [join $lines \n] $running]
    }
    jitter::run_decks ring_noise $noise_jobs
    set op_check [jitter::python op-check $dir --forced {*}$frozen]

    # the decks below force the ring at the first phase point and start from its solved operating point
    # there, because from the running ring's own state the pump's run failed a gmin step
    set forced_ring {"vnoise_input noise_input 0 dc 0 ac 1" "rnoise_input noise_input 0 1k"}
    foreach node $ring voltage [lindex $points 0] i [lsearch -all $ring *] {
        lappend forced_ring "vforce_$i $node 0 dc $voltage ac 0" "hsense_$i sense_$i 0 vforce_$i 1"
    }
    set frozen_first [jitter::frozen_sources [lindex $point_states 0] $frozen]
    set first_state [jitter::python state $dir --op ring_op_0.txt]
    set noise_jobs {}

    # the ring's frequency noise from the bias: one run whose output is the noiseless sum of both gate
    # lines through their own sensitivities, so every device's share is correlated across the lines
    set bias_sources [concat $forced_ring $frozen_first]
    lappend bias_sources "bline_sum line_sum 0 v=($kn)*v([dict get $jitter::lines n])+($kp)*v([dict get $jitter::lines p])" \
        [jitter::nodesets $first_state [concat $ring $frozen]]
    lappend noise_jobs [jitter::write_deck $dir bias_noise $header $netlist [join $bias_sources \n] [join [list {*}$at_lock \
        "noise v(line_sum) vnoise_input dec 4 1k 100meg 1" "setplot noise1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata bias_noise.txt all"] \n] $running]

    # the pump's output current with both sources on, as in the reset overlap of every locked cycle; the
    # pump's own nodes start from the middle of that overlap in the pfd run, because the ring run holds
    # both sources off
    set overlap [expr {([dict get $cell_run up_rise] + [dict get $cell_run up_fall]) / 2}]
    set pump_state [jitter::python state $dir --table cell_edges.txt --time $overlap --under xpump]
    if {[llength $pump_state] != 2 * [llength $pump_nodes]} { error "noise_jitter: the pfd run lacks nodes of the pump" }
    set pump_sources [concat $forced_ring $frozen_first]
    lappend pump_sources "vpump_meter pump_out vctrl 0" "hpump_sense pump_sense 0 vpump_meter 1" \
        [jitter::nodesets $first_state [concat $ring $frozen $pump_nodes]] [jitter::nodesets $pump_state {}]
    set held_pump "xpump vdd_load 0 pump_input 0 pump_high 0 pump_high enable 0 vmid vctrl c1top charge_pump"
    set conducting "xpump vdd_load 0 pump_input pump_high 0 pump_high 0 enable 0 vmid pump_out c1top charge_pump"
    if {[string first $held_pump $running] < 0} { error "noise_jitter: no held charge pump in the tuning circuit" }
    set pump_circuit [string map [list $held_pump $conducting] $running]
    lappend noise_jobs [jitter::write_deck $dir pump_noise $header $netlist [join $pump_sources \n] [join [list {*}$at_lock \
        "noise v(pump_sense) vnoise_input dec 4 1k 100meg" "setplot noise1" "wrdata pump_noise.txt onoise_spectrum"] \n] \
        $pump_circuit]

    # the noise current into each node of an edge path at its own crossing, every node of the cells
    # forced to its voltage at that moment, and the node's capacitance
    foreach {name node_list states circuit} $edge_sets {
        # the filter nodes float in the pfd run's circuit, so they are held at vmid
        set sources [list "vnoise_input noise_input 0 dc 0 ac 1" "rnoise_input noise_input 0 1k" \
            "vhold_vctrl vctrl 0 dc $vmid" "vhold_c1top c1top 0 dc $vmid"]
        if {$name eq "ring"} { set sources $forced_ring }
        foreach node $node_list i [lsearch -all $node_list *] {
            lappend sources "vedge_$i $node 0 dc 0 ac 0" "hedge_$i edge_sense_$i 0 vedge_$i 1"
        }
        set lines {}
        if {$name eq "ring"} {
            lappend sources [jitter::nodesets $first_state [concat $ring $node_list]]
            set lines $at_lock
            set circuit $running
        }
        set run 0
        foreach state $states {
            lassign $state k source i
            foreach voltage [lrange $state 3 end] j [lsearch -all $node_list *] {
                lappend lines "alter vedge_$j dc = $voltage"
            }
            incr run
            lappend lines "noise v(edge_sense_$i) vnoise_input $jitter::edge_sweep" "setplot noise[expr {2 * $run - 1}]" \
                "wrdata edge_noise_${name}_$k.txt onoise_spectrum" \
                "alter @vedge_$i\[acmag\] = 1" "ac lin 1 1g 1g" \
                "let cap_edge_${name}_$k = abs(imag(i(vedge_$i))) / (2 * pi * 1e9)" "print cap_edge_${name}_$k" \
                "alter @vedge_$i\[acmag\] = 0"
        }
        lappend noise_jobs [jitter::write_deck $dir edge_noise_$name $header $netlist [join $sources \n] \
            [join $lines \n] $circuit]
    }
    jitter::run_decks noise $noise_jobs

    # phase noise and jitter by source
    set csv [file join $dir phase_noise.csv]
    set output [jitter::python estimate $dir $parameters_file --vdd $vdd --frequency $frequency \
        --on-time $on_time --csv $csv]
    set figures [printed_values $output {jitter_ps jitter_ring_ps jitter_bias_ps jitter_pump_ps jitter_resistor_ps
        jitter_pfd_ps jitter_divider_ps jitter_reference_ps jitter_buffer_ps ring_free_dbc_hz_1mhz ring_flicker_corner_mhz}]
    foreach line [split $output \n] {
        if {[string trim $line] ne ""} { puts $line }
    }
    print_figure jitter_band $band %d
    print_figure jitter_vctrl_v $vctrl
    print_figure jitter_f_mhz [expr {$frequency / 1e6}]
    print_figure jitter_kvco_mhz_per_v [expr {$kvco / 1e6}]
    print_figure jitter_unit_current_ua [expr {$unit_current * 1e6}]
    print_figure jitter_kn_mhz_per_v [expr {$kn / 1e6}]
    print_figure jitter_kp_mhz_per_v [expr {$kp / 1e6}]
    # the lines' share of Kvco, from how each line moved between the two trims
    foreach side {n p} gain [list $kn $kp] {
        set slope [expr {([dict get $trim high v$side] - [dict get $trim low v$side]) / $jitter::trim_step}]
        print_figure jitter_${side}_line_kvco_pct [expr {100 * $gain * $slope / $kvco}] %.3g
    }
    print_figure jitter_line_step_ua [expr {$line_step * 1e6}] %.3g
    foreach tag {n p} {
        foreach side {n p} {
            print_figure jitter_step_${tag}_d${side}_mv \
                [expr {1e3 * ([dict get $line_runs $tag v$side] - [dict get $line_runs base v$side])}] %.4g
        }
        print_figure jitter_step_${tag}_df_mhz [expr {([dict get $line_runs $tag f] - $base_f) / 1e6}] %.4g
    }
    print_figure jitter_settle_ns [expr {$sense_settle * 1e9}] %.3g
    foreach tag {low high} {
        print_figure jitter_trim_${tag}_settle_error_ppm [expr {1e6 * [dict get $trim $tag settle_error]}] %.3g
    }
    foreach tag {base n p} {
        print_figure jitter_line_${tag}_settle_error_ppm [expr {1e6 * [dict get $line_runs $tag settle_error]}] %.3g
    }
    print_figure jitter_pump_on_ns [expr {$on_time * 1e9}] %.3g
    print_figure jitter_trim_steps_per_cycle [expr {min([dict get $trim low steps], [dict get $trim high steps])}]
    print_figure jitter_line_steps_per_cycle [expr {min([dict get $line_runs base steps], [dict get $line_runs n steps], \
        [dict get $line_runs p steps])}]
    print_figure jitter_steps_per_cycle $steps
    print_figure jitter_noise_devices $device_count %d
    foreach line [split $op_check \n] {
        if {[regexp {^op_(\w+) = (\S+)$} $line -> name value]} {
            puts "jitter_op_$name = $value"
        } else {
            puts $line
        }
    }
    foreach {name node_list states circuit} $edge_sets {
        print_figure jitter_edge_states_$name [llength $states] %d
    }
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
