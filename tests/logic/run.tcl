#!/usr/bin/env tclsh

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $test_dir]]
set rtl [file join $root rtl pll_control.sv]

if {[info exists env(LOGIC_BUILD_DIR)]} {
    set build_dir $env(LOGIC_BUILD_DIR)
} else {
    set build_dir [file join $root build logic]
}
file mkdir $build_dir

set benches {reset_test lock_detector_test band_prediction_test divider_fault_test relock_test divide_write_test standby_order_test}
set passed 0
set failed 0

proc miss {text} {
    global failed
    incr failed
    puts "FAIL $text"
}

foreach bench $benches {
    set source [file join $test_dir $bench.sv]
    set image [file join $build_dir $bench.vvp]
    file delete $image

    if {[catch {exec iverilog -g2012 -I $test_dir -o $image -s $bench $rtl $source 2>@1} message]} {
        miss "$bench: compile failed: $message"
        continue
    }

    # vvp exits 0 after $finish even when checks fail, so the verdict comes from the printed lines
    if {[catch {exec vvp -n $image 2>@1} log]} {
        miss "$bench: simulation failed: $log"
        continue
    }

    set bench_passed 0
    set bench_failed 0
    set done_line ""
    foreach line [split $log "\n"] {
        if {[string match "PASS *" $line]} {
            incr bench_passed
            puts "$bench: $line"
        } elseif {[string match "FAIL *" $line]} {
            incr bench_failed
            puts "$bench: $line"
        } elseif {[string match "DONE *" $line]} {
            set done_line $line
        } elseif {[string match "unknown output*" $line]} {
            puts "$bench: $line"
        }
    }

    if {$done_line eq ""} {
        miss "$bench: no end of run line, the bench stopped early"
    } elseif {![regexp {^DONE (\d+) passed, (\d+) failed$} $done_line -> said_passed said_failed]} {
        miss "$bench: unreadable end of run line: $done_line"
    } elseif {$said_passed != $bench_passed || $said_failed != $bench_failed} {
        miss "$bench: counts do not match the printed checks: $done_line"
    } elseif {$bench_passed == 0} {
        miss "$bench: no checks ran"
    }

    incr passed $bench_passed
    incr failed $bench_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed == 0 ? 0 : 1}]
