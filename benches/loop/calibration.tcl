# block figures at the corner for the settling run's stand-ins and the loop model: vmid, I_unit against
# vctrl at the pump's mirror input, the band the search ends with and its frequency against vctrl, the
# divider's restart latency, the ring's settled frequency and control pole at the target, the pump and the
# filter. The decks are the model bench's block measurements, cut to the one band that the loop runs in.

namespace eval loop_calibration {
    variable here [file dirname [file normalize [info script]]]
    # the ring at the target: two windows to show it has settled, then a step of vctrl that it follows
    # for the rest of the run
    variable ring_early 40e-9
    variable ring_steady 70e-9
    variable ring_step_time 100e-9
    variable ring_followed 60e-9
    variable ring_step_v 0.02
    # one spare cycle after a band run's count: at a margin of 1.35 every count of the CI run of b7fcb8a
    # would still have ended at least 2.09 ring cycles before the stop
    variable spare_cycles 1.0
    variable globals {dir header netlist vdd circuit settle cycles steps_per_cycle margin runs lowest_steps}
}

source [file join $loop_calibration::here .. model measure.tcl]

proc loop_calibration::run {dir header netlist vdd target} {
    variable globals
    set saved {}
    foreach name $globals {
        if {[info exists ::$name]} { dict set saved $name [set ::$name] }
    }
    try {
        set ring [measure [file join $dir blocks] $header $netlist $vdd $target]
    } finally {
        foreach name $globals {
            if {[dict exists $saved $name]} { set ::$name [dict get $saved $name] } else { unset -nocomplain ::$name }
        }
    }
    set parameters [dict get $ring parameters]
    set text [loop_decks::measure -m model.agreement stand-ins $parameters --target $target]
    set figures [dict create parameters $parameters steps_per_cycle [dict get $ring steps_per_cycle]]
    foreach {name key} {band band band_error_pct band_error_pct vmid_v vmid divider_restart_s latency
                        band_vctrl_v controls band_frequency_hz frequencies unit_current_vctrl_v unit_controls
                        unit_current_a unit_currents} {
        if {![regexp -line "^$name = (.+)\$" $text -> value]} {error "no $name from the block figures"}
        dict set figures $key [string trim $value]
    }
    if {[dict get $figures band] != [dict get $ring band]} {
        error "the fitted curves choose band [dict get $figures band], the ring ran in band [dict get $ring band]"
    }
    set lock [lock_control [dict get $ring start] [dict get $ring settled] [dict get $ring kvco_hz_per_v] $target]
    if {!(0 < $lock && $lock < $vdd)} {error "the settled ring meets the target at $lock V, outside the supply"}
    dict set figures lock_vctrl $lock
    dict set figures scale [expr {$target / [curve_at [dict get $figures controls] [dict get $figures frequencies] $lock]}]
    foreach {name key} {start ring_start settled ring_settled drift_pct ring_drift_pct kvco_hz_per_v ring_kvco
                        control_pole_s ring_pole wall_s ring_wall_s cpu_s ring_cpu_s} {
        dict set figures $key [dict get $ring $name]
    }
    return $figures
}

# the band's curve, linear between its points as the stand-in reads it, and carried on past its ends
proc loop_calibration::curve_at {controls frequencies vctrl} {
    set last [expr {[llength $controls] - 2}]
    for {set k 0} {$k < $last && $vctrl > [lindex $controls $k+1]} {incr k} {}
    set v0 [lindex $controls $k]
    set f0 [lindex $frequencies $k]
    set slope [expr {([lindex $frequencies $k+1] - $f0) / ([lindex $controls $k+1] - $v0)}]
    return [expr {$f0 + $slope * ($vctrl - $v0)}]
}

proc loop_calibration::control_at {controls frequencies frequency} {
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        if {[lindex $frequencies $k] <= [lindex $frequencies $k-1]} {error "the band's curve does not rise with vctrl"}
    }
    set last [expr {[llength $controls] - 2}]
    for {set k 0} {$k < $last && $frequency > [lindex $frequencies $k+1]} {incr k} {}
    set v0 [lindex $controls $k]
    set f0 [lindex $frequencies $k]
    set slope [expr {([lindex $frequencies $k+1] - $f0) / ([lindex $controls $k+1] - $v0)}]
    return [expr {$v0 + ($frequency - $f0) / $slope}]
}

# the control at which the settled ring runs at the target, from its settled frequency at start and
# the gain of its control step. Within 1% of the target the band's curvature (up to 150 MHz/V^2) moves
# the result by at most 0.25 mV, so a ring further off is refused.
proc loop_calibration::lock_control {start settled kvco target} {
    if {!($kvco > 0)} {error "the ring's frequency does not rise with vctrl (gain $kvco Hz/V)"}
    if {!($settled > 0 && $target > 0)} {error "frequencies must be positive"}
    if {abs($settled / $target - 1) > 0.01} {
        error "the ring settled at [expr {$settled / 1e6}] MHz, more than 1% from the target"
    }
    return [expr {$start + ($target - $settled) / $kvco}]
}

# the band nearest the target among the measured centres at vmid, and the band still to be measured
# before it is known to be the nearest of all (empty once the target is bracketed or at an end band)
proc loop_calibration::nearest_measured {centres target} {
    if {[dict size $centres] == 0} {error "no band centres"}
    set listed [lsort -integer [dict keys $centres]]
    set band [lindex $listed [nearest_band [lmap known $listed {dict get $centres $known}] $target]]
    set next [expr {[dict get $centres $band] < $target ? $band + 1 : $band - 1}]
    if {$next < 0 || $next > 15 || [dict exists $centres $next]} {
        return [list $band {}]
    }
    return [list $band $next]
}

# the ring of one band started at vctrl, read over the two windows, then stepped by ring_step_v
proc loop_calibration::ring_deck {name band vctrl target} {
    global dir header netlist circuit
    variable ring_step_time
    variable ring_followed
    variable ring_step_v
    set source [format "vcontrol vctrl 0 pwl(0 %s %.6g %s %.6g %.6g)" $vctrl $ring_step_time $vctrl \
                    [expr {$ring_step_time + 100e-12}] [expr {$vctrl + $ring_step_v}]]
    if {![regsub -line {^vcontrol vctrl 0 .*$} $circuit $source run_circuit]} {
        error "no vcontrol source in the ring deck"
    }
    set stop [expr {$ring_step_time + $ring_followed}]
    set sources [lsearch -all -inline -not -glob [split [source_lines $band $vctrl 1] \n] {alter vcontrol *}]
    set step [expr {1.0 / (1.1 * $target * 50)}]
    set data [file join $dir $name.txt]
    set deck [file join $dir $name.cir]
    set lines [list "* loop bench, $name, band $band from $vctrl V" ".include $header" ".include $netlist" $run_circuit]
    lappend lines ".control\nset num_threads=1\noption method=trap\nsave v(clk)\n[join $sources \n]" \
        "tran $step $stop 0 $step" "set wr_singlescale" "set wr_vecnames" "wrdata $data v(clk)" \
        "let time_points = length(time)\nprint time_points\n.endc\n.end"
    write_file $deck [join $lines \n]\n
    return [list [list $deck [file join $dir $name.log] {}] $data $stop]
}

proc loop_calibration::measure {dir header netlist vdd target} {
    global circuit settle cycles steps_per_cycle margin runs lowest_steps
    variable ring_early
    variable ring_steady
    variable ring_step_time
    variable ring_step_v
    set dir [file normalize $dir]
    file mkdir $dir
    set ::dir $dir
    set ::header [file normalize $header]
    set ::netlist [file normalize $netlist]
    set ::vdd $vdd
    set circuit [model_blocks::read_text [file join $::model_blocks::here ring.cir]]
    set settle 20e-9
    set cycles 5
    set steps_per_cycle 50
    set margin 1.35
    set runs [dict create]
    set lowest_steps 1e9
    set workers [model_blocks::worker_count]
    set ::model_blocks::times {}
    lassign $::model_blocks::window low high
    set figures [list "temp_c = [model_blocks::header_temperature $header]" "vdd_v = $vdd" \
        "fref_hz = $::model_blocks::fref" "window_v = $low $high"]

    # vmid first, since every other deck starts from it
    lassign [model_blocks::run_jobs bias [list [model_blocks::ring_deck model_bias \
        "op\nlet vmid_v = v(vmid)\nprint vmid_v"]]] text
    set vmid [log_value $text vmid_v]
    if {$vmid <= $low || $vmid >= $high} { error "vmid $vmid V lies outside the control window" }
    set ::model_blocks::vmid $vmid
    set controls [list $low [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}] $high]

    # end bands, pump, unit current, standby and filter side by side, the longest first. The end bands'
    # steps are set for the fastest corner and their lengths for the slowest, because band 15 at vmid
    # ran at 1418 MHz at fast, where a step set for 1000 MHz gave 48 steps a cycle.
    set jobs {}
    set spare $loop_calibration::spare_cycles
    lappend jobs [model_blocks::ring_deck model_end_15 [point e15 15 $vmid 1 1300e6 0 900e6 $spare]]
    lappend jobs [model_blocks::ring_deck model_end_0 [point e00 0 $vmid 1 300e6 0 200e6 $spare]]

    # the pump's line over +-0.3 ns, and the in_window delay lines
    set half [expr {$vdd / 2.0}]
    lappend jobs [model_blocks::pump_deck $dir model_pump_line $vmid $::model_blocks::phase_errors \
                      $::model_blocks::pump_step]
    set control [list "option method=gear"]
    foreach {side error} [list down -$::model_blocks::window_probe up $::model_blocks::window_probe] {
        lappend control "alterparam offset=$error" "alterparam vstart=$vmid" "reset" "tran 5p 32n 0 50p" \
            "meas tran ${side}_edge when v($side)=$half rise=2" \
            "meas tran ${side}_late when v(xpfd.${side}_late)=$half rise=1 td=\$&${side}_edge" \
            "let ${side}_delay = ${side}_late - ${side}_edge" \
            "print ${side}_delay"
    }
    lappend jobs [model_blocks::deck $dir model_window "pfd in_window delay lines" edges.cir [join $control \n] 1]

    set lines {}
    foreach v $controls index {0 1 2 3 4} {
        lappend lines "alter vcontrol dc=$v" "op" "let iu$index = i(vpump)" "print iu$index"
    }
    lappend jobs [model_blocks::ring_deck model_unit [join $lines \n]]

    # standby: net leakage into the filter nodes at both ends and the middle of the window, and the
    # supply current of each block
    set lines {}
    set blocks $::model_blocks::standby_blocks
    foreach level [list $low [expr {($low + $high) / 2.0}] $high] index {0 1 2} {
        lappend lines "alter vforce dc=$level" "alter vforce_c1 dc=$level" "op" \
            "let leakage$index = i(vforce) + i(vforce_c1)" \
            "let supply$index = -([join [lmap block $blocks {string cat i(vsupply_ $block )}] { + }])" \
            "print leakage$index supply$index"
        if {$index == 1} {
            lappend lines {*}[lmap block $blocks {string cat "let standby_$block = -i(vsupply_$block)"}] \
                "print [join [lmap block $blocks {string cat standby_ $block}]]"
        }
    }
    lappend jobs [model_blocks::deck $dir model_standby "analog core in standby" standby.cir [join $lines \n] 1]

    # loop filter from its admittances at 1 MHz
    lappend jobs [model_blocks::deck $dir model_filter "loop filter admittances" filter.cir [join {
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
    lassign [model_blocks::run_jobs blocks $jobs] end15_text end0_text pump_text window_text unit_text \
        standby_text filter_text

    set currents {}
    foreach index {0 1 2 3 4} { lappend currents [log_value $unit_text iu$index] }
    lappend figures "vmid_v = $vmid" "band_vctrl_v = $controls" "unit_current_vctrl_v = $controls" \
        "unit_current_a = $currents"
    set ::model_blocks::f_end0 [lindex [result $end0_text e00] 0]
    set f_end15 [lindex [result $end15_text e15] 0]
    set ::model_blocks::exponent [expr {log($f_end15 / $::model_blocks::f_end0) / log(19.0 / 4.0)}]
    set line_charges [model_blocks::pump_charges $pump_text [llength $::model_blocks::phase_errors]]
    set lock_errors [model_blocks::lock_errors $::model_blocks::phase_errors $line_charges]

    # centres at vmid of the band that the end bands' law puts nearest the target and of the two below
    # it, with a band beyond them wherever the measured centres do not bracket the target. The law read
    # the bands around 700 MHz 3 to 8% low at every corner (CI run begun on 6407109), so the nearest
    # band lay at or one below its nearest, and the curve and the restart wait for the measured centres.
    set predicted [lmap band {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {model_blocks::guess $band $vmid}]
    set band [nearest_band $predicted $target]
    set wanted [lsort -unique -integer [list [expr {max(0, $band - 2)}] [expr {max(0, $band - 1)}] $band]]
    set centres [dict create]
    for {set attempt 0} {$attempt < 4 && $wanted ne {}} {incr attempt} {
        set items [lmap candidate $wanted {
            set tag [format g%02d2 $candidate]
            list $tag [point $tag $candidate $vmid 1 [model_blocks::guess $candidate $vmid] 0 {} $spare]
        }]
        set jobs [lmap deck [spread model_centres_$attempt $items $workers] {model_blocks::ring_deck {*}$deck}]
        set text [join [model_blocks::run_jobs centres $jobs] \n]
        foreach candidate $wanted {
            dict set centres $candidate [lindex [result $text [format g%02d2 $candidate]] 0]
        }
        lassign [nearest_measured $centres $target] band wanted
    }
    if {$wanted ne {}} {
        error "the band centres did not bracket [expr {$target / 1e6}] MHz after four rounds"
    }

    # the rest of the nearest band's curve, and its ring started from run with the divider released at
    # N = 14, which goes last in its deck because of its reset. The restart takes its step and its
    # release from the law's guess, as the model bench's does: the release falls 27.37 guessed periods
    # after run, and the measured latency moves with the clock's phase there (811 ps at typical from the
    # guess, 1664 ps from the measured centre).
    set items {}
    foreach index {0 1 3 4} {
        set vctrl [lindex $controls $index]
        set tag [format g%02d%d $band $index]
        lappend items [list $tag [point $tag $band $vctrl 1 [model_blocks::guess $band $vctrl] 0 {} $spare]]
    }
    lappend items [model_blocks::restart_run $band [lindex $predicted $band] $vmid $vdd]
    set jobs [lmap deck [spread model_bands $items $workers] {model_blocks::ring_deck {*}$deck}]

    # the pump's gain at lock beside them; the model bench checks it at a fifth of the step
    set pump_jobs [model_blocks::lock_pump_decks $dir $vmid $lock_errors 0]
    set texts [model_blocks::run_jobs bands [concat $pump_jobs $jobs]]
    set pump_texts [lrange $texts 0 [llength $pump_jobs]-1]
    set text [join [lrange $texts [llength $pump_jobs] end] \n]
    set curve {}
    foreach index {0 1 2 3 4} {
        if {$index == 2} {
            lappend curve [dict get $centres $band]
        } else {
            lappend curve [lindex [result $text [format g%02d%d $band $index]] 0]
        }
    }
    set curves [dict create $band $curve]
    set restart [model_blocks::restart_figures $text [format r%02d $band]]

    # the ring at the control where its band's curve reaches the target
    set vctrl [format %.6f [control_at $controls [dict get $curves $band] $target]]
    if {!($low - 0.2 < $vctrl && $vctrl < $high + 0.2)} {
        error "band $band reaches [expr {$target / 1e6}] MHz at $vctrl V, far outside the control window"
    }
    lassign [ring_deck model_control_[format %03.0f [expr {$target / 1e6}]] $band $vctrl $target] job data stop
    lassign [model_blocks::run_jobs control [list $job]] text
    set ring_text [loop_decks::measure -m model.measure ring-step $data --vdd $vdd --early $ring_early \
                       --steady $ring_steady --step-time $ring_step_time --step-v $ring_step_v]
    set ring [printed_values $ring_text {steady_frequency_hz drift_pct kvco_hz_per_v control_pole_s}]
    set settled [dict get $ring steady_frequency_hz]
    set lowest_steps [expr {min($lowest_steps, [printed_value $text time_points] / ($stop * $settled))}]
    lappend figures "control_target_hz = $target" "control_band = $band" "control_vctrl_v = $vctrl" \
        "control_settled_hz = $settled" "control_drift_pct = [dict get $ring drift_pct]" \
        "control_kvco_hz_per_v = [dict get $ring kvco_hz_per_v]" "control_tau_s = [dict get $ring control_pole_s]" \
        "control_step_v = $ring_step_v"

    lappend figures "measured_bands = [lsort -integer [dict keys $curves]]"
    dict for {measured curve} $curves {
        lappend figures "band_frequency_hz_$measured = $curve"
    }
    set listed [lsort -integer [dict keys $centres]]
    lappend figures "centre_bands = $listed" "centre_vmid_hz = [lmap known $listed {dict get $centres $known}]" \
        "band_end_vmid_hz = $::model_blocks::f_end0 $f_end15"

    # ring start from run and the divider's restart at N = 14
    lappend figures "run_rise_s = [expr {$::model_blocks::restart_wake + 0.05e-9}]" "ring_start_edges_s = [dict get $restart edges]" "restart_n = 14" \
        "ring_band = $band" "restart_release_s = [dict get $restart release_at]" \
        "restart_fb_s = [dict get $restart restart_fb]" \
        "restart_clock_s = [dict get $restart restart_c1] [dict get $restart restart_c2]"

    lappend figures "pump_line_phase_error_s = $::model_blocks::phase_errors" "pump_line_charge_c = $line_charges" \
        {*}[model_blocks::lock_pump_figures $lock_errors $pump_texts] \
        "window_delay_s = [log_value $window_text down_delay] [log_value $window_text up_delay]"

    set leakages {}
    foreach index {0 1 2} { lappend leakages [log_value $standby_text leakage$index] }
    lappend figures "leakage_vctrl_v = $low [expr {($low + $high) / 2.0}] $high" "leakage_a = $leakages" \
        "standby_supply_a = [log_value $standby_text supply1]"
    dict for {block current} [model_blocks::standby_breakdown $standby_text [log_value $standby_text supply1]] {
        lappend figures "standby_supply_${block}_a = $current"
    }

    lappend figures "filter_frequency_hz = 1e6" \
        "filter_top_s = [log_value $filter_text y_top_re] [log_value $filter_text y_top_im]" \
        "filter_control_s = [log_value $filter_text y_ctrl_re] [log_value $filter_text y_ctrl_im]"
    lappend figures "steps_per_cycle_min = $lowest_steps"
    dict for {phase seconds} [dict get $::model_blocks::times phases] {
        lassign $seconds wall cpu
        lappend figures "${phase}_wall_s = [format %.1f $wall]" "${phase}_cpu_s = [format %.1f $cpu]"
    }
    dict for {deck seconds} [dict get $::model_blocks::times decks] {
        lappend figures "deck_${deck}_cpu_s = [format %.1f [lindex $seconds 1]]"
    }

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : [file tail [file dirname $dir]]}]
    set blocks [file join $dir blocks.txt]
    write_file $blocks "corner = $corner\n[join $figures \n]\n"
    set parameters [file join $dir model.json]
    loop_decks::measure -m model.fit $blocks $parameters
    lassign [dict get $::model_blocks::times phases control] wall_s cpu_s
    return [dict create parameters $parameters band $band start $vctrl settled $settled \
        drift_pct [dict get $ring drift_pct] kvco_hz_per_v [dict get $ring kvco_hz_per_v] \
        control_pole_s [dict get $ring control_pole_s] wall_s $wall_s cpu_s $cpu_s steps_per_cycle $lowest_steps]
}

# the oscillator stand-in's models: the band's curve, carried on linearly to 0 and vdd, and I_unit in uA
proc loop_calibration::models {figures vdd} {
    set controls [dict get $figures controls]
    set frequencies {}
    foreach frequency [dict get $figures frequencies] {
        lappend frequencies [expr {$frequency * [dict get $figures scale]}]
    }
    set low_slope [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / ([lindex $controls 1] - [lindex $controls 0])}]
    set high_slope [expr {([lindex $frequencies end] - [lindex $frequencies end-1]) / ([lindex $controls end] - [lindex $controls end-1])}]
    set f_zero [expr {max(1e6, [lindex $frequencies 0] - $low_slope * [lindex $controls 0])}]
    set f_top [expr {[lindex $frequencies end] + $high_slope * ($vdd - [lindex $controls end])}]
    set ring_controls [list 0 {*}$controls $vdd]
    set ring_frequencies [list $f_zero {*}$frequencies $f_top]

    set unit_microamps {}
    foreach current [dict get $figures unit_currents] {
        lappend unit_microamps [format %.6g [expr {$current * 1e6}]]
    }
    return [join [list \
        ".model ring_curve d_osc cntl_array=\[[join $ring_controls]\] freq_array=\[[join $ring_frequencies]\]" \
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12" \
        ".model unit_curve pwl x_array=\[[join [dict get $figures unit_controls]]\] y_array=\[[join $unit_microamps]\]" \
        "+ input_domain=0.01 fraction=true"] \n]
}
