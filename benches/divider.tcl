source [file join [file dirname [file normalize [info script]]] divider_check.tcl]

set header [required_env SIGNOFF_HEADER]
set netlist [required_env SIGNOFF_NETLIST]
set folder [required_env SIGNOFF_DIR]
set started [clock milliseconds]

# restart at n = 14, the changes 10 to 14 and 14 to 7, and power at n = 14 in the third section, at 700 MHz
set plan {{14 2} {10 2} {14 3} {7 3}}
set result [divider_check::run $folder $header $netlist 700 $plan clock_700 {10:14 14:7}]
lassign [lindex [dict get $result sections] 2] modulus power_start power_stop
set data [dict get $result data]
set vdd [dict get $result vdd]
set figures [printed_values [dict get $result text] {sequence_right n_change_ok}]
set latency [printed_values [divider_check::measure latency $data --vdd $vdd --n 14 --clock v(clk) --fb v(fb) \
                                 --reset v(reset_b)] restart_latency_ns]
set power [printed_values [divider_check::measure cycle-power $data --vdd $vdd --supply i(vdivider) --fb v(fb) \
                               --start $power_start --stop [expr {$power_stop + 3 * [dict get $result period]}]] \
               power_mw]

# highest clock of the list at which every modulus counts right, by bisection over the list; it takes
# a divider that counts at one frequency to count at every lower one
set frequencies {1000 1250 1500 1750 2000 2250 2500}
set passed -1
set failed [llength $frequencies]
if {[dict get $figures sequence_right] != 1} {set failed 0}
for {set probe 0} {$probe < 4 && $failed - $passed > 1} {incr probe} {
    set middle [expr {($passed + $failed) / 2}]
    if {[divider_check::counts_right $folder $header $netlist [lindex $frequencies $middle]]} {
        set passed $middle
    } else {
        set failed $middle
    }
}
if {$failed - $passed > 1} {error "the search over clock frequencies did not close"}
if {[dict get $figures sequence_right] != 1} {
    set highest 0
} elseif {$passed < 0} {
    set highest 700
} else {
    set highest [lindex $frequencies $passed]
}

print_figure max_clock_mhz $highest
print_figure counts_right_700 [dict get $figures sequence_right]
print_figure restart_latency_ns [dict get $latency restart_latency_ns]
print_figure power_mw [dict get $power power_mw]
print_figure n_change_ok [dict get $figures n_change_ok]
print_figure steps_per_cycle $divider_check::steps_per_cycle
print_figure wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
