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
foreach path [list $header $netlist $stdcells] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
cd $env(SIGNOFF_DIR)

# the leakage row is judged at 125 C whatever the corner's temperature
set in [open $header]
set text [read $in]
close $in
set lines {}
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*\.temp\M} $line]} {
        lappend lines $line
    }
}
lappend lines ".temp 125"
set hot_header [file join [pwd] hot_header.spice]
set out [open $hot_header w]
puts $out [join $lines \n]
close $out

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

# net charge with aligned edges, and the phase offset that cancels it
set offset 0.0
foreach level $window {
    set tag [string map {. p} $level]
    deck edges aligned_$tag [list @OFFSET@ 0 @VSTART@ $level @FIRST@ {} @PRINTFIRST@ {}]
    lassign [simulate aligned_$tag {charge_fc reset_ps}] charge reset
    set offset_here [expr {$charge * 1e-15 / ($icp * 1e-6) * 1e12}]
    figure charge_fc_$tag $charge
    figure reset_ps_$tag $reset
    set offset [expr {max($offset, abs($offset_here))}]
}
figure offset_ps $offset

# in_window for small and large phase errors of either sign
set change 0.0
foreach {lead expected} {0.5n 1 -0.5n 1 1.5n 0 -1.5n 0} {
    set tag [string map {. p - minus} $lead]
    if {$expected} {
        set first [list @FIRST@ {meas tran window_first when v(in_window)=@HALF@ rise=1} @PRINTFIRST@ {print window_first}]
    } else {
        set first [list @FIRST@ {} @PRINTFIRST@ {}]
    }
    deck edges window_$tag [concat [list @OFFSET@ $lead @VSTART@ 0.85] $first]
    lassign [simulate window_$tag {window_level ref_first fb_first}] level ref_first fb_first
    set reading [expr {$level > 0.5 ? 1 : 0}]
    figure in_window_$tag $reading %d
    if {$reading != $expected} {
        puts stderr "pump: in_window reads $reading with fb $lead after ref"
    }
    if {$expected} {
        lassign [simulate window_$tag {window_first}] first
        set change [expr {max($change, ($first - max($ref_first, $fb_first)) * 1e9)}]
    }
}
figure window_change_ns $change

# standby leakage at 125 C
deck leakage leakage [list @HEADER@ $hot_header]
set values [simulate leakage {leakage_na[0] leakage_na[4] leakage_na[8] window_standby[4]}]
set worst 0.0
foreach value [lrange $values 0 2] {
    if {abs($value) > abs($worst)} {
        set worst $value
    }
}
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
