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
set settle 20e-9
set cycles 8
set steps_per_cycle 50
set margin 1.35
set modulus 7
set supply_step_pct 1.0
set target 700e6

set runs [dict create]
set lowest_steps 1e9

# bias: vmid, and the unit current with its slope against vctrl at the pump's mirror input
set text [run_deck bias [join {
    "op"
    "let vmid_v = v(vmid)"
    "let v_low = vmid_v - 0.05"
    "let v_high = vmid_v + 0.05"
    "print vmid_v"
    "set vmid_value = \"$&vmid_v\""
    "set low_value = \"$&v_low\""
    "set high_value = \"$&v_high\""
    "dc vcontrol 0.3 1.4 0.005"
    "meas dc iu_mid find i(vpump) at=$vmid_value"
    "meas dc iu_low find i(vpump) at=$low_value"
    "meas dc iu_high find i(vpump) at=$high_value"
    "print iu_mid iu_low iu_high"
} \n]]
set vmid [log_value $text vmid_v]
set i_unit [log_value $text iu_mid]
set gain [expr {([log_value $text iu_high] - [log_value $text iu_low]) / 0.1}]
if {$vmid < [lindex $window 0] || $vmid > [lindex $window 1]} {
    error "vmid $vmid V lies outside the control window"
}

# both end bands at vmid, from wide guesses, to scale the grid's steps and lengths
set text [run_deck ends [join [list \
    [point e00 0 $vmid 1 300e6 6] \
    [point e15 15 $vmid 1 1000e6 2]] \n]]
set f_end0 [lindex [result $text e00] 0]
set f_end15 [lindex [result $text e15] 0]
set exponent [expr {log($f_end15 / $f_end0) / log(19.0 / 4.0)}]

proc guess {band vctrl} {
    global f_end0 exponent vmid
    set f [expr {$f_end0 * pow((4.0 + $band) / 4.0, $exponent)}]
    return [expr {$f * min(1.4, max(0.7, 1.0 + 0.35 * ($vctrl - $vmid)))}]
}

# every band at five control voltages
set controls [list [lindex $window 0] [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}] [lindex $window 1]]
set lines {}
for {set band 0} {$band < 16} {incr band} {
    foreach vctrl $controls index {0 1 2 3 4} {
        lappend lines [point [format g%02d%d $band $index] $band $vctrl 1 [guess $band $vctrl]]
    }
}
set text [run_deck grid [join $lines \n]]
set lows {}
set highs {}
set centres {}
for {set band 0} {$band < 16} {incr band} {
    set curve($band) {}
    foreach index {0 1 2 3 4} {
        lappend curve($band) [lindex [result $text [format g%02d%d $band $index]] 0]
    }
    lappend lows [lindex $curve($band) 0]
    lappend centres [lindex $curve($band) 2]
    lappend highs [lindex $curve($band) 4]
}

# supply pushing and ring power at 700 MHz; the highest frequency, with the divider counting there
set chosen [nearest_band $centres $target]
set v700 [control_for $controls $curve($chosen) $target $vmid]
set step [expr {$supply_step_pct / 100.0}]
set lines [list \
    [point p0 $chosen $v700 1.0 $target] \
    [point pl $chosen $v700 [expr {1.0 - $step}] $target] \
    [point ph $chosen $v700 [expr {1.0 + $step}] $target] \
    [point top 15 $vdd 1.0 [guess 15 $vdd] [expr {6 * $modulus}]]]
set threshold [expr {$vdd / 2.0}]
lappend lines "meas tran top_c1 when v(clk)=$threshold rise=1 td=$settle"
lappend lines "meas tran top_c2 when v(clk)=$threshold rise=[expr {5 * $modulus + 1}] td=$settle"
lappend lines "print top_c1 top_c2"
for {set k 1} {$k <= 5} {incr k} {
    lappend lines "meas tran top_f$k when v(fb)=$threshold rise=$k td=$settle"
    lappend lines "print top_f$k"
}
set text [run_deck supply [join $lines \n] {top_f}]
lassign [result $text p0] f700 power700
set f_minus [lindex [result $text pl] 0]
set f_plus [lindex [result $text ph] 0]
set f_max [lindex [result $text top] 0]
set clock_period [expr {1.0 / [edge_frequency [log_value $text top_c1] [log_value $text top_c2] [expr {5 * $modulus}]]}]
set fb_edges {}
for {set k 1} {$k <= 5 && [has_log_value $text top_f$k]} {incr k} {
    lappend fb_edges [log_value $text top_f$k]
}
if {[llength $fb_edges] < 5} { set fb_edges {} }

# figures
print_figure low_mhz [expr {[lindex $lows 0] / 1e6}]
print_figure high_mhz [expr {[lindex $highs 15] / 1e6}]
print_figure overlap_pct [least_overlap_pct $lows $highs]
print_figure pushing_pct_per_pct [pushing_pct_per_pct $f_minus $f700 $f_plus $supply_step_pct]
print_figure band0_vmid_mhz [expr {[lindex $centres 0] / 1e6}]
print_figure band15_vmid_mhz [expr {[lindex $centres 15] / 1e6}]
print_figure vmid_v $vmid
for {set band 0} {$band < 16} {incr band} {
    set tag [format b%02d $band]
    set f_below [lindex $curve($band) 1]
    set f_above [lindex $curve($band) 3]
    print_figure kvco_${tag}_mhz_per_v [expr {($f_above - $f_below) / 0.4 / 1e6}]
    print_figure ratio_$tag [expr {[lindex $highs $band] / [lindex $lows $band]}]
    print_figure low_${tag}_mhz [expr {[lindex $lows $band] / 1e6}]
    print_figure mid_${tag}_mhz [expr {[lindex $centres $band] / 1e6}]
    print_figure high_${tag}_mhz [expr {[lindex $highs $band] / 1e6}]
}
print_figure gain_ua_per_v [expr {$gain * 1e6}]
print_figure i_unit_vmid_ua [expr {$i_unit * 1e6}]
print_figure band_700 $chosen %d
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
print_figure steps_per_cycle_min $lowest_steps
print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
