#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "pump: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} {
    fail "SIGNOFF_VDD is not a number: $vdd"
}
set sampled [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

# the standby and offset parts run alone as their own benches, so the 125 C and the cold offset rows
# do not rerun every deck
set part [expr {[llength $argv] ? [lindex $argv 0] : "all"}]
if {$part ni {all standby offset}} {
    fail "unknown part $part"
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set benches [file dirname [file normalize [info script]]]
set templates [file join $benches pump]
source [file join $benches lib spice.tcl]
source [file join $templates measure.tcl]
source [file join $benches loop decks.tcl]
source [file join $benches loop runs.tcl]
set started [clock milliseconds]
foreach path [list $header $netlist $stdcells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
cd $env(SIGNOFF_DIR)

set period 20e-9
set window {0.45 0.85 1.25}
set jobs {}
set names {}

# writes a deck from its template and queues it
proc deck {template name values} {
    global templates header netlist stdcells vdd jobs names
    set in [open [file join $templates $template.spice]]
    set text [read $in]
    close $in
    set map [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells \
        @DRIVERS@ [file join $templates drivers.spice] @VDD@ $vdd @HALF@ [expr {$vdd / 2.0}]]
    set text [string map $map [string map $values $text]]
    if {[regexp {@[A-Z0-9]+@} $text hole]} {
        fail "$name: $hole left unset"
    }
    write_file $name.spice $text
    lappend jobs [list $name.spice $name.log {}]
    lappend names $name
}

# a transient that also prints its time points, for the steps per cycle
proc transient {tag step stop maximum} {
    return [list "tran $step $stop 0 $maximum" "let points_$tag = length(time)" "print points_$tag"]
}

if {$part eq "standby"} {
    deck leakage leakage {}
} else {

    # up and down currents
    deck currents currents {}

    # zero-charge phase error at three control levels, each from one deck so the mismatch sample is shared.
    # The first cycle after the operating point is measured, which read within 2 ps of the second. The step
    # is 20 ps because 50 ps steps moved the offset at slow by 50 to 100 ps against 10 ps steps.
    set phase_errors {-0.2e-9 0 0.2e-9}
    foreach level $window {
        set tag [string map {. p} $level]
        set runs {}
        foreach error $phase_errors index {0 1 2} {
            lappend runs "alterparam offset=$error" "reset" {*}[transient c$index 2p 25n 20p] \
                "meas tran q$index integ i(vmeter) from=2.5n to=22.5n" "print q$index" \
                "meas tran level$index find v(in_window) at=24n" "print level$index"
        }
        deck charge charge_$tag [list @VSTART@ $level @RUNS@ [join $runs \n]]
    }

    # a mismatch sample moves only the currents and the offset, so a sample run stops here
    if {!$sampled && $part eq "all"} {
        # charge released after a 5 ns one-sided pulse, either way, against a run without the pulse
        set runs {}
        foreach {side kick} {none 0 up 5e-9 down -5e-9} {
            lappend runs "alterparam kick=$kick" "reset" {*}[transient $side 5p 95n 50p]
            foreach {name from to} {pulse 35n 55n next 55n 75n later 75n 95n} {
                lappend runs "meas tran ${side}_$name integ i(vmeter) from=$from to=$to"
            }
            lappend runs "print ${side}_pulse ${side}_next ${side}_later"
        }
        deck charge kick [list @VSTART@ 0.85 @RUNS@ [join $runs \n]]

        # in_window for phase errors beyond the window, and the delay lines that set its width
        set runs {}
        foreach {side lead} {up 1.5e-9 down -1.5e-9} {
            lappend runs "alterparam offset=$lead" "reset" {*}[transient $side 5p 45n 50p] \
                "meas tran ${side}_level find v(in_window) at=44n" \
                "meas tran ${side}_edge when v($side)=@HALF@ rise=2" \
                "meas tran ${side}_late when v(xpfd.${side}_late)=@HALF@ rise=1 td=\$&${side}_edge" \
                "let ${side}_delay = ${side}_late - ${side}_edge" "print ${side}_level ${side}_delay"
        }
        deck charge window [list @VSTART@ 0.85 @RUNS@ [join $runs \n]]

        # release as pll_control does it: enable rises on a falling reference edge, with preset falling on the
        # same edge at a start and already low at a wake, and the first rising edge comes 10 ns later. A wake
        # starts at 0.45 V, where the pump current is least. Each release is compared with the same windows
        # of a run whose pump was already enabled. 50 ps steps moved the charge of these two cycles by 2.7 fC
        # against 10 ps steps, and 20 ps steps came within 0.1 fC.
        # A wake also restarts the ring's gated bias, and pump_bias with it: the running ring is put to
        # standby at 1 ns, run rises again at 301 ns and the release follows on the falling edge after
        # pll_control's WAKE_CYCLES, read from the logic (the reference and fb edges are delayed by t0 to
        # match); the enabled run keeps the bias running with the same timing.
        set wake_t0 [expr {301e-9 + [loop_runs::wake_cycles] * 20e-9 + 10e-9 - 15.5e-9}]
        foreach {case ic preset t0} [list wake ".ic v(vctrl)=0.45 v(c1top)=0.45" 0 $wake_t0 start "" 1 0] {
            set runs {}
            set from [expr {14.5e-9 + $t0}]
            set to [expr {62.5e-9 + $t0}]
            foreach {run asleep} {released 1 enabled 0} {
                set waking [expr {$case eq "wake" && $asleep}]
                lappend runs "alterparam asleep=$asleep" "alterparam starting=$preset" "alterparam t0=$t0" \
                    "alterparam release=[expr {15.5e-9 + $t0}]" "alterparam waking=$waking" \
                    "alterparam wake_at=[expr {$case eq "wake" ? 301e-9 : 2e-9}]" "reset" \
                    {*}[transient ${case}_$run 2p [expr {63e-9 + $t0}] 20p] \
                    "meas tran ${case}_${run}_vctrl integ i(vmeter) from=$from to=$to" \
                    "meas tran ${case}_${run}_c1 integ i(vmeter_c1) from=$from to=$to" \
                    "print ${case}_${run}_vctrl ${case}_${run}_c1"
            }
            deck release release_$case [list @IC@ $ic @RUNS@ [join $runs \n]]
        }

        # standby leakage at the bench's temperature
        deck leakage leakage {}

        # preset from either end of the window
        foreach level {0.45 1.25} {
            set tag [string map {. p} $level]
            deck preset preset_$tag [list @VSTART@ $level]
        }
    }
}

# the longest decks go first
set order {release_wake release_start kick charge_0p45 charge_0p85 charge_1p25 window preset_0p45 preset_1p25 \
    currents leakage}
set queue {}
foreach name $order {
    set k [lsearch -exact $names $name]
    if {$k >= 0} { lappend queue [lindex $jobs $k] }
}
if {[llength $queue] != [llength $jobs]} {
    fail "a deck is missing from the run order"
}
if {[catch {run_ngspice_jobs $queue 4} texts]} {
    fail $texts
}
set logs [dict create]
foreach job $queue text $texts {
    set name [file rootname [lindex $job 0]]
    if {[regexp -nocase -line {^\s*simulation interrupted.*$} $text hit]} {
        fail "$name: '$hit' in $name.log"
    }
    dict set logs $name $text
}

proc values {name wanted} {
    global logs
    if {[catch {printed_values [dict get $logs $name] $wanted} found]} {
        fail "$name: $found"
    }
    set result {}
    foreach key $wanted {
        lappend result [dict get $found $key]
    }
    return $result
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

set fewest {}
proc count_steps {name tags stop} {
    global fewest period
    foreach points [values $name [lmap tag $tags {string cat points_ $tag}]] {
        set steps [expr {$points / ($stop / $period)}]
        if {$fewest eq {} || $steps < $fewest} { set fewest $steps }
    }
}

proc standby_figures {} {
    set values [values leakage {leakage_low leakage_mid leakage_high standby_window}]
    set worst [pump_worst [lrange $values 0 2]]
    figure leakage_na [expr {abs($worst)}]
    figure leakage_signed_na $worst
    figure in_window_standby [expr {[lindex $values 3] > 0.5 ? 1 : 0}] %d
}

if {$part eq "standby"} {
    standby_figures
    figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
    exit 0
}

lassign [values currents {up_low up_mid up_high down_low down_mid down_high}] \
    up_low up_mid up_high down_low down_mid down_high
set icp [expr {($up_mid + $down_mid) / 2.0}]
if {$icp <= 0} {
    fail "pump current $icp uA is not positive"
}
set mismatch 0.0
foreach level $window up [list $up_low $up_mid $up_high] down [list $down_low $down_mid $down_high] {
    set tag [string map {. p} $level]
    figure up_ua_$tag $up
    figure down_ua_$tag $down
    set mismatch [expr {max($mismatch, abs($up - $down) / $icp * 100.0)}]
}
figure icp_ua $icp
figure mismatch_pct $mismatch

set offsets {}
foreach level $window {
    set tag [string map {. p} $level]
    lassign [values charge_$tag {q0 q1 q2 level0 level1 level2}] q0 q1 q2 level0 level1 level2
    count_steps charge_$tag {c0 c1 c2} 25e-9
    if {[catch {pump_zero_charge $phase_errors [list $q0 $q1 $q2]} fit]} {
        fail "charge_$tag: $fit"
    }
    lassign $fit zero slope
    foreach level [list $level0 $level1 $level2] error $phase_errors {
        if {[pump_reading $level $vdd] != 1} { fail "in_window reads 0 with fb $error s after ref" }
    }
    figure offset_ps_$tag [expr {$zero * 1e12}]
    figure charge_gain_ua_$tag [expr {$slope * 1e6}]
    lappend offsets [expr {$zero * 1e12}]
}
figure offset_ps [expr {abs([pump_worst $offsets])}]

if {!$sampled && $part eq "all"} {
    set kick_names {}
    foreach side {none up down} {
        lappend kick_names ${side}_pulse ${side}_next ${side}_later
    }
    lassign [values kick $kick_names] none_pulse none_next none_later up_pulse up_next up_later \
        down_pulse down_next down_later
    count_steps kick {none up down} 95e-9
    set errors {}
    foreach side {up down} {
        figure kick_${side}_pulse_fc [expr {[set ${side}_pulse] * 1e15}]
        set error [pump_excess_charge [list $none_next $none_later] [list [set ${side}_next] [set ${side}_later]]]
        figure kick_${side}_error_fc [expr {$error * 1e15}]
        lappend errors $error
    }
    figure kick_charge_fc [expr {abs([pump_worst $errors]) * 1e15}]

    lassign [values window {up_level up_delay down_level down_delay}] up_level up_delay down_level down_delay
    count_steps window {up down} 45e-9
    foreach side {up down} level [list $up_level $down_level] {
        set reading [pump_reading $level $vdd]
        figure in_window_${side}_1p5ns $reading %d
        if {$reading != 0} { fail "in_window reads 1 with a 1.5 ns $side pulse" }
    }
    figure window_width_ns [expr {min($up_delay, $down_delay) * 1e9}]

    set releases {}
    foreach case {wake start} {
        set name release_$case
        lassign [values $name [list ${case}_released_vctrl ${case}_released_c1 ${case}_enabled_vctrl \
            ${case}_enabled_c1]] released_vctrl released_c1 enabled_vctrl enabled_c1
        count_steps $name [list ${case}_released ${case}_enabled] 63e-9
        set charge [pump_excess_charge [list $enabled_vctrl $enabled_c1] [list $released_vctrl $released_c1]]
        figure enable_${case}_fc [expr {$charge * 1e15}]
        lappend releases $charge
    }
    figure enable_charge_fc [expr {abs([pump_worst $releases]) * 1e15}]

    standby_figures

    set settle 0.0
    set error 0.0
    foreach level {0.45 1.25} {
        set tag [string map {. p} $level]
        lassign [values preset_$tag {preset_ns preset_error_mv}] time offset_mv
        count_steps preset_$tag {preset} 1e-6
        set settle [expr {max($settle, $time)}]
        if {abs($offset_mv) > abs($error)} {
            set error $offset_mv
        }
    }
    figure preset_ns $settle
    figure preset_error_mv $error
}
figure steps_per_cycle $fewest %.0f
figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
