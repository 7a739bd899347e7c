#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $bench_dir cocotb.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set build_dir $env(SIGNOFF_DIR)
} else {
    set build_dir [file join $root build logic]
}
file mkdir $build_dir
set started [clock milliseconds]

# self-checking bench around the time model
set extra {}
if {[info exists env(LOGIC_ONLY)]} {lappend extra LOGIC_ONLY $env(LOGIC_ONLY)}
if {[catch {run_cocotb $root [file join $build_dir cocotb] benches.logic.cases bench.log $extra} log]} {
    puts "logic bench: $log"
    exit 1
}

set declared ""
set failures ""
set listed {}
set failed_names {}
foreach line [split $log "\n"] {
    if {[regexp {^cases = (\d+)$} $line -> declared]} continue
    if {[regexp {^case (\w+): (pass|FAIL)} $line -> name verdict]} {
        puts $line
        lappend listed $name
        if {$verdict eq "FAIL"} {lappend failed_names $name}
    } elseif {[regexp {^failures = (\d+)$} $line -> failures]} {
    }
}
if {$declared eq "" || $failures eq "" || [llength $listed] != $declared || $failures != [llength $failed_names]} {
    puts "logic bench: the run ended early or its summary does not match its cases (log in $build_dir/cocotb/bench.log)"
    exit 1
}
puts "missed cases: [expr {[llength $failed_names] ? [join $failed_names] : {none}}]"

# the supply-step cases answer a row of their own
set supply_failures [llength [lsearch -all -glob $failed_names supply_step_*]]
set supply_cases [llength [lsearch -all -glob $listed supply_step_*]]
if {$supply_cases == 0 && ![info exists env(LOGIC_ONLY)]} {
    puts "logic bench: no supply-step case ran"
    exit 1
}

# reset test in icarus, counting samples with an unknown output
set image [file join $build_dir reset_test.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -I [file join $root tests logic] -o $image -s reset_test [file join $root rtl pll_control.sv] \
        [file join $root tests logic reset_test.sv] 2>@1} message]} {
    puts "reset test: compile failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image 2>@1} reset_log]} {
    puts "reset test: simulation failed: $reset_log"
    exit 1
}
if {![regexp -line {^unknown_samples = (\d+)$} $reset_log -> unknown] || ![regexp -line {^DONE } $reset_log]} {
    puts "reset test: no count of unknown samples, the test stopped early"
    exit 1
}
foreach line [split $reset_log "\n"] {
    if {[string match "FAIL *" $line] || [string match "unknown output*" $line]} {puts "reset test: $line"}
}

puts "failures = [expr {$failures - $supply_failures}]"
puts "supply_step_failures = $supply_failures"
puts "unknown_outputs = $unknown"
puts "wall_time_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
