# the loop bench's settling and transistor runs

namespace eval loop_runs {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable steps_per_cycle 50
    variable settling_steps 50
    # longest settling run, and the cycles after which it may stop once lock has settled
    variable settling_cycles 300
    variable lock_cycles 10
    variable phase_cycles 12
    variable frequency_cycles 14
    variable phase_step 1e-9
    variable frequency_step 0.005
    variable window_cycles 20
}

proc loop_runs::elapsed {started} {
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

proc loop_runs::settling {dir header netlist vdd calibration fref modulus} {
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
    set cells [loop_decks::standard_cells]
    set blocks [file join $root benches behavioural blocks.spice]
    set top_file [file join $dir settling_top.spice]
    set models [loop_calibration::models $calibration $vdd]
    set reference [loop_decks::reference $rising $periods]
    set instance [loop_decks::pll_instance]
    set logic [loop_decks::logic $image]
    set half [expr {$vdd / 2.0}]
    # after lock is flagged the run goes on in steps of a few cycles until the last window reads under
    # 70 ppm, or to its full length; the margin covers the measured window, which ends up to a cycle earlier
    set check [expr {5.0 / $fref}]
    set window [expr {($window_cycles + 2) / $fref}]
    set last_check [expr {$stop - $check}]
    set window_edges [expr {$window_cycles + 1}]
    write_file $deck [subst -nocommands {* alauda-tile settling run at N = $modulus, stand-in ring and divider
.include $header
.include $netlist
.include $cells
.include $blocks
.include $top_file
$models

vvdd vdd 0 {vdd}
$reference
vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
rreset reset_source reset_b 50
$instance

$logic
.control
set num_threads=1
option method=trap
option klu
save v(ref_clk) v(fb) v(xpll.vctrl) v(xpll.c1top) v(lock_pin) v(pfd_enable_pin) v(preset_pin)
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
print run_end
set wr_singlescale
set wr_vecnames
wrdata $data v(ref_clk) v(fb) v(xpll.vctrl) v(xpll.c1top) v(lock_pin) v(preset_pin)
meas tran first_enable when v(pfd_enable_pin)=$half rise=1
let time_points = length(time)
print time_points
.endc
.end
}]
    set started [clock milliseconds]
    set log [run_ngspice $deck [file join $dir settling.log]]
    set wall_s [elapsed $started]
    set values [printed_values $log {first_enable time_points run_end}]
    set text [loop_decks::measure -m model.measure settling $data --fref $fref --n $modulus --vdd $vdd \
                  --cycles $window_cycles --ref v(ref_clk) --fb v(fb) --lock v(lock_pin) \
                  --vctrl v(xpll.vctrl) --c1top v(xpll.c1top) --enable-time [dict get $values first_enable]]
    set figures [printed_values $text {lock_error_ppm lock_flagged settled initial_phase_error_ps
                                       phase_error_signed_ps settled_vctrl_v settled_c1top_v}]
    foreach name {lock_time_us settle_time_us} {
        if {[regexp -line "^$name = (\\S+)" $text -> value]} {dict set figures $name $value}
    }
    dict set figures wall_s $wall_s
    dict set figures steps_per_cycle [expr {[dict get $values time_points] / ([dict get $values run_end] * $fref)}]
    dict set figures cycles [expr {round([dict get $values run_end] * $fref)}]
    return $figures
}

# whole transistor deck started in lock at the settling run's filter voltages; in lock pll_control drives
# only levels, so sources hold them through its 1 kOhm driver resistance, timed from the reference
proc loop_runs::transistor {dir header netlist vdd calibration settling fref modulus} {
    variable root
    variable steps_per_cycle
    variable lock_cycles
    variable phase_cycles
    variable frequency_cycles
    variable phase_step
    variable frequency_step
    variable window_cycles
    set target [expr {$fref * $modulus}]
    set period [expr {1.0 / $fref}]
    set band [dict get $calibration band]

    # reference: a restart edge, the lock cycles, then a phase step and a frequency step
    set start 5e-9
    set restart_edge 1
    set phase_edge [expr {$restart_edge + 1 + $lock_cycles}]
    set frequency_edge [expr {$phase_edge + $phase_cycles}]
    set last_edge [expr {$frequency_edge + $frequency_cycles}]
    set rising {}
    set periods {}
    set time $start
    for {set k 0} {$k <= $last_edge} {incr k} {
        if {$k == $phase_edge} {set time [expr {$time + $phase_step}]}
        set this_period [expr {$k >= $frequency_edge ? $period / (1 + $frequency_step) : $period}]
        lappend rising $time
        lappend periods $this_period
        set time [expr {$time + $this_period}]
    }
    set stop [expr {[lindex $rising end] + 0.25 * $period}]

    # the divider restarts on a rising edge and the pfd and pump are released on the next falling edge
    set restart [expr {[lindex $rising $restart_edge] + $loop_decks::logic_delay}]
    set release [expr {[lindex $rising $restart_edge] + $period / 2 + $loop_decks::logic_delay}]
    set levels [dict create run 1 bias_enable 1 preset 0 lock 1 error 0 divider_reset_b 1 pfd_enable 1 pump_enable 1]
    foreach bit {3 2 1 0} {
        dict set levels band$bit [expr {($band >> $bit) & 1}]
        dict set levels n$bit [expr {($modulus >> $bit) & 1}]
    }
    set times [dict create divider_reset_b $restart pfd_enable $release pump_enable $release]

    write_file [file join $dir transistor_top.spice] [loop_decks::top_level {}]
    set step [expr {1.0 / ($target * $steps_per_cycle)}]
    set data [file join $dir transistor.txt]
    set deck [file join $dir transistor.cir]
    set cells [loop_decks::standard_cells]
    set top_file [file join $dir transistor_top.spice]
    set reference [loop_decks::reference $rising $periods]
    set instance [loop_decks::pll_instance]
    set held [loop_decks::held_levels $levels $times]
    set vctrl [dict get $settling settled_vctrl_v]
    set c1top [dict get $settling settled_c1top_v]
    write_file $deck [subst -nocommands {* alauda-tile whole transistor loop at N = $modulus, started in lock
.include $header
.include $netlist
.include $cells
.include $top_file

vvdd vdd 0 {vdd}
$reference
$instance

$held
* the filter as the settling run leaves it in lock; one ring node low so the ring starts the same way each run
.ic v(xpll.vctrl)=$vctrl v(xpll.c1top)=$c1top v(xpll.xvco.n1)=0

.control
set num_threads=1
option method=trap
option klu
save v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) i(vvdd)
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
wrdata $data v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) i(vvdd)
let time_points = length(time)
print time_points
.endc
.end
}]
    set started [clock milliseconds]
    set log [run_ngspice $deck [file join $dir transistor.log]]
    set wall_s [elapsed $started]
    set points [dict get [printed_values $log time_points] time_points]

    set lock_end [expr {[lindex $rising $phase_edge] - 0.25 * $period}]
    set text [loop_decks::measure -m model.measure loop $data --fref $fref --n $modulus --vdd $vdd \
                  --cycles [expr {$lock_cycles - 2}] --end $lock_end --clock v(clk_out) --ref v(ref_clk) \
                  --fb v(fb) --supply i(vvdd)]
    set figures [printed_values $text {spur_dbc phase_error_ps power_mw}]

    set text [loop_decks::measure -m model.agreement compare $data --parameters [dict get $calibration parameters] \
                  --band $band --n $modulus --vdd $vdd --vctrl $vctrl --release $release --lock-cycles $lock_cycles \
                  --phase-step [expr {[lindex $rising $phase_edge] - 0.5 * $period}] \
                  --frequency-step [expr {[lindex $rising $frequency_edge] - 0.5 * $period}] \
                  --clock v(clk_out) --ref v(ref_clk) --fb v(fb)]
    set figures [dict merge $figures [printed_values $text {count_right correction_right phase_step_error_pct
        frequency_step_error_pct first_phase_error_ps tenth_phase_error_ps model_kvco_mhz_per_v model_pump_gain_ua}]]
    dict set figures wall_s $wall_s
    dict set figures steps_per_cycle [expr {$points / ($stop * $target)}]
    return $figures
}
