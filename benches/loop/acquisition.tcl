# whole transistor acquisition at N = 14 (make loop): every analog block on transistors, pll_control in
# d_cosim from its own reset, preset and band; no initial conditions
# usage: tclsh benches/loop/acquisition.tcl typical|slow|fast, from the project's root

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
source [file join $here decks.tcl]
source [file join $here calibration.tcl]

set corners {
    typical {process tt vdd 1.80 temp 27 res nom cap nom rescap res_typical__cap_typical}
    slow {process ss vdd 1.71 temp 125 res high cap high rescap res_high__cap_high}
    fast {process ff vdd 1.89 temp -40 res low cap low rescap res_low__cap_low}
}
set corner [lindex $argv 0]
if {![dict exists $corners $corner]} {error "usage: acquisition.tcl typical|slow|fast"}
set pdk [required_env PDK_ROOT]
set root [pwd]
set dir [file normalize [file join build loop $corner]]
file mkdir $dir

# models and cells as signoff gives them to its benches
set kit [file join $pdk sky130A libs.tech combined]
dict with corners $corner {
    set lines [list "* $corner" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
                      continuous/parameters_cap_$cap.spice continuous/models_global.spice \
                      continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                      continuous/models_resistors.spice continuous/models_capacitors.spice \
                      corners/$process.spice corners/$process/specialized_cells.spice \
                      rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
}
set header [file join $dir header.spice]
write_file $header "[join $lines \n]\n"
set cells {}
foreach cell {vco bias_startup pfd charge_pump loop_filter divider clock_buffer} {
    append cells [loop_decks::read_text [file join $root build cells $cell.spice]]
}
set netlist [file join $dir cells.spice]
write_file $netlist $cells
set vdd [dict get $corners $corner vdd]

set fref 50e6
set modulus 14
set target [expr {$fref * $modulus}]
set reference_cycles 300
set step 25e-12
set started [clock milliseconds]

# the band the search ends with: nearest centre at vmid, from short runs of benches/tuning's oscillator deck
set circuit [loop_decks::read_text [file join $here .. tuning circuit.cir]]
set settle 20e-9
set cycles 8
set steps_per_cycle 50
set margin 1.35
set runs [dict create]
set lowest_steps 1e9
set vmid [log_value [run_deck acquisition_bias "op\nlet vmid_v = v(vmid)\nprint vmid_v"] vmid_v]
set lines {}
for {set band 0} {$band < 16} {incr band} {
    lappend lines [point c$band $band $vmid 1 [expr {65e6 * (4 + $band)}]]
}
set text [run_deck acquisition_bands [join $lines \n]]
set centres {}
for {set band 0} {$band < 16} {incr band} {
    lappend centres [lindex [result $text c$band] 0]
}
set band [nearest_band $centres $target]
print_figure band $band %d
print_figure band_error_pct [expr {100.0 * ([lindex $centres $band] / $target - 1)}]

set image [loop_decks::control_image $dir $modulus $band]
write_file [file join $dir top.spice] [loop_decks::top_level {}]
lassign [loop_decks::steady_reference 5e-9 [expr {1.0 / $fref}] $reference_cycles] rising periods
set stop [expr {[lindex $rising end] + 0.5 / $fref}]
set data [file join $dir acquisition.txt]
set deck [file join $dir acquisition.cir]
set half [expr {$vdd / 2.0}]
set vectors {v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) i(vvdd) v(lock_pin) v(pfd_enable_pin)}
loop_decks::write_deck $deck "alauda-tile whole transistor acquisition at N = $modulus" \
    [list $header $netlist [loop_decks::standard_cells] [file join $dir top.spice]] \
    [loop_decks::closed_loop [loop_decks::reference $rising $periods] $image] [join [list \
        "save [join $vectors] v(xpll.c1top) v(preset_pin)" \
        "tran $step $stop 0 $step" \
        [loop_decks::write_data $data $vectors] \
        "meas tran first_enable when v(pfd_enable_pin)=$half rise=1" \
        "let time_points = length(time)" \
        "print time_points"] \n]

set run_started [clock milliseconds]
set log [run_ngspice $deck [file join $dir acquisition.log]]
set wall_s [expr {([clock milliseconds] - $run_started) / 1000.0}]
set values [printed_values $log {first_enable time_points}]
puts [loop_decks::measure -m model.measure loop $data --fref $fref --n $modulus --vdd $vdd --cycles 20 \
          --clock v(clk_out) --ref v(ref_clk) --fb v(fb) --supply i(vvdd) \
          --enable-time [dict get $values first_enable] --lock v(lock_pin)]
print_figure loop_enable_us [expr {[dict get $values first_enable] * 1e6}]
print_figure steps_per_cycle [expr {[dict get $values time_points] / ($target * $stop)}]
print_figure run_wall_s $wall_s
print_figure wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
