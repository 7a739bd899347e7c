#!/usr/bin/env tclsh
# usage: tclsh benches/logic/model_runs.tcl PARAMETERS.json OUTPUT_FOLDER

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]
source [file join $bench_dir cocotb.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/logic/model_runs.tcl PARAMETERS.json OUTPUT_FOLDER"
    exit 2
}
lassign $argv parameters output
set parameters [file normalize $parameters]
if {![file readable $parameters]} {
    puts stderr "model runs: cannot read $parameters"
    exit 1
}
file mkdir $output
set started [clock milliseconds]

if {[catch {run_cocotb $root [file normalize $output] benches.logic.model_cases model_runs.log \
        [list LOGIC_PARAMETERS $parameters]} log]} {
    puts stderr "model runs: $log"
    exit 1
}

# the supply step's figures are left out where it failed or did not run, and its line says why
set figures {}
foreach line [split $log "\n"] {
    if {[regexp {^((relock|n_step) band = |model runs failed|supply step )} $line]} {puts $line}
    if {[regexp {^(relock_us|n_step_us|supply_step_relock_us|supply_step_overshoot_pct) = ([-+0-9.eE]+)$} $line \
            -> name value]} {
        dict set figures $name $value
    }
}
if {![regexp -line {^model runs done$} $log] || ![dict exists $figures relock_us] || ![dict exists $figures n_step_us]} {
    puts stderr "model runs: the runs did not finish (log in [file join $output model_runs.log])"
    exit 1
}
dict for {name value} $figures {puts "$name = $value"}
puts "model_runs_wall_time_s = [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]"
