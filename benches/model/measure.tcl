# block measurements for the loop model, shared by the model and loop benches
# measure_blocks writes the raw figures to blocks.txt and fits them into model.json with model/fit.py

namespace eval model_blocks {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable window {0.45 1.25}
    variable fref 50e6
    # pump gain at lock. The step must not divide the edges' times, because runs at 2 and 10 ps stopped
    # at an edge with "timestep too small" (fast).
    variable phase_errors {-0.3e-9 0.3e-9}
    variable lock_offsets {-25e-12 0 25e-12}
    variable pump_step 2.45e-12
    variable pump_stop 43e-9
    variable check_divisor 5
    variable pump_check 1
    variable window_probe 2e-9
    variable targets {350e6 700e6}
    variable workers 6
    variable times {}
    variable standby_blocks {startup vco pump pfd divider buffer}
    # the ring's control step: two windows to show the ring has settled, then a step of vctrl that it
    # follows for the rest of the run. The divider at N = 7 loads the ring differently through each fb
    # cycle, so the step comes a whole number of fb cycles before the 190 ns of the longer run below.
    variable step_early 50e-9
    variable step_steady 80e-9
    variable step_time 110e-9
    variable step_followed 60e-9
    # a ring in a low band wanders by a few hundred ppm for about 100 ns after it starts (band 1 at
    # fast), so a step below slow_below keeps these times of early, steady, step and follow; beside the
    # 700 MHz run at twice the frequency it costs no wall time
    variable slow_below 500e6
    variable slow_step {130e-9 160e-9 190e-9 90e-9}
    # each band run counts three cycles from 15 ns after the ring starts, and the same count from 10 ns
    # gives its settle error
    variable band_settle 15e-9
    variable band_early 10e-9
    variable band_cycles 3
    # the restart run puts a running ring to standby at 1 ns and wakes it at restart_wake: run low gates the
    # ring's bias, and 0.3 us of standby lets nbias fall to its keep-alive level as after 100 us (0.047 V
    # at typical, scratch deck), while the floor mirrors' gate charge is held as a standby entry leaves it
    variable restart_wake 301e-9
    # one spare cycle after a band run's count: every count of the CI run of b7fcb8a would still have
    # ended at least 0.74 ring cycles before the stop
    variable band_spare 1.0
    variable step_v 0.02
    # a 5% drop of the supply in 2 ns with vctrl held, in a ring running at the lock point for 700 MHz.
    # Each count spans one fb cycle at N = 7, the first from 50 ns and the second 50 ns after the ramp,
    # once the control path has settled; bias_startup's floor filter still holds its node then. A third
    # count, another 50 ns on, gives the settle error of the second.
    variable supply_drop 1
    variable supply_drop_pct 5.0
    variable supply_count_from 50e-9
    variable supply_step_at 65e-9
    variable supply_ramp 2e-9
    variable supply_wait 50e-9
    variable supply_cycles 7
}

source [file join $::model_blocks::root benches lib spice.tcl]
source [file join $::model_blocks::root benches tuning figures.tcl]
source [file join $::model_blocks::root benches tuning oscillator.tcl]

proc model_blocks::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a corner's own temperature, from the corner table of the limits file
proc model_blocks::corner_temperature {limits corner} {
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set script {import sys, tomllib
table = {entry["name"]: entry["temp"] for entry in tomllib.load(open(sys.argv[1], "rb"))["corner"]}
print(table[sys.argv[2]])}
    if {[catch {exec $python -c $script $limits $corner 2>@1} temperature] || ![string is double -strict $temperature]} {
        error "no temperature for corner $corner in $limits: $temperature"
    }
    return $temperature
}

# a run serves the relock row alone away from its corner's own temperature, and in the run of its own that
# signoff gives the relock row's temperature, in a folder named for it, even where that is the corner's own
# (slow at 125 C), because the rows without a temperature read the corner's own run
proc model_blocks::relock_only {folder temperature own} {
    foreach value [list $temperature $own] {
        if {![string is double -strict $value]} { error "temperature '$value' is not a number" }
    }
    return [expr {$temperature != $own || [regexp {_temp_[-+0-9.]+$} [file tail $folder]]}]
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

# a plain deck in dir from a circuit file and control lines, returned as a job for run_ngspice_jobs
proc model_blocks::deck {dir name title circuit control {cells 0}} {
    upvar 1 header header netlist netlist
    set lines [list "* $title" ".include $header" ".include $netlist"]
    if {$cells} { lappend lines ".include [stdcells]" }
    lappend lines [read_text [file join $::model_blocks::here $circuit]]
    lappend lines ".control" "set num_threads=1" $control ".endc" ".end"
    set path [file join $dir $name.cir]
    write_file $path [join $lines \n]\n
    return [list $path [file join $dir $name.log] {{gmin stepping failed}}]
}

# pump runs with the real pfd, one a phase error, each taking the charge into the filter over the second
# reference cycle. Gear is set after each reset, which puts the deck's options back. With trap the meter's
# current rang and read the gain at lock 3.4% high at 4.9 ps (fast).
proc model_blocks::pump_deck {dir name vmid errors step} {
    upvar 1 header header netlist netlist
    if {[llength $errors] == 0} { error "pump deck $name has no phase errors" }
    set control {}
    set index 0
    foreach error $errors {
        incr index
        lappend control "alterparam offset=$error" "alterparam vstart=$vmid" "reset" "option method=gear" \
            "tran $step $::model_blocks::pump_stop 0 $step" \
            "meas tran q$index integ i(vmeter) from=22.5n to=42.5n" \
            "print q$index"
    }
    return [deck $dir $name "pump charge against phase error" edges.cir [join $control \n] 1]
}

proc model_blocks::pump_charges {text count} {
    set charges {}
    for {set index 1} {$index <= $count} {incr index} {
        set charge [log_value $text q$index]
        if {![string is double -strict $charge]} { error "pump charge q$index is not a number: $charge" }
        lappend charges $charge
    }
    return $charges
}

# three runs around the zero of a line over +-0.3 ns give the gain at lock
proc model_blocks::lock_errors {errors charges} {
    if {[llength $errors] < 2 || [llength $errors] != [llength $charges]} {
        error "pump line needs two or more phase errors with one charge each"
    }
    lassign [list [lindex $errors 0] [lindex $errors end]] early late
    lassign [list [lindex $charges 0] [lindex $charges end]] first last
    if {!($late > $early) || !($last > $first)} {
        error "pump charge does not rise with a later fb edge ($charges C at $errors s)"
    }
    set zero [expr {$early - $first * ($late - $early) / ($last - $first)}]
    if {$zero <= $early || $zero >= $late} {
        error "pump charge crosses zero at $zero s, outside the phase errors $errors s"
    }
    return [lmap offset $::model_blocks::lock_offsets { format %.4e [expr {$zero + $offset}] }]
}

# the runs at lock in one deck, and the check's in one deck each
proc model_blocks::lock_pump_decks {dir vmid errors check} {
    upvar 1 header header netlist netlist
    set jobs [list [pump_deck $dir model_pump $vmid $errors $::model_blocks::pump_step]]
    if {$check} {
        set index 0
        foreach error [check_errors $errors] {
            lappend jobs [pump_deck $dir model_pump_check_[incr index] $vmid [list $error] [check_step]]
        }
    }
    return $jobs
}

# the check reruns the outer two runs at lock at a fifth of the step; the middle one moves only the zero
proc model_blocks::check_errors {errors} {
    return [list [lindex $errors 0] [lindex $errors end]]
}

proc model_blocks::check_step {} {
    return [format %.4g [expr {$::model_blocks::pump_step / $::model_blocks::check_divisor}]]
}

# the charges at lock as block measurements, with the check's where its decks ran
proc model_blocks::lock_pump_figures {errors texts} {
    if {[llength $texts] == 0} { error "no pump log at lock" }
    set count [llength $errors]
    set figures [list "pump_step_s = $::model_blocks::pump_step" "pump_phase_error_s = $errors" \
        "pump_charge_c = [pump_charges [lindex $texts 0] $count]"]
    if {[llength $texts] > 1} {
        set check_errors [check_errors $errors]
        if {[llength $texts] != [llength $check_errors] + 1} {
            error "[llength $texts] pump logs for $count runs at lock and [llength $check_errors] checks"
        }
        set checks [lmap text [lrange $texts 1 end] { pump_charges $text 1 }]
        lappend figures "pump_check_step_s = [check_step]" "pump_check_phase_error_s = $check_errors" \
            "pump_check_charge_c = $checks"
    }
    return $figures
}

# a deck of ring runs, as the tuning bench's run_deck writes it, returned as a job; text, where given,
# stands for the ring deck's circuit
proc model_blocks::ring_deck {name control {text {}}} {
    global dir header netlist circuit
    if {$text eq {}} { set text $circuit }
    set deck [file join $dir $name.cir]
    set lines [list "* model bench, $name" ".include $header" ".include $netlist" $text]
    # only the probed vectors are kept, because a whole transient of every node grows to gigabytes.
    # KLU gives the same edges as the default solver in less time a step (design notes, KLU).
    lappend lines ".control\nset num_threads=1\noption method=trap\noption klu\nsave v(clk) v(fb) v(vmid) i(vvco) i(vpump)\n$control\n.endc\n.end"
    write_file $deck [join $lines \n]\n
    return [list $deck [file join $dir $name.log] {}]
}

# the jobs side by side; each phase's wall and CPU time is kept for the bench's figures
proc model_blocks::run_jobs {phase jobs} {
    return [run_timed_jobs ::model_blocks::times $phase $jobs $::model_blocks::workers]
}

# the workers that run_ngspice_jobs will use, so that runs are dealt over no more decks than run at once
proc model_blocks::worker_count {} {
    set count $::model_blocks::workers
    if {[info exists ::env(SPICE_WORKERS)] && [string is integer -strict $::env(SPICE_WORKERS)] && $::env(SPICE_WORKERS) >= 1} {
        set count [expr {min($count, $::env(SPICE_WORKERS))}]
    }
    return $count
}

# standby supply current of each block at the middle of the window, read from the standby deck's log;
# the blocks must add up to the total that the deck printed
proc model_blocks::standby_breakdown {text total} {
    set currents [dict create]
    set sum 0.0
    foreach block $::model_blocks::standby_blocks {
        set current [log_value $text standby_$block]
        if {![string is double -strict $current]} { error "standby_$block is not a number: $current" }
        dict set currents $block $current
        set sum [expr {$sum + $current}]
    }
    if {abs($sum - $total) > 1e-3 * abs($total) + 1e-9} {
        error "standby blocks add up to $sum A, not the printed total $total A"
    }
    return $currents
}

proc model_blocks::guess {band vctrl} {
    variable f_end0
    variable exponent
    variable vmid
    set f [expr {$f_end0 * pow((4.0 + $band) / 4.0, $exponent)}]
    return [expr {$f * min(1.4, max(0.7, 1.0 + 0.35 * ($vctrl - $vmid)))}]
}

# a band run with a second count from band_early, whose frequency against the count from the settle
# gives the run's settle error
proc model_blocks::band_point {tag band vctrl f_guess} {
    global vdd cycles
    set threshold [expr {$vdd / 2.0}]
    set early $::model_blocks::band_early
    return [join [list [point $tag $band $vctrl 1 $f_guess 0 {} $::model_blocks::band_spare] \
        "meas tran ${tag}_ea when v(clk)=$threshold rise=1 td=$early" \
        "meas tran ${tag}_eb when v(clk)=$threshold rise=[expr {$cycles + 1}] td=$early" \
        "print ${tag}_ea ${tag}_eb"] \n]
}

# the settle error of a band run in percent, the count from the settle against the earlier count
proc model_blocks::settle_error {text tag} {
    global cycles
    set early [edge_frequency [printed_value $text ${tag}_ea] [printed_value $text ${tag}_eb] $cycles]
    set late [edge_frequency [printed_value $text ${tag}_ta] [printed_value $text ${tag}_tb] $cycles]
    return [expr {100.0 * ($late / $early - 1.0)}]
}

proc model_blocks::predicted_below {target} {
    variable vmid
    set below 0
    for {set band 0} {$band < 15} {incr band} {
        if {[guess $band $vmid] <= $target} { set below $band }
    }
    return $below
}

# band centres at vmid, measured where a band was simulated and from the band law elsewhere
proc model_blocks::centres {measured} {
    variable vmid
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        if {[dict exists $measured $band]} {
            lappend centres [lindex [dict get $measured $band] 2]
        } else {
            lappend centres [guess $band $vmid]
        }
    }
    return $centres
}

# the ring started from run, then the divider released at N = 14, in one band; a run for spread, with
# its cost in time steps. Its reset rebuilds the circuit from the deck, so it must come after any run
# that only alters sources, and its names carry the band, since another restart may share the deck.
proc model_blocks::restart_run {band f_guess vmid vdd} {
    global steps_per_cycle margin
    set period [expr {1.0 / $f_guess}]
    set wake $::model_blocks::restart_wake
    set release [expr {$wake + 27.37 * $period}]
    set stop [expr {$release + 18 * $period}]
    set step [expr {$period / ($steps_per_cycle * $margin)}]
    set threshold [expr {$vdd / 2.0}]
    set tag [format r%02d $band]
    set control [list "alterparam vc=$vmid" [band_params $band] \
        "alterparam running=0" "alterparam asleep=1" "alterparam sleep_at=1n" "alterparam start=$wake" \
        "alterparam release=$release" \
        "alterparam n3=1" "alterparam n2=1" "alterparam n1=1" "alterparam n0=0" "reset" \
        "tran $step $stop 0 $step"]
    for {set k 1} {$k <= 24} {incr k} {
        lappend control "meas tran ${tag}_start_clk$k when v(clk)=$threshold rise=$k td=$wake"
    }
    lappend control "meas tran ${tag}_release_at when v(reset_b)=$threshold rise=1" \
        "meas tran ${tag}_restart_fb when v(fb)=$threshold rise=1 td=\$&${tag}_release_at" \
        "meas tran ${tag}_restart_c1 when v(clk)=$threshold rise=1 td=\$&${tag}_release_at" \
        "meas tran ${tag}_restart_c2 when v(clk)=$threshold rise=15 td=\$&${tag}_release_at"
    set names [lmap name {release_at restart_fb restart_c1 restart_c2} {string cat ${tag}_ $name}]
    for {set k 1} {$k <= 24} {incr k} { lappend names ${tag}_start_clk$k }
    lappend control "print [join $names]"
    return [list $tag [join $control \n] [expr {$stop / $step}]]
}

# the control at which a measured band curve reaches target, linear between its points and carried on
# past its ends
proc model_blocks::control_at {controls frequencies target} {
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        if {[lindex $frequencies $k] <= [lindex $frequencies $k-1]} {error "the band's curve does not rise with vctrl"}
    }
    set last [expr {[llength $controls] - 2}]
    for {set k 0} {$k < $last && $target > [lindex $frequencies $k+1]} {incr k} {}
    set v0 [lindex $controls $k]
    set f0 [lindex $frequencies $k]
    set slope [expr {([lindex $frequencies $k+1] - $f0) / ([lindex $controls $k+1] - $v0)}]
    set vctrl [expr {$v0 + ($target - $f0) / $slope}]
    if {!(0 < $vctrl && $vctrl < $::vdd)} {
        error "the band's curve meets [expr {$target / 1e6}] MHz at $vctrl V, outside the supply"
    }
    return $vctrl
}

# the early and steady windows' starts, the step's time and how long the ring follows it, at a target
proc model_blocks::step_times {target} {
    variable slow_below
    if {$target < $slow_below} { return $::model_blocks::slow_step }
    return [list $::model_blocks::step_early $::model_blocks::step_steady $::model_blocks::step_time \
                $::model_blocks::step_followed]
}

# release time, filter nodes and the first 24 clock edges of a restart run, from its log
proc model_blocks::restart_figures {text tag} {
    set restart [dict create]
    foreach name {release_at restart_fb restart_c1 restart_c2} {
        dict set restart $name [log_value $text ${tag}_$name]
    }
    set edges {}
    for {set k 1} {$k <= 24} {incr k} { lappend edges [log_value $text ${tag}_start_clk$k] }
    dict set restart edges $edges
    return $restart
}

# the ring of one band started at vctrl and settled, then stepped by step_v; returns the job, its data
# file and its length
proc model_blocks::control_step_deck {name band vctrl target} {
    global dir header netlist circuit
    variable step_v
    lassign [step_times $target] early steady step_time step_followed
    set source [format "vcontrol vctrl 0 pwl(0 %s %.6g %s %.6g %.6g)" $vctrl $step_time $vctrl \
                    [expr {$step_time + 100e-12}] [expr {$vctrl + $step_v}]]
    set stop [expr {$step_time + $step_followed}]
    if {![regsub -line {^vcontrol vctrl 0 .*$} $circuit $source run_circuit]} {
        error "no vcontrol source in the ring deck"
    }
    set sources [lsearch -all -inline -not -glob [split [source_lines $band $vctrl 1] \n] {alter vcontrol *}]
    set step [expr {1.0 / (1.1 * $target * 50)}]
    set data [file join $dir $name.txt]
    set deck [file join $dir $name.cir]
    set lines [list "* model bench, $name, band $band from $vctrl V" ".include $header" ".include $netlist" $run_circuit]
    lappend lines ".control\nset num_threads=1\noption method=trap\noption klu\nsave v(clk)\n[join $sources \n]" \
        "tran $step $stop 0 $step" "set wr_singlescale" "set wr_vecnames" "wrdata $data v(clk)" \
        "let time_points = length(time)\nprint time_points\n.endc\n.end"
    write_file $deck [join $lines \n]\n
    return [list [list $deck [file join $dir $name.log] {}] $data $stop]
}

# time constant and gain of the ring's response to the step, from its clock edges
proc model_blocks::control_step {data vdd target} {
    variable step_v
    lassign [step_times $target] step_early step_steady step_time
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set here [pwd]
    cd $::model_blocks::root
    try {
        set text [exec $python -m model.measure ring-step $data --vdd $vdd --early $step_early --steady $step_steady \
                      --step-time $step_time --step-v $step_v 2>@1]
    } trap CHILDSTATUS {message} {
        error "control step of $data: $message"
    } finally {
        cd $here
    }
    return [printed_values $text {steady_frequency_hz drift_pct kvco_hz_per_v control_pole_s}]
}

# the ring deck's circuit with every source that follows the supply stepped to scale times its level
# from at over ramp; vcontrol keeps vctrl against ground
proc model_blocks::stepped_supply {circuit at ramp scale} {
    set end [expr {$at + $ramp}]
    set lines {}
    set stepped {}
    foreach line [split $circuit \n] {
        if {[regexp {^(v\w+) (\S+ \S+) \{([^{}]*\mvsup)\}$} $line -> name nodes level]} {
            set line [format "%s %s pwl(0 {%s} %.6g {%s} %.6g {%s*%s})" $name $nodes $level $at $level $end $level $scale]
            lappend stepped $name
        } elseif {[regexp {^(v\w+) (\S+ \S+ pwl\(.*) \{vsup\}\)$} $line -> name head]} {
            set line [format "%s %s {vsup} %.6g {vsup} %.6g {vsup*%s})" $name $head $at $end $scale]
            lappend stepped $name
        }
        lappend lines $line
    }
    foreach name {vvco vbias vload venable vhigh vrun vreset} {
        if {$name ni $stepped} { error "the ring deck has no source $name on the supply to step" }
    }
    if {"vcontrol" in $stepped} { error "vcontrol follows the supply in the ring deck" }
    return [join $lines \n]
}

# the ring of one band held at vctrl through a drop of the supply, returned as a job with its length
proc model_blocks::supply_drop_deck {band vctrl target} {
    global circuit vdd margin
    variable supply_cycles
    set scale [expr {1.0 - $::model_blocks::supply_drop_pct / 100.0}]
    set at $::model_blocks::supply_step_at
    set after [expr {$at + $::model_blocks::supply_ramp + $::model_blocks::supply_wait}]
    set late [expr {$after + $::model_blocks::supply_wait}]
    set stop [expr {$late + ($supply_cycles + $::model_blocks::band_spare) * $margin / $target}]
    set step [expr {1.0 / (1.1 * $target * 50)}]
    set control [list "alterparam vc=$vctrl" [band_params $band] "reset" "tran $step $stop 0 $step"]
    foreach {tag from level} [list before $::model_blocks::supply_count_from 1.0 after $after $scale late $late $scale] {
        set threshold [expr {$vdd * $level / 2.0}]
        lappend control "meas tran sd_${tag}_a when v(clk)=$threshold rise=1 td=$from" \
            "meas tran sd_${tag}_b when v(clk)=$threshold rise=[expr {$supply_cycles + 1}] td=$from"
    }
    lappend control "let sd_points = length(time)" \
        "print sd_before_a sd_before_b sd_after_a sd_after_b sd_late_a sd_late_b sd_points"
    set text [stepped_supply $circuit $at $::model_blocks::supply_ramp $scale]
    return [list [ring_deck model_supply_drop [join $control \n] $text] $stop]
}

# the frequency before the drop, the ring's step in percent, the deck's steps per cycle and the step's
# settle error (the later count against the earlier, in percent), from its log
proc model_blocks::supply_drop_figures {text stop} {
    variable supply_cycles
    set before [edge_frequency [printed_value $text sd_before_a] [printed_value $text sd_before_b] $supply_cycles]
    if {[printed_value $text sd_before_b] >= $::model_blocks::supply_step_at} {
        error "the count before the supply's drop ends after the drop begins"
    }
    set after [edge_frequency [printed_value $text sd_after_a] [printed_value $text sd_after_b] $supply_cycles]
    set late [edge_frequency [printed_value $text sd_late_a] [printed_value $text sd_late_b] $supply_cycles]
    if {[printed_value $text sd_late_a] < [printed_value $text sd_after_b]} {
        error "the later count after the supply's drop begins before the first ends"
    }
    set steps [expr {[printed_value $text sd_points] / ($stop * $before)}]
    return [list $before [supply_step_pct $before $after] $steps [supply_step_pct $after $late]]
}

proc measure_blocks {dir header netlist vdd} {
    set dir [file normalize $dir]
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} { error "supply $vdd is not a positive number" }
    file mkdir $dir

    # the tuning procedures read these globals, so the caller's values are put back afterwards
    set saved {}
    foreach name {dir header netlist vdd circuit settle cycles steps_per_cycle margin runs lowest_steps} {
        if {[info exists ::$name]} { dict set saved $name [set ::$name] }
    }
    try {
        return [model_blocks::measure $dir $header $netlist $vdd]
    } finally {
        foreach name {dir header netlist vdd circuit settle cycles steps_per_cycle margin runs lowest_steps} {
            if {[dict exists $saved $name]} { set ::$name [dict get $saved $name] } else { unset -nocomplain ::$name }
        }
    }
}

proc model_blocks::measure {dir header netlist vdd} {
    global circuit settle cycles steps_per_cycle margin runs lowest_steps
    set ::dir $dir
    set ::header $header
    set ::netlist $netlist
    set ::vdd $vdd
    set circuit [model_blocks::read_text [file join $::model_blocks::here ring.cir]]
    set settle $::model_blocks::band_settle
    set cycles $::model_blocks::band_cycles
    set steps_per_cycle 50
    set margin 1.35
    set runs [dict create]
    set lowest_steps 1e9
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

    # end bands, pump, unit current, standby and filter side by side, the longest first; the end bands'
    # steps are set for the fastest corner and their lengths for the slowest, since band 15 at vmid runs
    # at 1418 MHz at fast and 845 MHz at the slow and cold crossing
    set jobs {}
    set spare $::model_blocks::band_spare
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
    set line_charges [model_blocks::pump_charges $pump_text [llength $::model_blocks::phase_errors]]
    set lock_errors [model_blocks::lock_errors $::model_blocks::phase_errors $line_charges]

    # both end bands at vmid scale the grid's steps and lengths
    set ::model_blocks::f_end0 [lindex [result $end0_text e00] 0]
    set f_end15 [lindex [result $end15_text e15] 0]
    set ::model_blocks::exponent [expr {log($f_end15 / $::model_blocks::f_end0) / log(19.0 / 4.0)}]

    # the bands on either side of each target at five control voltages; a pair that does not straddle
    # its target at vmid is moved by one band
    set measured [dict create]
    set settle_worst 0.0
    set pairs [dict create]
    foreach target $::model_blocks::targets {
        dict set pairs $target [model_blocks::predicted_below $target]
    }
    # every run of a round is dealt over as many decks as there are workers, the longest first, so the
    # decks end together; the pump's decks at lock run ahead of the first round's
    set pump_texts {}
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        set items {}
        set fresh {}
        dict for {target below} $pairs {
            foreach band [list $below [expr {$below + 1}]] {
                if {[dict exists $measured $band] || $band in $fresh} { continue }
                lappend fresh $band
                foreach vctrl $controls index {0 1 2 3 4} {
                    set tag [format g%02d%d $band $index]
                    lappend items [list $tag [model_blocks::band_point $tag $band $vctrl [model_blocks::guess $band $vctrl]]]
                }
            }
        }
        if {[llength $items] == 0} { break }
        set jobs [lmap deck [spread model_bands_$attempt $items [model_blocks::worker_count]] {
            model_blocks::ring_deck {*}$deck
        }]

        # the pump at lock, its check decks being the longest
        set pump_jobs {}
        if {$attempt == 0} {
            set pump_jobs [model_blocks::lock_pump_decks $dir $vmid $lock_errors $::model_blocks::pump_check]
        }
        set texts [model_blocks::run_jobs bands [concat $pump_jobs $jobs]]
        if {$attempt == 0} {
            set pump_texts [lrange $texts 0 [llength $pump_jobs]-1]
            set texts [lrange $texts [llength $pump_jobs] end]
        }
        set text [join $texts \n]
        foreach band $fresh {
            set curve {}
            foreach index {0 1 2 3 4} {
                set tag [format g%02d%d $band $index]
                lappend curve [lindex [result $text $tag] 0]
                set error [model_blocks::settle_error $text $tag]
                if {abs($error) > abs($settle_worst)} { set settle_worst $error }
            }
            dict set measured $band $curve
        }

        set moved 0
        dict for {target below} $pairs {
            set low_centre [lindex [dict get $measured $below] 2]
            set high_centre [lindex [dict get $measured [expr {$below + 1}]] 2]
            if {$low_centre > $target && $below > 0} {
                dict set pairs $target [expr {$below - 1}]
                set moved 1
            } elseif {$high_centre < $target && $below < 14} {
                dict set pairs $target [expr {$below + 1}]
                set moved 1
            }
        }
        if {!$moved} { break }
    }

    # the ring's control step in the measured band nearest each target, at the control where its curve
    # reaches the target, beside the ring's restart in the band nearest 700 MHz
    set centres [model_blocks::centres $measured]
    set restart_band [nearest_band $centres 700e6]
    set jobs {}
    set steps {}
    foreach target $::model_blocks::targets {
        set band [lindex [lsort -real -index 1 [lmap band [lsort -integer [dict keys $measured]] {
            list $band [expr {abs([lindex $centres $band] - $target)}]
        }]] 0 0]
        set vctrl [format %.6f [model_blocks::control_at $controls [dict get $measured $band] $target]]
        lassign [model_blocks::control_step_deck [format model_control_%03.0f [expr {$target / 1e6}]] \
                     $band $vctrl $target] job data stop
        lappend jobs $job
        lappend steps [list $band $vctrl $data $stop $target]
    }
    # the restart takes its step and release from the band law's guess, since the latency it reads hangs
    # on where the release falls in the clock's cycle
    lassign [model_blocks::restart_run $restart_band [model_blocks::guess $restart_band $vmid] $vmid $vdd] tag control

    # the supply's drop in the band and at the control of the 700 MHz control step, and a ring of the same
    # started at the lower supply, which goes before the restart in its deck because that run's reset
    # undoes the altered sources
    set supply_drop $::model_blocks::supply_drop
    if {$supply_drop} {
        set index [lsearch -exact -real $::model_blocks::targets 700e6]
        if {$index < 0} { error "no 700 MHz target for the supply's drop" }
        lassign [lindex $steps $index] drop_band drop_vctrl
        set drop_scale [expr {1.0 - $::model_blocks::supply_drop_pct / 100.0}]
        set saved [list $settle $cycles]
        set settle $::model_blocks::supply_count_from
        set cycles $::model_blocks::supply_cycles
        set control "[point sd_settled $drop_band $drop_vctrl $drop_scale 700e6 0 {} $::model_blocks::band_spare]\n$control"
        lassign $saved settle cycles
    }
    lappend jobs [model_blocks::ring_deck model_restart $control]
    if {$supply_drop} {
        lassign [model_blocks::supply_drop_deck $drop_band $drop_vctrl 700e6] job drop_stop
        lappend jobs $job
    }
    set texts [model_blocks::run_jobs control $jobs]
    if {$supply_drop} {
        lassign [model_blocks::supply_drop_figures [lindex $texts end] $drop_stop] \
            drop_before running_pct drop_steps drop_settle_error
        set texts [lrange $texts 0 end-1]
    }
    set restart_text [lindex $texts end]
    set restart [model_blocks::restart_figures $restart_text $tag]
    if {$supply_drop} {
        set settled_pct [supply_step_pct $drop_before [lindex [result $restart_text sd_settled] 0]]
        set lowest_steps [expr {min($lowest_steps, $drop_steps)}]
    }
    set texts [lrange $texts 0 end-1]
    set step_figures {}
    foreach item $steps text [lrange $texts 0 [llength $steps]-1] {
        lassign $item band vctrl data stop step_target
        set found [model_blocks::control_step $data $vdd $step_target]
        set settled [dict get $found steady_frequency_hz]
        set points [printed_value $text time_points]
        set lowest_steps [expr {min($lowest_steps, $points / ($stop * $settled))}]
        foreach {name value} [list band $band vctrl_v $vctrl settled_hz $settled data [file tail $data] \
                                  drift_pct [dict get $found drift_pct] kvco_hz_per_v [dict get $found kvco_hz_per_v] \
                                  tau_s [dict get $found control_pole_s]] {
            dict lappend step_figures $name $value
        }
    }
    lappend figures "control_target_hz = $::model_blocks::targets"
    foreach name {band vctrl_v settled_hz drift_pct kvco_hz_per_v tau_s} {
        lappend figures "control_$name = [dict get $step_figures $name]"
    }
    lappend figures "control_step_v = $::model_blocks::step_v"
    if {$supply_drop} {
        lappend figures "supply_drop_pct = $::model_blocks::supply_drop_pct" \
            "supply_drop_band = $drop_band" "supply_drop_vctrl_v = $drop_vctrl" \
            "supply_drop_wait_s = $::model_blocks::supply_wait" "supply_drop_before_hz = $drop_before" \
            "supply_drop_running_pct = $running_pct" "supply_drop_settle_error_pct = $drop_settle_error" \
            "supply_drop_settled_pct = $settled_pct" \
            "supply_drop_steps_per_cycle = $drop_steps"
    }

    lappend figures "measured_bands = [lsort -integer [dict keys $measured]]"
    dict for {band curve} $measured {
        lappend figures "band_frequency_hz_$band = $curve"
    }
    lappend figures "band_end_vmid_hz = $::model_blocks::f_end0 $f_end15" \
        "band_settle_s = $::model_blocks::band_settle" "band_early_s = $::model_blocks::band_early" \
        "band_settle_error_pct = $settle_worst"

    # ring start from run and the divider's restart at N = 14
    lappend figures "run_rise_s = [expr {$::model_blocks::restart_wake + 0.05e-9}]" "ring_start_edges_s = [dict get $restart edges]" "restart_n = 14" \
        "ring_band = $restart_band" "restart_release_s = [dict get $restart release_at]" \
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

    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : [file tail $dir]}]
    set blocks [file join $dir blocks.txt]
    write_file $blocks "corner = $corner\n[join $figures \n]\n"
    set parameters [file join $dir model.json]
    set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
    set here [pwd]
    cd $::model_blocks::root
    try {
        exec $python -m model.fit $blocks $parameters 2>@1
    } finally {
        cd $here
    }
    return $parameters
}
