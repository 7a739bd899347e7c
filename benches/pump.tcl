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
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set stdcells [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set templates [file join [file dirname [file normalize [info script]]] pump]
source [file join $templates measure.tcl]
set started [clock milliseconds]
foreach path [list $header $netlist $stdcells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
cd $env(SIGNOFF_DIR)

proc deck {template name values} {
    global templates header netlist stdcells vdd
    set in [open [file join $templates $template.spice]]
    set text [read $in]
    close $in
    set map [list @HEADER@ $header @NETLIST@ $netlist @STDCELLS@ $stdcells \
        @DRIVERS@ [file join $templates drivers.spice] @VDD@ $vdd @HALF@ [expr {$vdd / 2.0}]]
    set text [string map $map [string map $values $text]]
    if {[regexp {@[A-Z]+@} $text hole]} {
        fail "$name: $hole left unset"
    }
    set out [open $name.spice w]
    puts -nonewline $out $text
    close $out
}

# runs a deck and returns its printed values; any error or missing value fails the bench
proc simulate {name wanted} {
    if {[catch {exec ngspice -b $name.spice > $name.log 2>@1} message]} {
        fail "$name: ngspice failed ($message), see $name.log"
    }
    set in [open $name.log]
    set log [read $in]
    close $in
    foreach pattern {{(?n)^Error} {(?n)measurement .* failed} {(?n)^\s*Simulation interrupted}} {
        if {[regexp -nocase $pattern $log hit]} {
            fail "$name: '$hit' in $name.log"
        }
    }
    set result {}
    foreach key $wanted {
        set pattern "(?n)^[string map {( \\( ) \\) [ \\[ ] \\]} $key]\\s*=\\s*(\\S+)\\s*$"
        if {![regexp $pattern $log -> value] || ![string is double -strict $value]} {
            fail "$name: no value for $key in $name.log"
        }
        lappend result $value
    }
    return $result
}

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

set window {0.45 0.85 1.25}

# up and down currents
deck currents currents {}
lassign [simulate currents {up_ua[0] up_ua[1] up_ua[2] down_ua[0] down_ua[1] down_ua[2]}] \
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

# zero-charge phase error at three control levels, each from one deck so the mismatch sample is shared
set phase_errors {-0.2e-9 0 0.2e-9}
set offsets {}
foreach level $window {
    set tag [string map {. p} $level]
    set runs {}
    foreach error $phase_errors index {0 1 2} {
        lappend runs "alterparam offset=$error" "reset" "tran 5p 45n 0 50p" \
            "meas tran q$index integ i(vmeter) from=22.5n to=42.5n" "print q$index" \
            "meas tran level$index find v(in_window) at=44n" "print level$index"
    }
    deck charge charge_$tag [list @VSTART@ $level @RUNS@ [join $runs \n]]
    lassign [simulate charge_$tag {q0 q1 q2 level0 level1 level2}] q0 q1 q2 level0 level1 level2
    lassign [pump_zero_charge $phase_errors [list $q0 $q1 $q2]] zero slope
    foreach level [list $level0 $level1 $level2] error $phase_errors {
        if {[pump_reading $level $vdd] != 1} { fail "in_window reads 0 with fb $error s after ref" }
    }
    figure offset_ps_$tag [expr {$zero * 1e12}]
    figure charge_gain_ua_$tag [expr {$slope * 1e6}]
    lappend offsets [expr {$zero * 1e12}]
}
figure offset_ps [expr {abs([pump_worst $offsets])}]

# charge released after a 5 ns one-sided pulse, either way, against a run without the pulse
set runs {}
foreach {side kick} {none 0 up 5e-9 down -5e-9} {
    lappend runs "alterparam kick=$kick" "reset" "tran 5p 95n 0 50p"
    foreach {name from to} {pulse 35n 55n next 55n 75n later 75n 95n} {
        lappend runs "meas tran ${side}_$name integ i(vmeter) from=$from to=$to"
    }
    lappend runs "print ${side}_pulse ${side}_next ${side}_later"
}
deck charge kick [list @VSTART@ 0.85 @RUNS@ [join $runs \n]]
set names {}
foreach side {none up down} {
    lappend names ${side}_pulse ${side}_next ${side}_later
}
lassign [simulate kick $names] none_pulse none_next none_later up_pulse up_next up_later down_pulse down_next down_later
set errors {}
foreach side {up down} {
    figure kick_${side}_pulse_fc [expr {[set ${side}_pulse] * 1e15}]
    set error [pump_kick_error [list $none_next $none_later] [list [set ${side}_next] [set ${side}_later]]]
    figure kick_${side}_error_fc [expr {$error * 1e15}]
    lappend errors $error
}
figure kick_charge_fc [expr {abs([pump_worst $errors]) * 1e15}]

# in_window for phase errors beyond the window, and the delay lines that set its width
set delays {}
set runs {}
foreach {side lead} {up 1.5e-9 down -1.5e-9} {
    lappend runs "alterparam offset=$lead" "reset" "tran 5p 45n 0 50p" \
        "meas tran ${side}_level find v(in_window) at=44n" \
        "meas tran ${side}_edge when v($side)=@HALF@ rise=2" \
        "meas tran ${side}_late when v(xpfd.${side}_late)=@HALF@ rise=1 td=\$&${side}_edge" \
        "let ${side}_delay = ${side}_late - ${side}_edge" "print ${side}_level ${side}_delay"
}
deck charge window [list @VSTART@ 0.85 @RUNS@ [join $runs \n]]
lassign [simulate window {up_level up_delay down_level down_delay}] up_level up_delay down_level down_delay
foreach side {up down} level [list $up_level $down_level] {
    set reading [pump_reading $level $vdd]
    figure in_window_${side}_1p5ns $reading %d
    if {$reading != 0} { fail "in_window reads 1 with a 1.5 ns $side pulse" }
}
figure window_width_ns [expr {min($up_delay, $down_delay) * 1e9}]

# standby leakage at the bench's temperature
deck leakage leakage {}
set values [simulate leakage {leakage_na[0] leakage_na[4] leakage_na[8] window_standby[4]}]
set worst [pump_worst [lrange $values 0 2]]
figure leakage_na [expr {abs($worst)}]
figure leakage_signed_na $worst
figure in_window_standby [expr {[lindex $values 3] > 0.5 ? 1 : 0}] %d

# preset from either end of the window
set settle 0.0
set error 0.0
foreach level {0.45 1.25} {
    set tag [string map {. p} $level]
    deck preset preset_$tag [list @VSTART@ $level]
    lassign [simulate preset_$tag {preset_ns preset_error_mv}] time offset_mv
    set settle [expr {max($settle, $time)}]
    if {abs($offset_mv) > abs($error)} {
        set error $offset_mv
    }
}
figure preset_ns $settle
figure preset_error_mv $error
figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
