set here [file dirname [file normalize [info script]]]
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
set targets {700e6 350e6}
set hot {125 1.89}
set cold {-40 1.71}

# the band hold runs as its own bench (argument hold), so each stays inside its time-out
set part [expr {[llength $argv] ? [lindex $argv 0] : "grid"}]
if {$part ni {grid hold}} { error "unknown part $part" }

set runs [dict create]
set lowest_steps 1e9
set transients 0

# the bias lines take up the ring's kickback with a time constant near 15 ns. A count from 30 ns reads
# within 0.15% of one from 40 ns (slow, -40 C, bands 0, 8 and 15 at both window ends), so the grid
# and the band hold settle for 30 ns; pushing keeps 40 ns.
set cycles 3
set short_settle 30e-9
proc short_point {tag band vctrl supply f_guess} {
    global settle short_settle transients
    set settle $short_settle
    incr transients
    return [point $tag $band $vctrl $supply $f_guess]
}

# bias: vmid, and for the grid the unit current with its slope against vctrl at the pump's mirror input.
# Every point of the sweep needs gmin stepping, so the hold, which needs only vmid, skips it.
set sweep {}
for {set k 0} {$k <= 16} {incr k} {
    lappend sweep [format %.2f [expr {0.45 + 0.05 * $k}]]
}
set lines [list "op" "let vmid_v = v(vmid)" "let v_low = vmid_v - 0.05" "let v_high = vmid_v + 0.05" "print vmid_v" \
    "set vmid_value = \"\$&vmid_v\"" "set low_value = \"\$&v_low\"" "set high_value = \"\$&v_high\""]
if {$part eq "grid"} {
    lappend lines "dc vcontrol 0.45 1.25 0.05" \
        "meas dc iu_mid find i(vpump) at=\$vmid_value" "meas dc iu_low find i(vpump) at=\$low_value" \
        "meas dc iu_high find i(vpump) at=\$high_value"
    set k 0
    foreach v $sweep {
        lappend lines "meas dc iu_sweep$k find i(vpump) at=$v"
        incr k
    }
}
set text [run_deck bias [join $lines \n]]
set vmid [printed_value $text vmid_v]
if {$part eq "grid"} {
    set i_unit [printed_value $text iu_mid]
    set gain [expr {([printed_value $text iu_high] - [printed_value $text iu_low]) / 0.1}]
    set unit_currents {}
    for {set k 0} {$k < [llength $sweep]} {incr k} {
        lappend unit_currents [printed_value $text iu_sweep$k]
    }
}
if {$vmid < [lindex $window 0] || $vmid > [lindex $window 1]} {
    error "vmid $vmid V lies outside the control window"
}

# both end bands at vmid, from wide guesses, to scale the grid's steps and lengths
set text [run_deck ends [join [list [short_point e00 0 $vmid 1 300e6] [short_point e15 15 $vmid 1 1000e6]] \n]]
set f_end0 [lindex [result $text e00] 0]
set f_end15 [lindex [result $text e15] 0]
set exponent [expr {log($f_end15 / $f_end0) / log(19.0 / 4.0)}]

proc guess {band vctrl} {
    global f_end0 exponent vmid
    set f [expr {$f_end0 * pow((4.0 + $band) / 4.0, $exponent)}]
    return [expr {$f * min(1.4, max(0.7, 1.0 + 0.4 * ($vctrl - $vmid)))}]
}

if {$part eq "grid"} {
    # every band at the window's ends, and the end bands at vmid
    set controls [list [lindex $window 0] $vmid [lindex $window 1]]
    set lines {}
    for {set band 0} {$band < 16} {incr band} {
        foreach vctrl $controls index {0 1 2} {
            if {$index == 1 && $band != 0 && $band != 15} { continue }
            lappend lines [short_point [format g%02d%d $band $index] $band $vctrl 1 [guess $band $vctrl]]
        }
    }
    set text [run_deck grid [join $lines \n]]
    set lows {}
    set highs {}
    set measured [dict create]
    for {set band 0} {$band < 16} {incr band} {
        lappend lows [lindex [result $text [format g%02d0 $band]] 0]
        lappend highs [lindex [result $text [format g%02d2 $band]] 0]
    }
    foreach band {0 15} {
        dict set measured $band [lindex [result $text [format g%02d1 $band]] 0]
    }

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
        set lines [lmap band $missing {
            short_point [format c%02d $band] $band $vmid 1 [guess $band $vmid]
        }]
        set text [run_deck centres$pass [join $lines \n]]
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
    # 0.1 V either side of vmid; they run in the supply deck
    set used {}
    set listed [lsort -integer [dict keys $measured]]
    foreach target $targets {
        lappend used [lindex $listed [nearest_band [lmap known $listed {dict get $measured $known}] $target]]
    }
    set extra [list [expr {[lindex $window 0] + 0.1}] [expr {$vmid - 0.1}] [expr {$vmid + 0.1}] [expr {[lindex $window 1] - 0.1}]]
    set lines {}
    foreach band [lsort -unique -integer $used] {
        foreach vctrl $extra index {0 1 2 3} {
            lappend lines [short_point [format k%02d%d $band $index] $band $vctrl 1 [guess $band $vctrl]]
        }
    }
    set kvco_lines $lines

    # supply pushing and ring power at 700 MHz, counted over eight cycles because the step is only 1%;
    # then the highest frequency, with the divider counting there
    set settle 40e-9
    set cycles 8
    set chosen [lindex $used 0]
    set v700 [control_for $controls $curve($chosen) [lindex $targets 0] $vmid]
    set step [expr {$supply_step_pct / 100.0}]
    set lines [concat $kvco_lines [list \
        [point p0 $chosen $v700 1.0 [lindex $targets 0]] \
        [point pl $chosen $v700 [expr {1.0 - $step}] [lindex $targets 0]] \
        [point ph $chosen $v700 [expr {1.0 + $step}] [lindex $targets 0]] \
        [point top 15 $vdd 1.0 [guess 15 $vdd] [expr {6 * $modulus}]]]]
    incr transients 4
    set threshold [expr {$vdd / 2.0}]
    lappend lines "meas tran top_c1 when v(clk)=$threshold rise=1 td=$settle"
    lappend lines "meas tran top_c2 when v(clk)=$threshold rise=[expr {5 * $modulus + 1}] td=$settle"
    lappend lines "print top_c1 top_c2"
    for {set k 1} {$k <= 5} {incr k} {
        lappend lines "meas tran top_f$k when v(fb)=$threshold rise=$k td=$settle"
        lappend lines "print top_f$k"
    }
    set text [run_deck supply [join $lines \n] {top_f1 top_f2 top_f3 top_f4 top_f5}]
    lassign [result $text p0] f700 power700
    set f_minus [lindex [result $text pl] 0]
    set f_plus [lindex [result $text ph] 0]
    set f_max [lindex [result $text top] 0]
    set clock_period [expr {1.0 / [edge_frequency [printed_value $text top_c1] [printed_value $text top_c2] [expr {5 * $modulus}]]}]
    set fb_edges {}
    for {set k 1} {$k <= 5 && [has_printed_value $text top_f$k]} {incr k} {
        lappend fb_edges [printed_value $text top_f$k]
    }
    if {[llength $fb_edges] < 5} { set fb_edges {} }
    set cycles 3
    foreach band [lsort -unique -integer $used] {
        lassign $controls v0 v3 v6
        lassign $curve($band) f0 f3 f6
        lassign $extra v1 v2 v4 v5
        lassign [lmap index {0 1 2 3} {lindex [result $text [format k%02d%d $band $index]] 0}] f1 f2 f4 f5
        set fine_controls($band) [list $v0 $v1 $v2 $v3 $v4 $v5 $v6]
        set fine_curve($band) [list $f0 $f1 $f2 $f3 $f4 $f5 $f6]
    }

    # figures
    print_figure pushing_pct_per_pct [pushing_pct_per_pct $f_minus $f700 $f_plus $supply_step_pct]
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
    # the divider at 30% above the ring's highest frequency, driven by a clean clock
    set margin_clock_mhz [expr {1.3 * $f_max / 1e6}]
    set margin_folder [file join $dir divider_margin]
    file mkdir $margin_folder
    print_figure divider_margin_clock_mhz $margin_clock_mhz
    print_figure divider_counts_with_margin [divider_check::counts_right $margin_folder $header $netlist $margin_clock_mhz] %d
}

# band hold: the band the search would pick for each target at one extreme of temperature and
# supply, checked at the other. Each extreme runs in its own decks under its own .temp; the deck
# at each temperature also holds the 700 MHz band at vmid and this corner's supply, for the drift.
proc extreme_runs {name extreme points} {
    global vdd vmid margin
    lassign $extreme temperature supply_v
    set scale [expr {$supply_v / $vdd}]
    # the guesses come from this corner's temperature, so the step keeps a wider margin here
    set kept $margin
    set margin 1.35
    set lines {}
    foreach item $points {
        lassign $item tag band vctrl supply
        if {$supply eq {}} { set supply $scale }
        if {$vctrl eq "vmid"} { set vctrl [expr {$vmid * $supply}] }
        lappend lines [short_point $tag $band $vctrl $supply [guess $band $vctrl]]
    }
    set margin $kept
    set text [run_deck $name [join $lines \n] {} $temperature]
    set found [dict create]
    foreach item $points {
        dict set found [lindex $item 0] [lindex [result $text [lindex $item 0]] 0]
    }
    return $found
}

# centres at vmid of the bands either side of each target's band at this corner, with walks
# outwards until every target is bracketed
proc hold_centres {name extreme} {
    global centres targets chosen
    set wanted {}
    foreach target $targets {
        set band [nearest_band $centres $target]
        lappend wanted [expr {max(0, $band - 1)}] $band [expr {min(15, $band + 1)}]
    }
    set points [lmap band [lsort -unique -integer $wanted] {list c$band $band vmid}]
    lappend points [list drift $chosen vmid 1.0]
    set found [extreme_runs ${name}_centres $extreme $points]
    set bands [dict create]
    foreach band [lsort -unique -integer $wanted] {
        dict set bands $band [dict get $found c$band]
    }
    for {set pass 0} {$pass < 15} {incr pass} {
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
                lappend more [expr {[lindex $listed 0] - 1}]
            } elseif {$above eq {} && [lindex $listed end] < 15} {
                lappend more [expr {[lindex $listed end] + 1}]
            } elseif {$below ne {} && $above ne {} && $above > $below + 1} {
                lappend more [expr {$below + 1}]
            }
        }
        if {$more eq {}} { break }
        set extra [extreme_runs ${name}_walk$pass $extreme [lmap band [lsort -unique $more] {list c$band $band vmid}]]
        foreach band [lsort -unique $more] {
            dict set bands $band [dict get $extra c$band]
        }
    }
    return [list $bands [dict get $found drift]]
}

proc hold_windows {name extreme bands} {
    global window
    set points {}
    foreach band $bands {
        lappend points [list w${band}0 $band [lindex $window 0]] [list w${band}1 $band [lindex $window 1]]
    }
    set found [extreme_runs ${name}_windows $extreme $points]
    set edges [dict create]
    foreach band $bands {
        dict set edges $band [list [dict get $found w${band}0] [dict get $found w${band}1]]
    }
    return $edges
}

if {$part eq "hold"} {
    # band centres at this corner from the end bands only; the walk below measures the real ones
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        lappend centres [guess $band $vmid]
    }
    set chosen [nearest_band $centres [lindex $targets 0]]
    lassign [hold_centres hold_hot $hot] hot_centres centre_hot
    lassign [hold_centres hold_cold $cold] cold_centres centre_cold
    set picked_hot {}
    set picked_cold {}
    foreach target $targets tag {700 350} {
        set choice_hot($tag) [search_candidates $hot_centres $target]
        set choice_cold($tag) [search_candidates $cold_centres $target]
        lappend picked_hot {*}$choice_hot($tag)
        lappend picked_cold {*}$choice_cold($tag)
    }
    set at_cold [hold_windows hold_cold $cold [lsort -unique -integer $picked_hot]]
    set at_hot [hold_windows hold_hot $hot [lsort -unique -integer $picked_cold]]
    foreach target $targets tag {700 350} {
        set least {}
        foreach band $choice_hot($tag) {
            set margin_pct [window_margin_pct {*}[dict get $at_cold $band] $target]
            if {$least eq {} || $margin_pct < $least} { set least $margin_pct }
        }
        foreach band $choice_cold($tag) {
            set margin_pct [window_margin_pct {*}[dict get $at_hot $band] $target]
            if {$margin_pct < $least} { set least $margin_pct }
        }
        set hold($tag) $least
    }

    print_figure band_hold_margin_700_pct $hold(700)
    print_figure band_hold_margin_350_pct $hold(350)
    print_figure band_hold_margin_pct [expr {min($hold(700), $hold(350))}]
    puts "bands the search may keep for 700 MHz: $choice_hot(700) hot, $choice_cold(700) cold;\
     for 350 MHz: $choice_hot(350) hot, $choice_cold(350) cold"
    print_figure centre_cold_mhz [expr {$centre_cold / 1e6}]
    print_figure centre_hot_mhz [expr {$centre_hot / 1e6}]
    print_figure centre_drift_pct [centre_drift_pct $centre_cold $centre_hot]
}

print_figure transients $transients %d
print_figure steps_per_cycle_min $lowest_steps
print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
