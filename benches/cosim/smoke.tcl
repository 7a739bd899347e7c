#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $bench_dir]]

if {[info exists env(COSIM_BUILD_DIR)]} {
    set build_dir $env(COSIM_BUILD_DIR)
} else {
    set build_dir [file join $root build cosim]
}
file mkdir $build_dir

set image [file join $build_dir pll_control_cosim.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -o $image -s pll_control_cosim \
        -P pll_control_cosim.DIVIDE=14 -P pll_control_cosim.BAND=5 \
        [file join $root rtl pll_control.sv] [file join $bench_dir pll_control_cosim.sv] 2>@1} message]} {
    puts "compile failed: $message"
    exit 1
}

# d_cosim finds the compiled image relative to the working folder
cd $build_dir
if {[catch {exec ngspice -b [file join $bench_dir smoke.cir] 2>@1} log]} {
    puts "ngspice failed: $log"
    exit 1
}
set log_file [open [file join $build_dir smoke.log] w]
puts $log_file $log
close $log_file

foreach line [split $log "\n"] {
    if {[regexp {^Error} $line] || [regexp {failed!} $line]} {
        puts "simulation error: $line"
        exit 1
    }
    if {[regexp {^(\w+) = (\S.*)$} $line -> name value]} {
        set figure($name) [string trim $value]
    }
}

set failures 0

# each check is a name, a low and a high bound
set checks {
    divider_reset_b_after_ref_rise_ns 0.0 1.5
    pfd_enable_after_ref_rise_ns 10.0 11.5
    lock_cycles_after_pfd_enable 33.9 34.1
    lock_fall_ns 2000.0 3000.0
    lock_second_rise_ns 3000.0 4000.0
    error_v -0.1 0.1
}
foreach {name low high} $checks {
    if {![info exists figure($name)] || ![string is double -strict $figure($name)]} {
        puts "FAIL $name missing or unreadable"
        incr failures
        continue
    }
    set value $figure($name)
    if {$value < $low || $value > $high} {
        puts "FAIL $name = $value, expected $low to $high"
        incr failures
    } else {
        puts "$name = $value"
    }
}

set order {bias_enable_ns run_ns divider_reset_b_ns pfd_enable_ns lock_rise_ns}
set times {}
foreach name $order {
    if {![info exists figure($name)] || ![string is double -strict $figure($name)]} {
        puts "FAIL $name missing or unreadable"
        incr failures
    } else {
        puts "$name = $figure($name)"
        lappend times $figure($name)
    }
}
if {[llength $times] == [llength $order] && $times ne [lsort -real $times]} {
    puts "FAIL start-up order is not $order"
    incr failures
}

# n = 14 and band = 5 as bit levels, most significant first
foreach {name expected} {n_v {1 1 1 0} band_v {0 1 0 1}} {
    if {![info exists figure($name)]} {
        puts "FAIL $name missing"
        incr failures
        continue
    }
    set bits {}
    foreach level $figure($name) {lappend bits [expr {$level > 0.9 ? 1 : 0}]}
    if {$bits ne $expected} {
        puts "FAIL $name = $figure($name), expected bits $expected"
        incr failures
    }
}

puts [expr {$failures == 0 ? "smoke passed" : "smoke failed, $failures checks"}]
exit [expr {$failures == 0 ? 0 : 1}]
