# block measurements for the loop model, shared by the model and loop benches
# measure_blocks writes the raw figures to blocks.txt and fits them into model.json with model/fit.py

namespace eval model_blocks {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable window {0.45 1.25}
    variable fref 50e6
    variable phase_errors {-0.3e-9 0.3e-9}
    variable window_probe 2e-9
    variable targets {350e6 700e6}
    variable decks 0
}

source [file join $model_blocks::root benches lib spice.tcl]
source [file join $model_blocks::root benches tuning figures.tcl]
source [file join $model_blocks::root benches tuning oscillator.tcl]

proc model_blocks::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_blocks::stdcells {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $path]} { error "cannot read $path" }
    return $path
}

# the corner's temperature as the header sets it
proc model_blocks::header_temperature {header} {
    if {![regexp -line -nocase {^\s*\.temp\s+([-+0-9.eE]+)} [read_text $header] -> temp]} {
        error "$header sets no .temp"
    }
    return $temp
}

# a plain deck in dir from a circuit file and control lines
proc model_blocks::deck {dir name title circuit control {cells 0}} {
    upvar 1 header header netlist netlist
    set lines [list "* $title" ".include $header" ".include $netlist"]
    if {$cells} { lappend lines ".include [stdcells]" }
    lappend lines [read_text [file join $model_blocks::here $circuit]]
    lappend lines ".control" "set num_threads=1" $control ".endc" ".end"
    set path [file join $dir $name.cir]
    write_file $path [join $lines \n]\n

    # a gmin stepping that fails before source stepping succeeds is only a warning
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $path >& $log} message]
    cd $here
    if {$failed} { error "ngspice failed on $path: $message" }
    set text [read_text $log]
    set failures [log_failures $text {{gmin stepping failed}}]
    if {[llength $failures] > 0} { error "$name: ngspice reported '[lindex $failures 0]' (see $log)" }
    return $text
}

proc model_blocks::guess {band vctrl} {
    variable f_end0
    variable exponent
    variable vmid
    set f [expr {$f_end0 * pow((4.0 + $band) / 4.0, $exponent)}]
    return [expr {$f * min(1.4, max(0.7, 1.0 + 0.35 * ($vctrl - $vmid)))}]
}

proc model_blocks::predicted_below {target} {
    variable vmid
    set below 0
    for {set band 0} {$band < 15} {incr band} {
        if {[guess $band $vmid] <= $target} { set below $band }
    }
    return $below
}

proc measure_blocks {dir header netlist vdd} {
    # the tuning procedures work on these globals
    global circuit settle cycles steps_per_cycle margin runs lowest_steps
    set dir [file normalize $dir]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "supply $vdd is not a positive number" }
    file mkdir $dir
    set ::dir $dir
    set ::header $header
    set ::netlist $netlist
    set ::vdd $vdd
    set circuit [model_blocks::read_text [file join $model_blocks::here ring.cir]]
    set settle 20e-9
    set cycles 5
    set steps_per_cycle 50
    set margin 1.35
    set runs [dict create]
    set lowest_steps 1e9
    lassign $model_blocks::window low high
    set figures [list "temp_c = [model_blocks::header_temperature $header]" "vdd_v = $vdd" \
        "fref_hz = $model_blocks::fref" "window_v = $low $high"]

    # vmid, and the unit current into the pump's mirror at the grid's control voltages
    set text [run_deck model_bias "op\nlet vmid_v = v(vmid)\nprint vmid_v"]
    set vmid [log_value $text vmid_v]
    if {$vmid <= $low || $vmid >= $high} { error "vmid $vmid V lies outside the control window" }
    set model_blocks::vmid $vmid
    set controls [list $low [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}] $high]
    set lines {}
    foreach v $controls index {0 1 2 3 4} {
        lappend lines "alter vcontrol dc=$v" "op" "let iu$index = i(vpump)" "print iu$index"
    }
    set text [run_deck model_unit [join $lines \n]]
    set currents {}
    foreach index {0 1 2 3 4} { lappend currents [log_value $text iu$index] }
    lappend figures "vmid_v = $vmid" "band_vctrl_v = $controls" "unit_current_vctrl_v = $controls" \
        "unit_current_a = $currents"

    # both end bands at vmid scale the grid's steps and lengths
    set text [run_deck model_ends [join [list \
        [point e00 0 $vmid 1 300e6] \
        [point e15 15 $vmid 1 1000e6]] \n]]
    set model_blocks::f_end0 [lindex [result $text e00] 0]
    set f_end15 [lindex [result $text e15] 0]
    set model_blocks::exponent [expr {log($f_end15 / $model_blocks::f_end0) / log(19.0 / 4.0)}]

    # the bands on either side of each target at five control voltages; the band law from the end bands
    # picks them, and a pair that does not straddle its target at vmid is moved by one band
    set measured [dict create]
    foreach target $model_blocks::targets {
        set below [model_blocks::predicted_below $target]
        for {set attempt 0} {$attempt < 3} {incr attempt} {
            set pair [list $below [expr {$below + 1}]]
            set fresh {}
            set lines {}
            foreach band $pair {
                if {[dict exists $measured $band]} { continue }
                lappend fresh $band
                foreach vctrl $controls index {0 1 2 3 4} {
                    lappend lines [point [format g%02d%d $band $index] $band $vctrl 1 [model_blocks::guess $band $vctrl]]
                }
            }
            if {[llength $fresh] > 0} {
                set text [run_deck model_bands_[incr model_blocks::decks] [join $lines \n]]
                foreach band $fresh {
                    set curve {}
                    foreach index {0 1 2 3 4} {
                        lappend curve [lindex [result $text [format g%02d%d $band $index]] 0]
                    }
                    dict set measured $band $curve
                }
            }
            set low_centre [lindex [dict get $measured $below] 2]
            set high_centre [lindex [dict get $measured [expr {$below + 1}]] 2]
            if {$low_centre > $target && $below > 0} {
                incr below -1
            } elseif {$high_centre < $target && $below < 14} {
                incr below
            } else {
                break
            }
        }
    }
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        lappend centres [expr {[model_blocks::guess $band $vmid]}]
    }
    dict for {band curve} $measured {
        lset centres $band [lindex $curve 2]
    }
    lappend figures "measured_bands = [lsort -integer [dict keys $measured]]"
    dict for {band curve} $measured {
        lappend figures "band_frequency_hz_$band = $curve"
    }
    lappend figures "band_end_vmid_hz = $model_blocks::f_end0 $f_end15"

    # ring start from run and the divider's restart at N = 14, in the band nearest 700 MHz
    set band [nearest_band $centres 700e6]
    set f_guess [lindex $centres $band]
    set period [expr {1.0 / $f_guess}]
    set release [expr {5e-9 + 27.37 * $period}]
    set stop [expr {$release + 18 * $period}]
    set step [expr {$period / $steps_per_cycle}]
    set threshold [expr {$vdd / 2.0}]
    set control [list "alterparam vc=$vmid" [band_params $band] \
        "alterparam running=0" "alterparam start=5n" "alterparam release=$release" \
        "alterparam n3=1" "alterparam n2=1" "alterparam n1=1" "alterparam n0=0" "reset" \
        "tran $step $stop 0 $step"]
    for {set k 1} {$k <= 24} {incr k} {
        lappend control "meas tran start_clk$k when v(clk)=$threshold rise=$k td=5n"
    }
    lappend control "meas tran release_at when v(reset_b)=$threshold rise=1" \
        "meas tran restart_fb when v(fb)=$threshold rise=1 td=\$&release_at" \
        "meas tran restart_c1 when v(clk)=$threshold rise=1 td=\$&release_at" \
        "meas tran restart_c2 when v(clk)=$threshold rise=15 td=\$&release_at"
    set names {release_at restart_fb restart_c1 restart_c2}
    for {set k 1} {$k <= 24} {incr k} { lappend names start_clk$k }
    lappend control "print [join $names]"
    set text [run_deck model_restart [join $control \n]]
    set start_edges {}
    for {set k 1} {$k <= 24} {incr k} { lappend start_edges [log_value $text start_clk$k] }
    lappend figures "run_rise_s = 5.05e-9" "ring_start_edges_s = $start_edges" "restart_n = 14" "ring_band = $band" \
        "restart_release_s = [log_value $text release_at]" "restart_fb_s = [log_value $text restart_fb]" \
        "restart_clock_s = [log_value $text restart_c1] [log_value $text restart_c2]"

    # pump charge per cycle against phase error with the real pfd, and the in_window delay lines
    set half [expr {$vdd / 2.0}]
    # gear, because trap rings on the meter's current and moves the charge of a cycle by about 1 fC
    set control [list "option method=gear"]
    set tags {}
    foreach error $model_blocks::phase_errors {
        set tag [expr {[llength $tags] + 1}]
        lappend tags $tag
        lappend control "alterparam offset=$error" "alterparam vstart=$vmid" "reset" \
            "tran 5p 45n 0 50p" \
            "meas tran q$tag integ i(vmeter) from=22.5n to=42.5n" \
            "print q$tag"
    }
    foreach {side error} [list down -$model_blocks::window_probe up $model_blocks::window_probe] {
        lappend control "alterparam offset=$error" "reset" "tran 5p 32n 0 50p" \
            "meas tran ${side}_edge when v($side)=$half rise=2" \
            "meas tran ${side}_late when v(xpfd.${side}_late)=$half rise=1 td=\$&${side}_edge" \
            "let ${side}_delay = ${side}_late - ${side}_edge" \
            "print ${side}_delay"
    }
    set text [model_blocks::deck $dir model_pump "pump charge against phase error" edges.cir [join $control \n] 1]
    set charges {}
    foreach tag $tags { lappend charges [log_value $text q$tag] }
    lappend figures "pump_phase_error_s = $model_blocks::phase_errors" "pump_charge_c = $charges" \
        "window_delay_s = [log_value $text down_delay] [log_value $text up_delay]"

    # standby: net leakage into the filter nodes and the supply current, across the window
    set text [model_blocks::deck $dir model_standby "analog core in standby" standby.cir [join [list \
        "dc vforce $low $high [expr {($high - $low) / 4.0}] vforce_c1 $low $high [expr {($high - $low) / 4.0}]" \
        "let leakage = i(vforce) + i(vforce_c1)" \
        "let supply = -i(vsupply)" \
        "print leakage\[0\] leakage\[12\] leakage\[24\] supply\[12\]"] \n] 1]
    set leakages {}
    foreach index {0 12 24} { lappend leakages [log_value $text "leakage\\\[$index\\\]"] }
    lappend figures "leakage_vctrl_v = $low [expr {($low + $high) / 2.0}] $high" "leakage_a = $leakages" \
        "standby_supply_a = [log_value $text {supply\[12\]}]"

    # loop filter from its admittances at 1 MHz
    set text [model_blocks::deck $dir model_filter "loop filter admittances" filter.cir [join {
        "alter vdrive_top ac=1"
        "ac lin 1 1meg 1meg"
        "let y_top_re = real(-i(vdrive_top))"
        "let y_top_im = imag(-i(vdrive_top))"
        "print y_top_re y_top_im"
        "alter vdrive_top ac=0"
        "alter vdrive_ctrl ac=1"
        "ac lin 1 1meg 1meg"
        "let y_ctrl_re = real(-i(vdrive_ctrl))"
        "let y_ctrl_im = imag(-i(vdrive_ctrl))"
        "print y_ctrl_re y_ctrl_im"
    } \n]]
    lappend figures "filter_frequency_hz = 1e6" \
        "filter_top_s = [log_value $text y_top_re] [log_value $text y_top_im]" \
        "filter_control_s = [log_value $text y_ctrl_re] [log_value $text y_ctrl_im]"
    lappend figures "steps_per_cycle_min = $lowest_steps"

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : [file tail $dir]}]
    set blocks [file join $dir blocks.txt]
    write_file $blocks "corner = $corner\n[join $figures \n]\n"
    set parameters [file join $dir model.json]
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set here [pwd]
    cd $model_blocks::root
    try {
        exec $python -m model.fit $blocks $parameters 2>@1
    } finally {
        cd $here
    }
    return $parameters
}
