set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]

set dir [required_env SIGNOFF_DIR]
set header [required_env SIGNOFF_HEADER]
set netlist [required_env SIGNOFF_NETLIST]
set vdd [required_env SIGNOFF_VDD]
set pdk [required_env PDK_ROOT]
set root [pwd]

set fref 50e6
set modulus 14
set target_mhz [expr {$fref * $modulus / 1e6}]
set stop_us 4.0
set window_cycles 20
set step_ps 25

# blocks swapped for their behavioural stand-ins while the loop is brought up
set behavioural {}
if {[info exists env(LOOP_BEHAVIOURAL)]} {
    set behavioural $env(LOOP_BEHAVIOURAL)
}

# band and control voltage for the target, as the band search and preset would leave them
proc calibrate {} {
    global dir here target_mhz circuit settle cycles steps_per_cycle margin runs lowest_steps
    source [file join $here tuning figures.tcl]
    source [file join $here tuning oscillator.tcl]
    set circuit [read [open [file join $here tuning circuit.cir]]]
    set settle 20e-9
    set cycles 8
    set steps_per_cycle 50
    set margin 1.35
    set runs [dict create]
    set lowest_steps 1e9
    set target [expr {$target_mhz * 1e6}]

    set text [run_deck calibration_bias "op\nlet vmid_v = v(vmid)\nprint vmid_v"]
    set vmid [log_value $text vmid_v]

    set lines {}
    for {set band 0} {$band < 16} {incr band} {
        lappend lines [point c$band $band $vmid 1 [expr {65e6 * (4 + $band)}]]
    }
    set text [run_deck calibration_bands [join $lines \n]]
    set centres {}
    for {set band 0} {$band < 16} {incr band} {
        lappend centres [lindex [result $text c$band] 0]
    }
    set band [nearest_band $centres $target]

    set controls [list [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}]]
    set f_mid [lindex $centres $band]
    set text [run_deck calibration_control [join [list \
        [point v0 $band [lindex $controls 0] 1 [expr {$f_mid * 0.93}]] \
        [point v2 $band [lindex $controls 2] 1 [expr {$f_mid * 1.07}]]] \n]]
    set curve [list [lindex [result $text v0] 0] $f_mid [lindex [result $text v2] 0]]
    set preset_v [control_for $controls $curve $target $vmid]
    print_figure calibration_vmid_v $vmid
    print_figure calibration_centre_mhz [expr {$f_mid / 1e6}]
    return [list $band $preset_v]
}

if {"vco" in $behavioural} {
    set band 8
    set preset_v 0.85
} else {
    lassign [calibrate] band preset_v
}
print_figure band $band %d
print_figure preset_vctrl_v $preset_v

# control logic for the co-simulation
set vvp [file join $dir pll_control_cosim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp -s pll_control_cosim -P pll_control_cosim.DIVIDE=$modulus \
        -P pll_control_cosim.BAND=$band [file join $root rtl pll_control.sv] \
        [file join $root benches cosim pll_control_cosim.sv]} message]} {
    error "iverilog failed: $message"
}

# top level, with any stand-ins named in place of the leaf cells
set top [read [open [file join $root spice pll.spice]]]
foreach block $behavioural {
    if {![regsub -all -line "^(x\\S+ .*) $block\$" $top "\\1 ${block}_behavioural" top]} {
        error "no instance of $block in spice/pll.spice"
    }
}
set top_file [file join $dir top.spice]
set data_file [file join $dir loop.txt]
write_file $top_file $top
set stand_ins ""
if {[llength $behavioural]} {
    set stand_ins ".include [file join $root benches behavioural blocks.spice]"
}

set outputs {band3 band2 band1 band0 n3 n2 n1 n0 run bias_enable pfd_enable pump_enable preset divider_reset_b lock error}
set drivers ""
foreach output $outputs {
    append drivers "rdrive_$output ${output}_raw ${output}_pin 1k\n"
}

set deck [file join $dir loop.cir]
write_file $deck [subst -nocommands {* alauda-tile loop at N = $modulus
.include $header
.include $netlist
.include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
$stand_ins
.include $top_file

vvdd vdd 0 {vdd}

* the run starts from the preset control voltage, so the pump's preset input stays low

* reference with 100 ps edges through a clock buffer
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_buffer ref_drive 0 0 vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4

vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
rreset reset_source reset_b 50

xpll vdd 0 ref_clk clk_out fb in_window bias_ok band3_pin band2_pin band1_pin band0_pin n3_pin n2_pin n1_pin n0_pin
+ run_pin bias_enable_pin pfd_enable_pin pump_enable_pin 0 divider_reset_b_pin pll_analog
cload clk_out 0 0.5p

* control logic in icarus; one threshold at vdd/2 keeps unknown states out of the verilog side
ainput [ref_clk reset_b fb in_window bias_ok] [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
acontrol [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d]
+ [band3_d band2_d band1_d band0_d n3_d n2_d n1_d n0_d run_d bias_enable_d pfd_enable_d pump_enable_d
+ preset_d divider_reset_b_d lock_d error_d] control
.model control d_cosim simulation="ivlng" sim_args=["$vvp"] delay=300p
aoutput [band3_d band2_d band1_d band0_d n3_d n2_d n1_d n0_d run_d bias_enable_d pfd_enable_d pump_enable_d
+ preset_d divider_reset_b_d lock_d error_d]
+ [band3_raw band2_raw band1_raw band0_raw n3_raw n2_raw n1_raw n0_raw run_raw bias_enable_raw pfd_enable_raw
+ pump_enable_raw preset_raw divider_reset_b_raw lock_raw error_raw] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output resistance of the logic's drivers
$drivers

.ic v(xpll.vctrl)=$preset_v v(xpll.c1top)=$preset_v

.control
set num_threads=1
option method=trap
option klu
save v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) i(vvdd) v(lock_pin) v(pfd_enable_pin)
tran ${step_ps}p ${stop_us}u 0 ${step_ps}p uic
set wr_singlescale
set wr_vecnames
wrdata $data_file v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) i(vvdd) v(lock_pin)
meas tran lock_final find v(lock_pin) at=${stop_us}u
meas tran first_enable when v(pfd_enable_pin)=0.9 rise=1
let time_points = length(time)
print time_points
.endc
.end
}]

set started [clock milliseconds]
set log [run_ngspice $deck [file join $dir loop.log]]
set wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
set values [printed_values $log {lock_final first_enable time_points}]

set measured [exec python3 -m model.measure loop $data_file --fref $fref --n $modulus --vdd $vdd \
    --cycles $window_cycles --clock v(clk_out) --ref v(ref_clk) --fb v(fb) --supply i(vvdd) \
    --enable-time [dict get $values first_enable]]
puts $measured
set cycles [expr {$target_mhz * 1e6 * $stop_us * 1e-6}]
print_figure lock_flagged [expr {[dict get $values lock_final] > $vdd / 2}] %d
print_figure loop_enable_us [expr {[dict get $values first_enable] * 1e6}]
print_figure steps_per_cycle [expr {[dict get $values time_points] / $cycles}]
print_figure wall_s $wall_s
print_figure behavioural_blocks [llength $behavioural] %d
