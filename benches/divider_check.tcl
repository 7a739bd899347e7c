# counting check of the divider, shared with the oscillator tuning bench
source [file join [file dirname [file normalize [info script]]] lib spice.tcl]

namespace eval divider_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable steps_per_cycle 50
    variable edge 40e-12
}

proc divider_check::standard_cells {} {
    set path [file join [required_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} {error "no standard-cell netlist at $path"}
    return $path
}

proc divider_check::bit {modulus weight} {
    if {$modulus < 7 || $modulus > 14} {error "modulus $modulus lies outside 7 to 14"}
    return [expr {($modulus & $weight) ? 1 : 0}]
}

# the supply of the corner, as the header sets it
proc divider_check::header_vdd {header} {
    set channel [open $header]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.]+)} $text -> vdd]} {
        error "no .param vdd in $header"
    }
    return $vdd
}

proc divider_check::measure {args} {
    variable root
    if {![info exists ::env(PYTHONPATH)] || $::env(PYTHONPATH) eq ""} {
        set ::env(PYTHONPATH) $root
    } elseif {$root ni [split $::env(PYTHONPATH) :]} {
        set ::env(PYTHONPATH) $root:$::env(PYTHONPATH)
    }
    if {[catch {exec python3 -m model.divider_measure {*}$args 2>@1} output]} {
        error "measurement failed: $output"
    }
    return $output
}

# one modulus after another, each for some whole cycles; n changes about halfway through the last
# cycle of the old modulus, so the divider must hold it until the cycle ends. Changes and the release
# stay clear of the clock source's corners, where coinciding breakpoints stall the time step.
proc divider_check::plan {moduli {first_cycles 3} {cycles 2}} {
    set plan {}
    foreach modulus $moduli {
        lappend plan [list $modulus [expr {[llength $plan] ? $cycles : $first_cycles}]]
    }
    return $plan
}

# a deck with one divider, its clock from the ring's tap, and its loads; returns what the run measured
proc divider_check::run {folder header netlist frequency_mhz plan tag {changes {}}} {
    set check [prepare $folder $header $netlist $frequency_mhz $plan $tag $changes]

    # ngspice writes its model warnings to the folder it runs in
    set here [pwd]
    cd $folder
    set failed [catch {run_ngspice [dict get $check deck] [dict get $check log]} message options]
    cd $here
    if {$failed} {return -options $options $message}
    return [read_run $check]
}

# the deck of one run, written but not run; timed adds ngspice's own account of its run time
proc divider_check::prepare {folder header netlist frequency_mhz plan tag {changes {}} {timed 0}} {
    variable root
    variable steps_per_cycle
    variable edge
    if {!($frequency_mhz > 0)} {error "clock frequency $frequency_mhz MHz is not positive"}
    # a period of whole tenths of a picosecond: an unrounded one put a corner of the clock source a
    # rounding error away from a time step, which stalled the run
    set period [expr {round(1e7 / $frequency_mhz) * 1e-13}]
    set release [expr {3.3 * $period}]
    set start [expr {4.0 * $period}]
    set cells [standard_cells]
    set moduli_count [llength $plan]

    # n bits and the cycles that each modulus should give
    set expected {}
    set sections {}
    set levels {}
    foreach weight {8 4 2 1} {dict set levels $weight "0 [bit [lindex $plan 0 0] $weight]"}
    foreach segment $plan index [lrange [lsearch -all $plan *] 1 end] {
        lassign $segment modulus cycles
        set counted [expr {[llength $expected] ? $cycles : $cycles - 1}]
        lappend expected {*}[lrepeat $counted $modulus]
        if {$index ne ""} {
            set change [expr {$start + (($cycles - 0.5) * $modulus + 0.3) * $period}]
            set next [lindex $plan $index 0]
            foreach weight {8 4 2 1} {
                dict lappend levels $weight $change [bit $modulus $weight] [expr {$change + $edge}] [bit $next $weight]
            }
        }
        set end [expr {$start + $cycles * $modulus * $period}]
        lappend sections [list $modulus $start $end]
        set start $end
    }
    set stop [expr {$start + 3 * $period}]

    set sources {}
    foreach weight {8 4 2 1} name {n3 n2 n1 n0} {
        set points {}
        foreach {time level} [dict get $levels $weight] {lappend points $time [expr {$level ? "{vdd}" : 0}]}
        append sources "v$name ${name}_source 0 pwl([join $points])\n"
        append sources "x$name ${name}_source 0 0 vdd vdd $name sky130_fd_sc_hd__buf_1\n"
    }

    set timing [expr {$timed ? "rusage everything" : ""}]
    set data [file join $folder $tag.txt]
    set step [expr {$period / $steps_per_cycle}]
    set risen [expr {$release + $edge}]
    set deck [subst -nocommands {* divider at $frequency_mhz MHz through $moduli_count moduli
.include $header
.include $netlist
.include $cells
.param period=$period
vsupply vdd 0 {vdd}
vdivider divider_supply 0 {vdd}
vsource source 0 pulse(0 {vdd} 0 $edge $edge {period/2-$edge} {period})
vreset reset_source 0 pwl(0 0 $release 0 $risen {vdd})
xreset reset_source 0 0 vdd vdd reset_b sky130_fd_sc_hd__buf_1
${sources}xtap_in source 0 0 vdd vdd tap sky130_fd_sc_hd__inv_1
xtap tap 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbuffer vdd 0 clk clock_out clock_buffer
ctile clock_out 0 0.5p
xdivider divider_supply 0 clk n3 n2 n1 n0 reset_b fb divider
xdetector_ref fb vdd vdd 0 0 vdd vdd detector_ref sky130_fd_sc_hd__dfrtp_1
xdetector_fb fb vdd vdd 0 0 vdd vdd detector_fb sky130_fd_sc_hd__dfrtp_1
xlogic fb vdd 0 0 vdd vdd logic sky130_fd_sc_hd__dfxtp_1
cwire fb 0 20f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran $step $stop 0 $step
wrdata $data v(reset_b) v(clk) v(fb) i(vdivider)
$timing
.endc
.end
}]
    set deck_path [file join $folder $tag.cir]
    write_file $deck_path $deck
    file delete -force $data
    return [dict create deck $deck_path log [file join $folder $tag.log] data $data release $release \
                period $period sections $sections stop $stop expected $expected changes $changes header $header]
}

# what a finished run measured
proc divider_check::read_run {check} {
    set vdd [header_vdd [dict get $check header]]
    set change_options {}
    foreach change [dict get $check changes] {lappend change_options --change $change}
    set text [measure sequence [dict get $check data] --vdd $vdd --clock v(clk) --fb v(fb) \
                  --after [dict get $check release] --expect [join [dict get $check expected] ,] {*}$change_options]
    return [dict create data [dict get $check data] release [dict get $check release] period [dict get $check period] \
                vdd $vdd sections [dict get $check sections] stop [dict get $check stop] text $text]
}

# 1 when every modulus counts right at this clock frequency
proc divider_check::counts_right {folder header netlist frequency_mhz {moduli {7 8 9 10 11 12 13 14}}} {
    set result [run $folder $header $netlist $frequency_mhz [plan $moduli] count_[expr {round($frequency_mhz)}]]
    return [dict get [printed_values [dict get $result text] sequence_right] sequence_right]
}

# the counting check of every modulus as a deck to run beside others; counted reads its answer
proc divider_check::count_deck {folder header netlist frequency_mhz {moduli {7 8 9 10 11 12 13 14}}} {
    return [prepare $folder $header $netlist $frequency_mhz [plan $moduli] count_[expr {round($frequency_mhz)}] {} 1]
}

proc divider_check::counted {check} {
    return [dict get [printed_values [dict get [read_run $check] text] sequence_right] sequence_right]
}
