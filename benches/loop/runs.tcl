# the loop bench's settling and transistor runs

namespace eval loop_runs {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable steps_per_cycle 50
    # the transistor run takes the ring runs' time step, a fiftieth of a cycle at 1.1 times the target,
    # because the simulated ring runs about 0.08% slower at 50 steps a cycle of the target than at 55
    variable step_margin 1.1
    variable settling_steps 50
    # longest settling run, and the cycles after which it may stop once lock has settled
    variable settling_cycles 300
    # the standby before the wake, 0.3 us as in the model bench's restart run, long enough for nbias to fall
    # to its keep-alive level; pll_control's WAKE_CYCLES, read from the logic, then pass before the divider
    # restarts
    variable standby_cycles 15
    # the phase step follows the ten lock cycles; the frequency step runs in a deck of its own beside it,
    # after fewer cycles, because the model carries the wake's settling on into the step's response
    variable lock_cycles 10
    variable frequency_lock_cycles 6
    # the pump's source mirror gate is released from vdd at the enable and settles over about two
    # reference cycles, while the sink works at once, so the model starts from the filter voltages at
    # the fb edge of this lock cycle
    variable model_start_cycle 3
    variable phase_cycles 12
    variable spur_cycles 8
    variable frequency_cycles 14
    variable phase_step 1e-9
    variable frequency_step 0.005
    # the supply deck drops vdd by 5% at the middle of the reference cycle after its fourth lock compare,
    # once the pump's source mirror has settled, and runs to the tenth compare after the drop
    variable supply_lock_cycles 4
    variable supply_cycles 9
    variable supply_step 0.05
    variable supply_edge 2e-9
    variable supply_figures {supply_count_right supply_correction_right supply_sign_resolved supply_ring_step_pct
        supply_ring_resolution_pct supply_first_phase_error_ps supply_tenth_phase_error_ps
        supply_vctrl_move_mv supply_drop_pct}
    variable window_cycles 20
}

proc loop_runs::settling_deck {dir header netlist vdd calibration fref modulus} {
    variable root
    variable settling_steps
    variable settling_cycles
    variable window_cycles
    set target [expr {$fref * $modulus}]
    set period [expr {1.0 / $target}]
    set image [loop_decks::control_image $dir $modulus [dict get $calibration band]]
    # the stand-in counts from the first clock edge after the release, half a period later on average than
    # the release from which the latency is measured
    set latency [expr {[dict get $calibration latency] - $period / 2}]
    if {$period + $latency <= 0} {error "restart latency $latency s is shorter than a clock period"}
    set top [loop_decks::top_level [list \
        vco "vco_behavioural vmid_v=[dict get $calibration vmid]" \
        divider "divider_behavioural modulus=$modulus latency=$latency period=$period" \
        clock_buffer clock_buffer_idle]]
    write_file [file join $dir settling_top.spice] $top

    lassign [loop_decks::steady_reference 5e-9 [expr {1.0 / $fref}] $settling_cycles] rising periods
    set stop [expr {[lindex $rising end] + 0.5 / $fref}]
    # the ring is an event model here, so the steps a cycle count reference cycles
    set step [expr {1.0 / ($fref * $settling_steps)}]
    set data [file join $dir settling.txt]
    set deck [file join $dir settling.cir]
    set half [expr {$vdd / 2.0}]
    # after lock is flagged the run goes on in steps of a few cycles until the last window reads under
    # 70 ppm, or to its full length; the margin covers the measured window, which ends up to a cycle earlier
    set check [expr {5.0 / $fref}]
    set window [expr {($window_cycles + 2) / $fref}]
    set last_check [expr {$stop - $check}]
    set window_edges [expr {$window_cycles + 1}]
    set control [subst -nocommands {save v(ref_clk) v(fb) v(xpll.vctrl) v(xpll.c1top) v(lock_pin) v(pfd_enable_pin) v(preset_pin)
stop when v(lock_pin) > $half
tran $step $stop 0 $step
let now = time\[length(time) - 1\]
let going = now lt $last_check
while going
  let next = now + $check
  delete all
  stop when time > \$&next
  resume
  let now = time\[length(time) - 1\]
  let window_start = now - $window
  meas tran fb_first when v(fb)=$half rise=1 td=\$&window_start
  meas tran fb_last when v(fb)=$half rise=$window_edges td=\$&window_start
  let window_error = abs($window_cycles / (fb_last - fb_first) / $fref - 1)
  let going = (window_error ge 70e-6) * (now lt $last_check)
end
delete all
let run_end = time\[length(time) - 1\]
print run_end}]
    append control \n[loop_decks::write_data $data {v(ref_clk) v(fb) v(xpll.vctrl) v(xpll.c1top) v(lock_pin) v(preset_pin)}]
    append control "\nmeas tran first_enable when v(pfd_enable_pin)=$half rise=1\nlet time_points = length(time)\nprint time_points"
    loop_decks::write_deck $deck "alauda-tile settling run at N = $modulus, stand-in ring and divider" \
        [list $header $netlist [loop_decks::standard_cells] [file join $root benches behavioural blocks.spice] [file join $dir settling_top.spice]] \
        "[loop_calibration::models $calibration $vdd]\n\n[loop_decks::closed_loop [loop_decks::reference $rising $periods] $image]" \
        $control
    return [dict create deck $deck data $data log [file join $dir settling.log]]
}

proc loop_runs::settling_figures {run log cpu_s vdd fref modulus} {
    variable window_cycles
    set values [printed_values $log {first_enable time_points run_end}]
    set text [loop_decks::measure -m model.measure settling [dict get $run data] --fref $fref --n $modulus --vdd $vdd \
                  --cycles $window_cycles --ref v(ref_clk) --fb v(fb) --lock v(lock_pin) \
                  --vctrl v(xpll.vctrl) --c1top v(xpll.c1top) --enable-time [dict get $values first_enable]]
    set figures [printed_values $text {lock_error_ppm lock_flagged settled initial_phase_error_ps
                                       phase_error_signed_ps settled_vctrl_v settled_c1top_v}]
    foreach name {lock_time_us settle_time_us} {
        if {[regexp -line "^$name = (\\S+)" $text -> value]} {dict set figures $name $value}
    }
    dict set figures cpu_s $cpu_s
    dict set figures steps_per_cycle [expr {[dict get $values time_points] / ([dict get $values run_end] * $fref)}]
    dict set figures cycles [expr {round([dict get $values run_end] * $fref)}]
    return $figures
}

# the whole transistor deck started in lock, with both filter nodes at the control where the settled
# ring runs at the target, put to standby and woken as pll_control does it. The deck begins on the falling
# edge where the entry drops the pump's enable, with the ring and its bias running; run and the divider fall
# on the next rising edge, and MISN then holds the floor mirrors' gates as they ran. After standby_cycles run
# rises on a reference edge, the divider restarts WAKE_CYCLES edges later and the pfd and pump are released
# on the next falling edge. In lock pll_control drives only levels, so sources hold them through its 1 kOhm
# driver resistance, timed from the reference.
proc loop_runs::transistor_deck {dir name header netlist vdd calibration fref modulus lock_cycles step_kind step_cycles} {
    variable steps_per_cycle
    variable step_margin
    variable standby_cycles
    variable phase_step
    variable frequency_step
    variable supply_step
    variable supply_edge
    if {$step_kind ni {phase frequency supply}} {error "no step of kind $step_kind"}
    set period [expr {1.0 / $fref}]
    set band [dict get $calibration band]
    set lock [format %.6f [dict get $calibration lock_vctrl]]

    set start [expr {$period / 2}]
    set wake_edge $standby_cycles
    set restart_edge [expr {$wake_edge + [wake_cycles]}]
    set step_edge [expr {$restart_edge + 1 + $lock_cycles}]
    set last_edge [expr {$step_edge + $step_cycles}]
    set rising {}
    set periods {}
    set time $start
    for {set k 0} {$k <= $last_edge} {incr k} {
        if {$step_kind eq "phase" && $k == $step_edge} {set time [expr {$time + $phase_step}]}
        set this_period [expr {$step_kind eq "frequency" && $k >= $step_edge ? $period / (1 + $frequency_step) : $period}]
        lappend rising $time
        lappend periods $this_period
        set time [expr {$time + $this_period}]
    }
    # the supply deck runs until its last compare's count window has closed, half a period after the edge
    # and 1 ns more for the reference buffer's delay, because fb may lag by several nanoseconds there
    set tail [expr {$step_kind eq "supply" ? 0.5 * $period + 1e-9 : 0.25 * $period}]
    set stop [expr {[lindex $rising end] + $tail}]

    # standby entry, then the wake; lock falls with the pump's enable and stays low through the deck, since
    # pll_control counts 32 good compares before it sets lock again
    set delay $loop_decks::logic_delay
    set entry [expr {[lindex $rising 0] + $delay}]
    set wake [expr {[lindex $rising $wake_edge] + $delay}]
    set restart [expr {[lindex $rising $restart_edge] + $delay}]
    set release [expr {[lindex $rising $restart_edge] + $period / 2 + $delay}]
    set levels [dict create run 1 bias_enable 1 preset 0 lock 0 status_error 0 divider_reset_b 1 pfd_enable 1 pump_enable 1]
    foreach bit {3 2 1 0} {
        dict set levels band$bit [expr {($band >> $bit) & 1}]
        dict set levels n$bit [expr {($modulus >> $bit) & 1}]
    }
    # the pfd's enable falls with the pump's at the entry; it is held low from the start, since the pfd is
    # idle between compares in lock and its flip-flops would otherwise take an arbitrary operating point
    set times [dict create lock $delay pump_enable [list $delay $release] pfd_enable $release \
        run [list $entry $wake] divider_reset_b [list $entry $restart]]

    set step [expr {1.0 / ($step_margin * $fref * $modulus * $steps_per_cycle)}]
    set data [file join $dir $name.txt]
    set deck [file join $dir $name.cir]
    set step_time [expr {[lindex $rising $step_edge] - 0.5 * $period}]
    set vectors {v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.c1top) i(vvdd)}
    set supply "vvdd vdd 0 {vdd}"
    set logic_supply {}
    if {$step_kind eq "supply"} {
        # the tile's supply drops between two compares; the reference comes from outside the tile and keeps
        # its own, while the sources that hold pll_control's levels follow vdd as the logic would
        set low [format %.6g [expr {1 - $supply_step}]]
        set supply "vvdd vdd 0 pwl(0 {vdd} $step_time {vdd} [expr {$step_time + $supply_edge}] {$low*vdd})"
        set logic_supply vdd
        lappend vectors v(vdd)
    }
    set circuit [join [list $supply [loop_decks::reference $rising $periods] [loop_decks::pll_instance] "" \
        [loop_decks::held_levels $levels $times $logic_supply] \
        "* the filter in lock; one ring node low so the ring starts the same way each run" \
        ".ic v(xpll.vctrl)=$lock v(xpll.c1top)=$lock v(xpll.xvco.n1)=0"] \n]
    loop_decks::write_deck $deck "alauda-tile whole transistor loop at N = $modulus, woken from standby in lock, $step_kind step" \
        [list $header $netlist [loop_decks::standard_cells] [file join $dir transistor_top.spice]] $circuit \
        [join [list "save [join $vectors]" "tran $step $stop 0 $step" [loop_decks::write_data $data $vectors] \
            "let time_points = length(time)" "print time_points"] \n]
    return [dict create deck $deck data $data log [file join $dir $name.log] release $release stop $stop \
        step_time $step_time \
        lock_end [expr {[lindex $rising $step_edge] - 0.25 * $period}]]
}

# pll_control's WAKE_CYCLES, the reference cycles from run to the divider's restart at a wake
proc loop_runs::wake_cycles {} {
    variable root
    set text [loop_decks::read_text [file join $root rtl pll_control.sv]]
    if {![regexp {parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)\s*,} $text -> cycles] || $cycles < 1} {
        error "no WAKE_CYCLES in rtl/pll_control.sv"
    }
    return $cycles
}

# the analog top level with the wire load estimates of the block benches, so that the ring of the
# transistor run is loaded as in the ring runs that place its lock
proc loop_runs::wired_top {} {
    set loads [join {
        "* wire load estimates between blocks"
        "cwire_floor floor_bias vss 20f"
        "cwire_pump pump_bias vss 20f"
        "cwire_clock clk vss 20f"
        "cwire_fb fb vss 20f"
        ".ends pll_analog"} \n]
    set top [loop_decks::top_level {}]
    if {![regsub -line {^\.ends pll_analog$} $top $loads top]} {error "no end of pll_analog in spice/pll.spice"}
    return $top
}

# the settling run and the three transistor decks side by side, the longest first
proc loop_runs::run {dir header netlist vdd calibration fref modulus} {
    variable lock_cycles
    variable frequency_lock_cycles
    variable phase_cycles
    variable frequency_cycles
    variable supply_lock_cycles
    variable supply_cycles
    write_file [file join $dir transistor_top.spice] [wired_top]
    set decks [dict create \
        phase [transistor_deck $dir transistor_phase $header $netlist $vdd $calibration $fref $modulus $lock_cycles \
                   phase $phase_cycles] \
        frequency [transistor_deck $dir transistor_frequency $header $netlist $vdd $calibration $fref $modulus \
                       $frequency_lock_cycles frequency $frequency_cycles] \
        supply [transistor_deck $dir transistor_supply $header $netlist $vdd $calibration $fref $modulus \
                    $supply_lock_cycles supply $supply_cycles] \
        settling [settling_deck $dir $header $netlist $vdd $calibration $fref $modulus]]
    set jobs {}
    dict for {kind run} $decks {
        lappend jobs [list [dict get $run deck] [dict get $run log] {}]
    }
    set started [clock milliseconds]
    set texts [run_ngspice_jobs $jobs [llength $jobs]]
    set wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
    set logs [dict create]
    set cpu [dict create]
    foreach kind [dict keys $decks] text $texts timing $::spice_jobs_timing {
        dict set logs $kind $text
        dict set cpu $kind [lindex $timing 1]
    }
    set settling [settling_figures [dict get $decks settling] [dict get $logs settling] [dict get $cpu settling] \
        $vdd $fref $modulus]
    set transistor [transistor_figures $decks $logs $cpu $vdd $calibration $fref $modulus]
    return [dict create settling $settling transistor $transistor wall_s $wall_s]
}

proc loop_runs::transistor_figures {decks logs cpu vdd calibration fref modulus} {
    variable lock_cycles
    variable frequency_lock_cycles
    variable model_start_cycle
    variable spur_cycles
    set target [expr {$fref * $modulus}]
    set steps 1e9
    set cpu_s 0.0
    foreach kind {phase frequency supply} {
        set log [dict get $logs $kind]
        set points [printed_value $log time_points]
        set steps [expr {min($steps, $points / ([dict get $decks $kind stop] * $target))}]
        set cpu_s [expr {$cpu_s + [dict get $cpu $kind]}]
    }

    # spur, power and phase error in lock over the last cycles of the phase deck, from the fourth cycle after
    # the step; the spur over the cycles after the wake is printed beside it, because the wake's phase error
    # is still being corrected there
    set phase [dict get $decks phase]
    set arguments [list --fref $fref --n $modulus --vdd $vdd --cycles $spur_cycles --clock v(clk_out) \
        --ref v(ref_clk) --fb v(fb) --supply i(vvdd)]
    set text [loop_decks::measure -m model.measure loop [dict get $phase data] {*}$arguments --end [dict get $phase stop]]
    set figures [printed_values $text {spur_dbc phase_error_ps power_mw}]
    set text [loop_decks::measure -m model.measure loop [dict get $phase data] {*}$arguments --end [dict get $phase lock_end]]
    dict set figures wake_spur_dbc [printed_value $text spur_dbc]

    set lock [format %.6f [dict get $calibration lock_vctrl]]
    set common [list --parameters [dict get $calibration parameters] --band [dict get $calibration band] --n $modulus \
        --vdd $vdd --ring-scale [dict get $calibration scale] --ring-pole [dict get $calibration ring_pole] --vctrl $lock \
        --c1top $lock --clock v(clk_out) --ref v(ref_clk) --fb v(fb) \
        --vctrl-column v(xpll.vctrl) --c1top-column v(xpll.c1top) --start-cycle $model_start_cycle]
    set text [loop_decks::measure -m model.agreement compare [dict get $phase data] {*}$common \
                  --release [dict get $phase release] --lock-cycles $lock_cycles --phase-step [dict get $phase step_time]]
    set figures [dict merge $figures [printed_values $text {count_right correction_right phase_step_error_pct
        first_phase_error_ps tenth_phase_error_ps start_vctrl_mv start_c1top_mv start_ring_control_mv model_kvco_mhz_per_v
        model_pump_gain_ua}]]
    set frequency [dict get $decks frequency]
    set text [loop_decks::measure -m model.agreement compare [dict get $frequency data] {*}$common \
                  --release [dict get $frequency release] --lock-cycles $frequency_lock_cycles \
                  --frequency-step [dict get $frequency step_time]]
    set values [printed_values $text {count_right frequency_step_error_pct start_vctrl_mv}]
    dict set figures frequency_step_error_pct [dict get $values frequency_step_error_pct]
    dict set figures frequency_start_vctrl_mv [dict get $values start_vctrl_mv]
    dict set figures count_right [expr {[dict get $figures count_right] && [dict get $values count_right]}]

    set supply [dict get $decks supply]
    set text [loop_decks::measure -m model.agreement supply [dict get $supply data] --vdd $vdd \
                  --release [dict get $supply release] --step-time [dict get $supply step_time] \
                  --step-edge $loop_runs::supply_edge --clock v(clk_out) --ref v(ref_clk) --fb v(fb) \
                  --vctrl-column v(xpll.vctrl) --supply-column v(vdd)]
    set figures [dict merge $figures [printed_values $text $loop_runs::supply_figures]]
    dict set figures supply_cpu_s [dict get $cpu supply]
    dict set figures cpu_s $cpu_s
    dict set figures steps_per_cycle $steps
    return $figures
}
