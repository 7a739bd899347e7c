set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib spice.tcl]
source [file join $here buffer.tcl]
set started [clock milliseconds]

set folder [file normalize [required_env SIGNOFF_DIR]]
set header [file normalize [required_env SIGNOFF_HEADER]]
set netlist [file normalize [required_env SIGNOFF_NETLIST]]
set vdd [required_env SIGNOFF_VDD]
set cells [file join [required_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach path [list $header $netlist $cells] {
    if {![file readable $path]} {error "cannot read $path"}
}

set enable_at 5e-9
set startup_stop 1e-6
set frequency 700e6
set steps_per_cycle 50
set edge 40e-12
set period [expr {round(1e13 / $frequency) * 1e-13}]
set buffer_stop [expr {8 * $period}]
set enable_done [expr {$enable_at + $edge}]
set average_from [expr {4 * $period}]
set average_to [expr {7 * $period}]
set half [expr {0.5 * $vdd}]
set low [expr {0.2 * $vdd}]
set high [expr {0.8 * $vdd}]

proc run_deck {folder name text} {
    set path [file join $folder $name.cir]
    write_file $path $text
    return [run_ngspice $path [file join $folder $name.log]]
}

# start-up: enable rises with the supply up, the stopped ring's bias lines and the charge pump as load;
# the pump stays tri-stated and out of preset, as pll_control holds it while it waits for bias_ok; run is
# high, because run low gates the ring's bias as in standby and unit_ua would read the keep-alive alone
set text [run_deck $folder startup [subst -nocommands {* bias start-up into the stopped ring
.include $header
.include $netlist
vbias vdd_bias 0 {vdd}
vring vdd_ring 0 {vdd}
venable enable_source 0 pwl(0 0 $enable_at 0 $enable_done {vdd})
renable enable_source enable 1k
xbias vdd_bias 0 enable floor_bias bias_ok bias_startup
xvco vdd_ring 0 vmid floor_bias 0 0 0 0 vdd_ring clk pump_bias vmid vco
vpump pump_bias pump_input 0
vhigh pump_high 0 {vdd}
xpump vdd_ring 0 pump_input 0 pump_high 0 pump_high 0 0 vmid vctrl c1top charge_pump
xfilter vctrl 0 c1top loop_filter
cwire_floor floor_bias 0 20f
cwire_ok bias_ok 0 20f
.control
set num_threads=1
option method=trap
tran 0.1n $startup_stop 0 1n
meas tran bias_ok_at when v(bias_ok)=$half rise=1
meas tran floor_bias_v find v(floor_bias) at=$startup_stop
meas tran bias_ok_v find v(bias_ok) at=$startup_stop
meas tran bias_supply find i(vbias) at=$startup_stop
meas tran pump_bias_current find i(vpump) at=$startup_stop
let startup_ns = (bias_ok_at - $enable_at) * 1e9
let bias_ua = -bias_supply * 1e6
let unit_ua = pump_bias_current * 1e6
print startup_ns bias_ua unit_ua
.endc
.end
}]]
set figures [printed_values $text {startup_ns floor_bias_v bias_ok_v bias_ua unit_ua}]

# output buffer: the tap's edges through two kit inverters, into the tile clock load
set buffer_body [buffer_deck_body {vdd} $period $edge $buffer_stop $low $high]
set text [run_deck $folder buffer [subst -nocommands {* clock_buffer into 0.5 pF at 700 MHz
.include $header
.include $netlist
.include $cells
$buffer_body
meas tran buffer_supply avg i(vsupply) from=$average_from to=$average_to
let buffer_mw = -buffer_supply * $vdd * 1e3
print buffer_mw
.endc
.end
}]]
set figures [dict merge $figures [printed_values $text {rise_ps fall_ps buffer_mw}]]

foreach name {startup_ns floor_bias_v bias_ok_v bias_ua unit_ua} {
    print_figure $name [dict get $figures $name]
}
print_figure bias_ok_high [expr {[dict get $figures bias_ok_v] > 0.9 * $vdd}]
foreach name {rise_ps fall_ps buffer_mw} {
    print_figure $name [dict get $figures $name]
}
print_figure steps_per_cycle $steps_per_cycle
print_figure wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
