set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here tuning figures.tcl]
source [file join $here tuning oscillator.tcl]
source [file join $here divider_check.tcl]
set started [clock milliseconds]

set dir [file normalize [required_env SIGNOFF_DIR]]
set header [file normalize [required_env SIGNOFF_HEADER]]
set netlist [file normalize [required_env SIGNOFF_NETLIST]]
set vdd [required_env SIGNOFF_VDD]
foreach path [list $header $netlist] {
    if {![file readable $path]} { error "cannot read $path" }
}
set channel [open [file join $here tuning circuit.cir]]
set circuit [read $channel]
close $channel

set window {0.45 1.25}
set steps_per_cycle 50
set margin 1.15
set modulus 7
set supply_step_pct 1.0
set supply_drop_pct 5.0
set targets {700e6 350e6}
set hot {125 1.89}
set cold {-40 1.71}

# the band hold runs as its own bench (argument hold), so each stays inside its time-out
set part [expr {[llength $argv] ? [lindex $argv 0] : "grid"}]
if {$part ni {grid hold}} { error "unknown part $part" }

set runs [dict create]
set lowest_steps 1e9
set transients 0
set deck_seconds 0.0
set workers 4
# KLU gave the same edges to seven digits and took 7% less time a step (typical, band 8 at 1.25 V)
set solver_options {klu}

# settle before counting. Against a count from 70 ns, runs of band 0 at 0.45 V and bands 8 and 15 at
# 1.25 V counted over three cycles read off by at most (magnitude, schematic):
#   settle    typical   slow     fast     slow, -40 C
#   15 ns     0.14%     0.22%    0.11%    0.08%
#   20 ns     0.08%     0.12%    0.06%    0.07%
#   30 ns     0.04%     0.07%    0.02%    0.02%
#   50 ns     0.004%    0.012%   0.003%   0.003%
# The grid, the centres and the Kvco points count from 15 ns and the band hold from 20 ns. Pushing
# counts eight cycles from 50 ns, because from 30 ns it read 0.186 against 0.212 %/% at fast, and the
# control step's run prints its own settle errors.
set cycles 3
set grid_settle 15e-9
set hold_settle 20e-9
set push_settle 50e-9
set short_settle $grid_settle
set short_spare 2.0
proc short_point {tag band vctrl supply f_guess {f_least {}}} {
    global settle short_settle short_spare transients
    set settle $short_settle
    incr transients
    return [point $tag $band $vctrl $supply $f_guess 0 $f_least $short_spare]
}

# groups of runs {name items temperature count excused}, each spread over at most count decks, and
# other decks as jobs, all run at once; returns one text for each group, then those of the others
proc run_groups {groups {others {}}} {
    global workers solver_options phases
    set started [clock milliseconds]
    set items {}
    set owners {}
    foreach group $groups {
        lassign $group name points temperature count excused
        foreach deck [spread $name $points $count] {
            lappend items [list {*}$deck $excused $temperature]
            lappend owners $name
        }
    }
    set texts [run_decks $items $workers $solver_options $others]
    set joined [dict create]
    foreach text [lrange $texts 0 [llength $items]-1] owner $owners {
        dict append joined $owner $text \n
    }
    lappend phases [list [join [lmap group $groups {lindex $group 0}] +] [llength $texts] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [concat [lmap group $groups {dict get $joined [lindex $group 0]}] [lrange $texts [llength $items] end]]
}
set phases {}

# the ring started at the band and control for the target, then vctrl stepped by control_step_v once
# it has settled: the settle error reads the count from settle_wait after run rises against the count
# just before the step, and the step gives the time constant with which the ring follows vctrl. The
# settled window also gives the frequency and ring power at the nominal supply for pushing.
set run_rise 0.35e-9
set settle_wait 50e-9
set settled_from 100e-9
set control_step_time 150e-9
set control_step_v 0.02
set control_followed 45e-9
proc control_deck {band vctrl f_target} {
    global dir header netlist circuit vdd run_rise control_step_time control_step_v control_followed settled_from
    set step [expr {1.0 / ($f_target * 1.15 * 50)}]
    set stop [expr {$control_step_time + $control_followed}]
    set source "vcontrol vctrl 0 pwl(0 $vctrl $control_step_time $vctrl [expr {$control_step_time + 100e-12}]\
        [expr {$vctrl + $control_step_v}])"
    set stepped $circuit
    if {![regsub -line {^vcontrol vctrl 0 .*$} $stepped $source stepped]} {
        error "no vcontrol source in the oscillator circuit"
    }
    set data [file join $dir control.txt]
    set sources [lsearch -all -inline -not -glob [split [source_lines $band $vctrl 1] \n] {alter vcontrol *}]
    set control [join [list {*}$sources "save v(clk) i(vvco)" "tran $step $stop 0 $step" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $data v(clk)" \
        "meas tran control_ivco avg i(vvco) from=$settled_from to=$control_step_time" \
        "let control_points = length(time)" "print control_points control_ivco" "rusage everything"] \n]
    set lines [list "* vco tuning bench, control step" ".include $header" ".include $netlist" $stepped \
        ".control\nset num_threads=1\noption method=trap\noption klu\n$control\n.endc\n.end"]
    set deck [file join $dir control.cir]
    write_file $deck [join $lines \n]\n
    return [list $deck [file join $dir control.log] $data $stop]
}

proc control_figures {text data stop} {
    global vdd run_rise settle_wait settled_from control_step_time control_step_v lowest_steps grid_settle hold_settle
    if {![info exists ::env(PYTHONPATH)] || $::env(PYTHONPATH) eq ""} {
        set ::env(PYTHONPATH) $::root
    } elseif {$::root ni [split $::env(PYTHONPATH) :]} {
        set ::env(PYTHONPATH) $::root:$::env(PYTHONPATH)
    }
    if {[catch {exec python3 -m model.ring_control $data --vdd $vdd --start $run_rise --wait $settle_wait \
                    --settled-from $settled_from --step-time $control_step_time --step-v $control_step_v \
                    --short-wait $grid_settle --short-wait $hold_settle 2>@1} output]} {
        error "control step measurement failed: $output"
    }
    set short [lmap wait [list $grid_settle $hold_settle] {format settle_error_%.0fns_pct [expr {$wait * 1e9}]}]
    set values [printed_values $output [list settled_mhz settle_error_pct control_tau_ns control_gain_mhz_per_v {*}$short]]
    dict set values power_w [expr {-[printed_value $text control_ivco] * $vdd}]
    dict set values grid_settle_error_pct [dict get $values [lindex $short 0]]
    dict set values hold_settle_error_pct [dict get $values [lindex $short 1]]
    set steps [expr {[printed_value $text control_points] / ($stop * [dict get $values settled_mhz] * 1e6)}]
    if {$steps < $lowest_steps} { set lowest_steps $steps }
    return $values
}

# vmid from the operating point, and both end bands at vmid, which scale the later steps and lengths.
# Their step is set for the fastest corner and their length for the slowest, so they also serve as
# the end bands' centres in the grid. Each end band runs in its own deck after its own operating point.
set ends {{400e6 180e6} {1500e6 700e6}}
set operating_point [join {"op" "let vmid_v = v(vmid)" "print vmid_v" {set vmid_value = "$&vmid_v"}} \n]
set text [lindex [run_groups [list [list bias [list \
    [list e00 "$operating_point\n[short_point e00 0 {$vmid_value} 1 {*}[lindex $ends 0]]"] \
    [list e15 "$operating_point\n[short_point e15 15 {$vmid_value} 1 {*}[lindex $ends 1]]"]] {} 2]]] 0]
set vmid [printed_value $text vmid_v]
if {$vmid < [lindex $window 0] || $vmid > [lindex $window 1]} {
    error "vmid $vmid V lies outside the control window"
}
set f_end0 [lindex [result $text e00] 0]
set f_end15 [lindex [result $text e15] 0]
set exponent [expr {log($f_end15 / $f_end0) / log(19.0 / 4.0)}]

proc guess {band vctrl} {
    global f_end0 exponent vmid
    set f [expr {$f_end0 * pow((4.0 + $band) / 4.0, $exponent)}]
    return [expr {$f * min(1.4, max(0.7, 1.0 + 0.4 * ($vctrl - $vmid)))}]
}

# the ring with its ring nodes' wire loads removed, for the ratio w that scales the range target
# before layout. The loads go back after the run, so later runs in the deck keep them.
set bare_capacitance 1e-20
proc bare_point {tag band vctrl f_loaded} {
    global wire_loads bare_capacitance
    set removed [lmap load $wire_loads {format "alter c.xvco.%s = %s" [lindex $load 0] $bare_capacitance}]
    set restored [lmap load $wire_loads {format "alter c.xvco.%s = %s" {*}$load}]
    # step for a ring up to 2.5 times as fast, length for the loaded one
    set run [short_point $tag $band $vctrl 1 [expr {2.5 * $f_loaded}] $f_loaded]
    return [join [list {*}$removed $run {*}$restored] \n]
}

if {$part eq "grid"} {
    set channel [open $netlist]
    set wire_loads [ring_wire_loads [read $channel]]
    close $channel

    # every band at the window's ends, the highest frequency with the divider counting there, and
    # the unit current with its slope against vctrl at the pump's mirror input
    set controls [list [lindex $window 0] $vmid [lindex $window 1]]
    set items {}
    for {set band 0} {$band < 16} {incr band} {
        foreach vctrl [list [lindex $window 0] [lindex $window 1]] index {0 2} {
            set tag [format g%02d%d $band $index]
            lappend items [list $tag [short_point $tag $band $vctrl 1 [guess $band $vctrl]]]
        }
    }

    set sweep {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend sweep [format %.2f [expr {0.45 + 0.05 * $k}]]
    }
    set lines [list "dc vcontrol 0.45 1.25 0.05" \
        "meas dc iu_mid find i(vpump) at=$vmid" "meas dc iu_low find i(vpump) at=[expr {$vmid - 0.05}]" \
        "meas dc iu_high find i(vpump) at=[expr {$vmid + 0.05}]"]
    foreach v $sweep k [lsearch -all $sweep *] {
        lappend lines "meas dc iu_sweep$k find i(vpump) at=$v"
    }
    set sweep_item [list sweep [join $lines \n] 800]

    # five fb edges after the settle need up to 5 N + 1 clock edges
    set settle $grid_settle
    set cycles 8
    set threshold [expr {$vdd / 2.0}]
    set lines [list [point top 15 $vdd 1.0 [guess 15 $vdd] [expr {5 * $modulus + 6 - $cycles}]] \
        "meas tran top_c1 when v(clk)=$threshold rise=1 td=$settle" \
        "meas tran top_c2 when v(clk)=$threshold rise=[expr {5 * $modulus + 1}] td=$settle" \
        "print top_c1 top_c2"]
    for {set k 1} {$k <= 5} {incr k} {
        lappend lines "meas tran top_f$k when v(fb)=$threshold rise=$k td=$settle" "print top_f$k"
    }
    lappend items [list top [join $lines \n]]
    incr transients
    set cycles 3

    # centres at vmid of the bands that the end bands' law puts around each target, so that the walk
    # below seldom needs a phase of its own. The law reads the middle bands 3 to 8% low, so two bands
    # below its nearest are taken.
    set predicted {}
    for {set band 0} {$band < 16} {incr band} {
        lappend predicted [guess $band $vmid]
    }
    set early_centres {}
    foreach target $targets {
        set band [nearest_band $predicted $target]
        foreach neighbour [list [expr {$band - 2}] [expr {$band - 1}] $band [expr {$band + 1}]] {
            if {$neighbour > 0 && $neighbour < 15 && $neighbour ni $early_centres} {
                lappend early_centres $neighbour
                set tag [format c%02d $neighbour]
                lappend items [list $tag [short_point $tag $neighbour $vmid 1 [guess $neighbour $vmid]]]
            }
        }
    }

    # the sweep goes last in its deck, because straight after an op ngspice needed gmin stepping at
    # every point of it (a minute a corner); after a transient it needs none
    lappend items $sweep_item

    set text [lindex [run_groups [list [list grid $items {} $workers {top_f1 top_f2 top_f3 top_f4 top_f5}]]] 0]
    set lows {}
    set highs {}
    for {set band 0} {$band < 16} {incr band} {
        lappend lows [lindex [result $text [format g%02d0 $band]] 0]
        lappend highs [lindex [result $text [format g%02d2 $band]] 0]
    }
    set measured [dict create 0 $f_end0 15 $f_end15]
    foreach band $early_centres {
        dict set measured $band [lindex [result $text [format c%02d $band]] 0]
    }
    set i_unit [printed_value $text iu_mid]
    set gain [expr {([printed_value $text iu_high] - [printed_value $text iu_low]) / 0.1}]
    set unit_currents [lmap k [lsearch -all $sweep *] {printed_value $text iu_sweep$k}]
    set f_max [lindex [result $text top] 0]
    set clock_period [expr {1.0 / [edge_frequency [printed_value $text top_c1] [printed_value $text top_c2] [expr {5 * $modulus}]]}]
    set fb_edges {}
    for {set k 1} {$k <= 5 && [has_printed_value $text top_f$k]} {incr k} {
        lappend fb_edges [printed_value $text top_f$k]
    }
    if {[llength $fb_edges] < 5} { set fb_edges {} }

    # centres at vmid only around each target, from the band the window ends point to, with walks
    # outwards until the nearest band has a measured neighbour on both sides
    set estimates [lmap low $lows high $highs {
        expr {$low + ($high - $low) * ($vmid - [lindex $window 0]) / ([lindex $window 1] - [lindex $window 0])}
    }]
    set wanted {}
    foreach target $targets {
        set band [nearest_band $estimates $target]
        lappend wanted [expr {max(0, $band - 1)}] $band [expr {min(15, $band + 1)}]
    }
    for {set pass 0} {$pass < 16} {incr pass} {
        set missing [lmap band [lsort -unique -integer $wanted] {
            if {[dict exists $measured $band]} continue
            set band
        }]
        if {$missing eq {}} { break }
        if {$pass == 15} { error "band centres around the targets did not close" }
        set items [lmap band $missing {
            set tag [format c%02d $band]
            list $tag [short_point $tag $band $vmid 1 [guess $band $vmid]]
        }]
        set text [lindex [run_groups [list [list centres$pass $items {} [expr {([llength $items] + 1) / 2}]]]] 0]
        foreach band $missing {
            dict set measured $band [lindex [result $text [format c%02d $band]] 0]
        }
        set wanted {}
        set listed [lsort -integer [dict keys $measured]]
        foreach target $targets {
            set band [lindex $listed [nearest_band [lmap known $listed {dict get $measured $known}] $target]]
            lappend wanted [expr {max(0, $band - 1)}] $band [expr {min(15, $band + 1)}]
        }
    }
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        if {[dict exists $measured $band]} {
            set curve($band) [list [lindex $lows $band] [dict get $measured $band] [lindex $highs $band]]
            lappend centres [dict get $measured $band]
        } else {
            lappend centres [lindex $estimates $band]
        }
    }
    print_figure low_mhz [expr {[lindex $lows 0] / 1e6}]
    print_figure high_mhz [expr {[lindex $highs 15] / 1e6}]
    print_figure overlap_pct [least_overlap_pct $lows $highs]
    print_figure band0_vmid_mhz [expr {[lindex $centres 0] / 1e6}]
    print_figure band15_vmid_mhz [expr {[lindex $centres 15] / 1e6}]
    print_figure vmid_v $vmid

    # the bands in use at 700 and 350 MHz get four more points, 0.1 V inside each end of the window and
    # 0.1 V either side of vmid
    set used {}
    set listed [lsort -integer [dict keys $measured]]
    foreach target $targets {
        lappend used [lindex $listed [nearest_band [lmap known $listed {dict get $measured $known}] $target]]
    }
    set extra [list [expr {[lindex $window 0] + 0.1}] [expr {$vmid - 0.1}] [expr {$vmid + 0.1}] [expr {[lindex $window 1] - 0.1}]]
    set items {}
    foreach band [lsort -unique -integer $used] {
        foreach vctrl $extra index {0 1 2 3} {
            set tag [format k%02d%d $band $index]
            lappend items [list $tag [short_point $tag $band $vctrl 1 [guess $band $vctrl]]]
        }
    }

    # supply pushing at 700 MHz, counted over eight cycles because the step is only 1%; the nominal
    # supply's frequency and the ring power come from the control step's settled window
    set settle $push_settle
    set cycles 8
    set chosen [lindex $used 0]
    set v700 [control_for $controls $curve($chosen) [lindex $targets 0] $vmid]
    set step [expr {$supply_step_pct / 100.0}]
    foreach tag {pl ph} supply [list [expr {1.0 - $step}] [expr {1.0 + $step}]] {
        lappend items [list $tag [point $tag $chosen $v700 $supply [lindex $targets 0]]]
    }

    # the same ring after a 5% drop of the supply, which a running tile must ride through in lock
    set drop [expr {1.0 - $supply_drop_pct / 100.0}]
    lappend items [list pd [point pd $chosen $v700 $drop [lindex $targets 0]]]
    incr transients 3
    set cycles 3

    # the divider at 30% above the ring's highest frequency, driven by a clean clock, and the control
    # step at 700 MHz, beside them
    set margin_clock_mhz [expr {1.3 * $f_max / 1e6}]
    set margin_folder [file join $dir divider_margin]
    file mkdir $margin_folder
    set margin_check [divider_check::count_deck $margin_folder $header $netlist $margin_clock_mhz]
    set control_job [control_deck $chosen $v700 [lindex $targets 0]]

    # the 700 MHz band and band 15 at vmid without the ring's wire loads
    set bare_items [list [list w700 [bare_point w700 $chosen $vmid [dict get $measured $chosen]]] \
        [list w15 [bare_point w15 15 $vmid $f_end15]]]
    set texts [run_groups [list [list supply $items {} [expr {max(1, $workers - 2)}]] [list bare $bare_items {} 1]] \
        [list [list [dict get $margin_check deck] [dict get $margin_check log]] [lrange $control_job 0 1]]]
    set text [lindex $texts 0]
    set bare_text [lindex $texts 1]
    set control_text [lindex $texts 3]
    set divider_margin_ok [divider_check::counted $margin_check]

    set control [control_figures $control_text [lindex $control_job 2] [lindex $control_job 3]]
    set f700 [expr {[dict get $control settled_mhz] * 1e6}]
    set power700 [dict get $control power_w]
    set f_minus [lindex [result $text pl] 0]
    set f_plus [lindex [result $text ph] 0]
    set f_drop [lindex [result $text pd] 0]
    foreach band [lsort -unique -integer $used] {
        lassign $controls v0 v3 v6
        lassign $curve($band) f0 f3 f6
        lassign $extra v1 v2 v4 v5
        lassign [lmap index {0 1 2 3} {lindex [result $text [format k%02d%d $band $index]] 0}] f1 f2 f4 f5
        set fine_controls($band) [list $v0 $v1 $v2 $v3 $v4 $v5 $v6]
        set fine_curve($band) [list $f0 $f1 $f2 $f3 $f4 $f5 $f6]
    }

    # figures
    set w_700 [wire_load_ratio [dict get $measured $chosen] [lindex [result $bare_text w700] 0]]
    set w_band15 [wire_load_ratio $f_end15 [lindex [result $bare_text w15] 0]]
    print_figure w_700 $w_700
    print_figure w_band15 $w_band15
    print_figure band15_vmid_target_ratio [range_target_ratio $f_end15 $w_band15]
    print_figure pushing_pct_per_pct [pushing_pct_per_pct $f_minus $f700 $f_plus $supply_step_pct]
    print_figure push_settle_ns [expr {$push_settle * 1e9}]
    print_figure supply_drop_pct $supply_drop_pct
    print_figure supply_drop_step_pct [supply_step_pct $f700 $f_drop]
    print_figure control_tau_ns [dict get $control control_tau_ns]
    print_figure control_gain_mhz_per_v [dict get $control control_gain_mhz_per_v]
    print_figure settle_error_pct [expr {abs([dict get $control settle_error_pct])}]
    print_figure settle_error_signed_pct [dict get $control settle_error_pct]
    print_figure settle_wait_ns [expr {$settle_wait * 1e9}]
    print_figure settled_read_ns [expr {$settled_from * 1e9}]
    print_figure grid_settle_ns [expr {$grid_settle * 1e9}]
    print_figure grid_settle_error_pct [dict get $control grid_settle_error_pct]
    print_figure hold_settle_ns [expr {$hold_settle * 1e9}]
    print_figure hold_settle_error_pct [dict get $control hold_settle_error_pct]
    # bands without a vmid run get their slope over the whole window only
    for {set band 0} {$band < 16} {incr band} {
        set tag [format b%02d $band]
        if {[info exists curve($band)]} {
            lassign [segment_slopes $controls $curve($band)] k_low k_high
            print_figure kvco_low_${tag}_mhz_per_v [expr {$k_low / 1e6}]
            print_figure kvco_high_${tag}_mhz_per_v [expr {$k_high / 1e6}]
            print_figure mid_${tag}_mhz [expr {[lindex $centres $band] / 1e6}]
        }
        set k_window [segment_slopes $window [list [lindex $lows $band] [lindex $highs $band]]]
        print_figure kvco_window_${tag}_mhz_per_v [expr {$k_window / 1e6}]
        print_figure ratio_$tag [expr {[lindex $highs $band] / [lindex $lows $band]}]
        print_figure low_${tag}_mhz [expr {[lindex $lows $band] / 1e6}]
        print_figure high_${tag}_mhz [expr {[lindex $highs $band] / 1e6}]
    }
    print_figure ratio_min [tcl::mathfunc::min {*}[lmap low $lows high $highs {expr {$high / $low}}]]

    # every simulated point of every band, for the tuning-curve plot (model/plot_tuning.py)
    set rows [list band,vctrl_v,frequency_hz]
    for {set band 0} {$band < 16} {incr band} {
        set points [dict create [lindex $window 0] [lindex $lows $band] [lindex $window 1] [lindex $highs $band]]
        if {[dict exists $measured $band]} { dict set points $vmid [dict get $measured $band] }
        if {[info exists fine_controls($band)]} {
            foreach vctrl $fine_controls($band) f $fine_curve($band) { dict set points $vctrl $f }
        }
        foreach vctrl [lsort -real [dict keys $points]] {
            lappend rows [format %d,%.4f,%.6e $band $vctrl [dict get $points $vctrl]]
        }
    }
    write_file [file join $dir tuning_curves.csv] [join $rows \n]\n
    foreach target $targets tag {700 350} band $used {
        set slopes [segment_slopes $fine_controls($band) $fine_curve($band)]
        set k_mid [expr {([lindex $slopes 2] + [lindex $slopes 3]) / 2.0}]
        print_figure band_$tag $band %d
        print_figure kvco_${tag}_low_mhz_per_v [expr {[lindex $slopes 0] / 1e6}]
        print_figure kvco_${tag}_mid_mhz_per_v [expr {$k_mid / 1e6}]
        print_figure kvco_${tag}_high_mhz_per_v [expr {[lindex $slopes end] / 1e6}]
        print_figure kvco_spread_${tag}_pct [spread_pct $slopes $k_mid]
    }
    print_figure gain_ua_per_v [expr {$gain * 1e6}]
    print_figure i_unit_vmid_ua [expr {$i_unit * 1e6}]
    puts "unit current at vctrl [join $sweep { }] V:"
    puts "  [join [lmap current $unit_currents {format %.3f [expr {$current * 1e6}]}] { }] uA"
    print_figure vctrl_700_v $v700
    print_figure f_700_mhz [expr {$f700 / 1e6}]
    print_figure ring_power_mw [expr {$power700 * 1e3}]
    print_figure ring_max_mhz [expr {$f_max / 1e6}]
    print_figure divider_counts_ok [counts_ok $fb_edges $clock_period $modulus] %d
    print_figure divider_margin_clock_mhz $margin_clock_mhz
    print_figure divider_counts_with_margin $divider_margin_ok %d
}

# band hold: the band the search would pick for each target at one extreme of temperature and
# supply, checked at the other. Each extreme runs in its own decks under its own .temp; those at
# each temperature also hold the 700 MHz band at vmid and this corner's supply, for the drift.
# The guesses come from this corner's temperature, so the step keeps a wider margin here. Where
# centres at this extreme are known, each guess is scaled by the measured over the guessed centre of
# the nearest measured band, because a band at the bottom of the window at 125 C ran too slow for the
# length its unscaled guess gave (fast corner).
proc extreme_group {side points count {known {}}} {
    global vdd vmid margin extremes
    lassign [dict get $extremes $side] temperature supply_v
    set scale [expr {$supply_v / $vdd}]
    set kept $margin
    set margin 1.35
    set items {}
    foreach item $points {
        lassign $item tag band vctrl supply
        if {$supply eq {}} { set supply $scale }
        if {$vctrl eq "vmid"} { set vctrl [expr {$vmid * $supply}] }
        set f [guess $band $vctrl]
        if {[dict size $known] > 0} {
            set nearest [lindex [lsort -integer [dict keys $known]] 0]
            dict for {measured f_measured} $known {
                if {abs($measured - $band) < abs($nearest - $band)} { set nearest $measured }
            }
            set f [expr {$f * [dict get $known $nearest] / [guess $nearest [expr {$vmid * $scale}]]}]
        }
        lappend items [list ${side}_$tag [short_point ${side}_$tag $band $vctrl $supply $f]]
    }
    set margin $kept
    return [list $side $items $temperature $count]
}

# extreme groups run at once; a dict of side, then tag, to frequency
proc extreme_runs {name groups} {
    set found [dict create]
    foreach group $groups text [run_groups [lmap group $groups {lset group 0 ${name}_[lindex $group 0]}]] {
        lassign $group side items
        foreach item $items {
            set tag [lindex $item 0]
            dict set found $side [string range $tag [string length $side]+1 end] [lindex [result $text $tag] 0]
        }
    }
    return $found
}

# the bands more for each target not yet bracketed by the measured centres. Beyond the measured
# range they reach the band that the end bands' law predicts from the nearest centre, and in a gap
# they are the two bands predicted around the target, so one pass serves where the extreme moves the
# target by several bands.
proc walk {bands} {
    global targets exponent
    set more {}
    foreach target $targets {
        set listed [lsort -integer [dict keys $bands]]
        set below {}
        set above {}
        foreach band $listed {
            if {[dict get $bands $band] <= $target} { set below $band }
            if {[dict get $bands $band] >= $target && $above eq {}} { set above $band }
        }
        if {$below eq {} && [lindex $listed 0] > 0} {
            set first [lindex $listed 0]
            set reach [expr {(4.0 + $first) * pow($target / [dict get $bands $first], 1.0 / $exponent) - 4.0}]
            for {set band [expr {max(0, min($first - 1, int(floor($reach))))}]} {$band < $first} {incr band} {
                lappend more $band
            }
        } elseif {$above eq {} && [lindex $listed end] < 15} {
            set last [lindex $listed end]
            set reach [expr {(4.0 + $last) * pow($target / [dict get $bands $last], 1.0 / $exponent) - 4.0}]
            for {set band [expr {$last + 1}]} {$band <= min(15, max($last + 1, int(ceil($reach))))} {incr band} {
                lappend more $band
            }
        } elseif {$below ne {} && $above ne {} && $above > $below + 1} {
            set f_below [dict get $bands $below]
            set f_above [dict get $bands $above]
            set nearer [expr {$target / $f_below < $f_above / $target ? $below : $above}]
            set reach [expr {(4.0 + $nearer) * pow($target / [dict get $bands $nearer], 1.0 / $exponent) - 4.0}]
            set first [expr {max($below + 1, min($above - 1, int(floor($reach))))}]
            for {set band $first} {$band <= min($above - 1, $first + 1)} {incr band} {
                lappend more $band
            }
        }
    }
    return [lsort -unique -integer $more]
}

if {$part eq "hold"} {
    set extremes [dict create hot $hot cold $cold]
    set short_settle $hold_settle
    # one spare cycle after the count: at the extremes' margin every count of the CI run of b7fcb8a would
    # still have ended at least 0.97 ring cycles before the stop
    set short_spare 1.0

    # centres at vmid of the bands either side of each target's band at this corner, from the end
    # bands only, at both extremes; walks outwards follow until every target is bracketed
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        lappend centres [guess $band $vmid]
    }
    set chosen [nearest_band $centres [lindex $targets 0]]
    set wanted {}
    foreach target $targets {
        set band [nearest_band $centres $target]
        lappend wanted [expr {max(0, $band - 1)}] $band [expr {min(15, $band + 1)}]
    }
    # where the corner's own supply is the extreme's (slow cold, fast hot), the centre run of the
    # chosen band is the drift run
    set count [expr {$workers / 2}]
    set groups {}
    foreach side {hot cold} {
        set points [lmap band [lsort -unique -integer $wanted] {list c$band $band vmid}]
        if {abs([lindex [dict get $extremes $side] 1] - $vdd) > 1e-6} {
            lappend points [list drift $chosen vmid 1.0]
        }
        lappend groups [extreme_group $side $points $count]
    }
    set found [extreme_runs centres $groups]
    foreach side {hot cold} {
        set bands($side) [dict create]
        foreach band [lsort -unique -integer $wanted] {
            dict set bands($side) $band [dict get $found $side c$band]
        }
        set drift($side) [dict get $found $side [expr {[dict exists $found $side drift] ? "drift" : "c$chosen"}]]
    }
    for {set pass 0} {$pass < 15} {incr pass} {
        set groups {}
        foreach side {hot cold} {
            set more [walk $bands($side)]
            if {$more ne {}} {
                lappend groups [extreme_group $side [lmap band $more {list c$band $band vmid}] $count]
            }
        }
        if {$groups eq {}} { break }
        set found [extreme_runs walk$pass $groups]
        foreach side [dict keys $found] {
            dict for {tag f} [dict get $found $side] {
                dict set bands($side) [string range $tag 1 end] $f
            }
        }
    }

    # each band the search may keep at one extreme, at both ends of the window at the other
    set picked [dict create hot {} cold {}]
    foreach target $targets tag {700 350} {
        foreach side {hot cold} {
            set choice($side,$tag) [search_candidates $bands($side) $target]
            dict lappend picked $side {*}$choice($side,$tag)
        }
    }
    set groups {}
    foreach side {cold hot} other {hot cold} {
        set points {}
        foreach band [lsort -unique -integer [dict get $picked $other]] {
            lappend points [list w${band}0 $band [lindex $window 0]] [list w${band}1 $band [lindex $window 1]]
        }
        lappend groups [extreme_group $side $points $count $bands($side)]
    }
    set found [extreme_runs windows $groups]
    foreach target $targets tag {700 350} {
        set least {}
        foreach side {hot cold} other {cold hot} {
            foreach band $choice($side,$tag) {
                set edges [list [dict get $found $other w${band}0] [dict get $found $other w${band}1]]
                set margin_pct [window_margin_pct {*}$edges $target]
                if {$least eq {} || $margin_pct < $least} { set least $margin_pct }
            }
        }
        set hold($tag) $least
    }

    print_figure band_hold_margin_700_pct $hold(700)
    print_figure band_hold_margin_350_pct $hold(350)
    print_figure band_hold_margin_pct [expr {min($hold(700), $hold(350))}]
    puts "bands the search may keep for 700 MHz: $choice(hot,700) hot, $choice(cold,700) cold;\
     for 350 MHz: $choice(hot,350) hot, $choice(cold,350) cold"
    print_figure centre_cold_mhz [expr {$drift(cold) / 1e6}]
    print_figure centre_hot_mhz [expr {$drift(hot) / 1e6}]
    print_figure centre_drift_pct [centre_drift_pct $drift(cold) $drift(hot)]
}

foreach phase $phases {
    lassign $phase name decks seconds
    puts [format "phase %s: %d decks, %.1f s" $name $decks $seconds]
}
print_figure cpu_s $deck_seconds %.1f
print_figure transients $transients %d
print_figure steps_per_cycle_min $lowest_steps
print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
