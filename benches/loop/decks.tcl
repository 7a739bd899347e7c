# deck pieces shared by the loop bench's runs and the whole transistor acquisition

namespace eval loop_decks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # pll_control's outputs in the order of its co-simulation vector; its error output is named status_error
    # here, because ngspice lists node voltages at the start of a transient and a line that starts with
    # "error" voids the run
    variable outputs {band3 band2 band1 band0 n3 n2 n1 n0 run bias_enable pfd_enable pump_enable preset
        divider_reset_b lock status_error}
    # pll_control's clock-to-output delay, used where sources stand in for its levels
    variable logic_delay 300e-12
    variable edge 100e-12
}

proc loop_decks::read_text {path} {
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc loop_decks::standard_cells {} {
    set path [file join [required_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} {error "no standard-cell netlist at $path"}
    return $path
}

# the analog top level, with stand-ins named in place of leaf cells
proc loop_decks::top_level {substitutions} {
    variable root
    set top [read_text [file join $root spice pll.spice]]
    foreach {block replacement} $substitutions {
        if {![regsub -all -line "^(x\\S+ .*) $block\$" $top "\\1 $replacement" top]} {
            error "no instance of $block in spice/pll.spice"
        }
    }
    return $top
}

proc loop_decks::control_image {dir modulus band} {
    variable root
    set image [file join $dir pll_control_cosim.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image -s pll_control_cosim -P pll_control_cosim.DIVIDE=$modulus \
            -P pll_control_cosim.BAND=$band [file join $root rtl pll_control.sv] \
            [file join $root benches cosim pll_control_cosim.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $image
}

# pll_control in icarus between bridges, each output through the logic's 1 kOhm driver resistance
proc loop_decks::logic {image} {
    variable outputs
    set digital {}
    set raw {}
    set drivers {}
    foreach output $outputs {
        lappend digital ${output}_d
        lappend raw ${output}_raw
        append drivers "rdrive_$output ${output}_raw ${output}_pin 1k\n"
    }
    return [subst -nocommands {* control logic in icarus; one threshold at vdd/2 keeps unknown states out of the verilog side
ainput [ref_clk reset_b fb in_window bias_ok] [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
acontrol [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d] [$digital] control
.model control d_cosim simulation="ivlng" sim_args=["$image"] delay=300p
aoutput [$digital] [$raw] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
$drivers}]
}

# logic levels from sources through the same 1 kOhm. levels holds each output's last level, and times a
# list of edges for the outputs that switch, each edge toggling the output, so the level before the first
# edge follows from their count. With a supply node the sources stand for logic on that supply: each level
# is a unit shape times the node's voltage, so a step of the supply reaches the pins as it would from
# pll_control.
proc loop_decks::held_levels {levels times {supply {}}} {
    variable outputs
    variable edge
    set text ""
    foreach output $outputs {
        if {![dict exists $levels $output]} {error "no level for $output"}
        set level [dict get $levels $output]
        set full [expr {$supply eq {} ? "{vdd}" : 1}]
        set source [expr {$supply eq {} ? "vhold_$output ${output}_raw" : "vshape_$output ${output}_shape"}]
        set edges [expr {[dict exists $times $output] ? [dict get $times $output] : {}}]
        set now [expr {$level ^ ([llength $edges] % 2)}]
        set points [list 0 [expr {$now ? $full : 0}]]
        set last 0
        foreach at $edges {
            if {!($at > $last)} {error "the edges of $output are not in order after 0"}
            lappend points [format %.10g $at] [expr {$now ? $full : 0}]
            set now [expr {!$now}]
            lappend points [format %.10g [expr {$at + $edge}]] [expr {$now ? $full : 0}]
            set last [expr {$at + $edge}]
        }
        if {[llength $edges] > 0} {
            append text "$source 0 pwl([join $points])\n"
        } else {
            append text "$source 0 [lindex $points 1]\n"
        }
        if {$supply ne {}} {
            append text "bhold_$output ${output}_raw 0 v=v($supply)*v(${output}_shape)\n"
        }
        append text "rdrive_$output ${output}_raw ${output}_pin 1k\n"
    }
    return $text
}

# the reference through 50 Ohm and a clock buffer on its own supply, from a list of rising-edge times and a list of periods
proc loop_decks::reference {rising periods} {
    variable edge
    if {[llength $rising] != [llength $periods] || [llength $rising] < 2} {
        error "the reference needs one period for each rising edge"
    }
    set points [list 0 0]
    foreach time $rising period $periods {
        set falling [expr {$time + $period / 2.0}]
        lappend points $time 0 [expr {$time + $edge}] {{vdd}} $falling {{vdd}} [expr {$falling + $edge}] 0
    }
    return [join [list \
        "vref ref_source 0 pwl([join $points])" \
        "rref ref_source ref_drive 50" \
        "vref_supply ref_supply 0 {vdd}" \
        "xref_buffer ref_drive 0 0 ref_supply ref_supply ref_clk sky130_fd_sc_hd__clkbuf_4"] \n]
}

# rising edges of a steady reference from start, as a pair of lists
proc loop_decks::steady_reference {start period cycles} {
    set rising {}
    set periods {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend rising [expr {$start + $k * $period}]
        lappend periods $period
    }
    return [list $rising $periods]
}

# a deck of the loop: title, includes, circuit, then the control lines after the shared options
proc loop_decks::write_deck {path title includes circuit control} {
    set lines [list "* $title"]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines $circuit ".control" "set num_threads=1" "option method=trap" "option klu" $control ".endc" ".end"
    write_file $path [join $lines \n]\n
}

# the supply, the reference, the pll and pll_control in icarus, released from its own reset
proc loop_decks::closed_loop {reference image} {
    return [join [list "vvdd vdd 0 {vdd}" $reference \
        "vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})" "rreset reset_source reset_b 50" \
        [pll_instance] "" [logic $image]] \n]
}

proc loop_decks::write_data {path vectors} {
    return [join [list "set wr_singlescale" "set wr_vecnames" "wrdata $path [join $vectors]"] \n]
}

proc loop_decks::pll_instance {} {
    return [join {
        "xpll vdd 0 ref_clk clk_out fb in_window bias_ok band3_pin band2_pin band1_pin band0_pin n3_pin n2_pin n1_pin"
        "+ n0_pin run_pin bias_enable_pin pfd_enable_pin pump_enable_pin preset_pin divider_reset_b_pin pll_analog"
        "cload clk_out 0 0.5p"} \n]
}

proc loop_decks::measure {args} {
    variable root
    if {![info exists ::env(PYTHONPATH)] || $::env(PYTHONPATH) eq ""} {
        set ::env(PYTHONPATH) $root
    } elseif {$root ni [split $::env(PYTHONPATH) :]} {
        set ::env(PYTHONPATH) $root:$::env(PYTHONPATH)
    }
    if {[catch {exec python3 {*}$args 2>@1} output]} {
        error "measurement failed: $output"
    }
    return $output
}
