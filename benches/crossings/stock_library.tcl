# usage: tclsh benches/crossings/stock_library.tcl [CORNER]
# clock_buffer into 0.5 pF with the kit's stock binned library, which refuses some finger widths
# that signoff's continuous models accept
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib spice.tcl]

set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
set supply [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]
set library [file join [required_env PDK_ROOT] sky130A libs.tech ngspice sky130.lib.spice]
set cells [file join [required_env PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set netlist [file normalize build/cells/clock_buffer.spice]
foreach path [list $library $cells $netlist] {
    if {![file readable $path]} {error "cannot read $path (run make netlist first)"}
}

set folder [file normalize build/crossings/stock_library]
file mkdir $folder
set period 1.4286e-9
set edge 40e-12
set high_time [expr {$period / 2 - $edge}]
set step [expr {$period / 50}]
set stop [expr {8 * $period}]
set low [expr {0.2 * $supply}]
set high [expr {0.8 * $supply}]

set deck [file join $folder buffer_$corner.cir]
write_file $deck [subst -nocommands {* clock_buffer into 0.5 pF, stock library at $corner, 27 C
.lib $library $corner
.include $netlist
.include $cells
.temp 27
vsupply vdd 0 $supply
vsource source 0 pulse(0 $supply 0 $edge $edge $high_time $period)
xtap_in source 0 0 vdd vdd tap sky130_fd_sc_hd__inv_1
xtap tap 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xbuffer vdd 0 clk clock_out clock_buffer
ctile clock_out 0 0.5p
.control
set num_threads=1
option method=trap
tran $step $stop 0 $step
meas tran rise_low when v(clock_out)=$low rise=4
meas tran rise_high when v(clock_out)=$high rise=4
meas tran fall_high when v(clock_out)=$high fall=4
meas tran fall_low when v(clock_out)=$low fall=4
let rise_ps = (rise_high - rise_low) * 1e12
let fall_ps = (fall_low - fall_high) * 1e12
print rise_ps fall_ps
.endc
.end
}]
set figures [printed_values [run_ngspice $deck [file join $folder buffer_$corner.log]] {rise_ps fall_ps}]
foreach name {rise_ps fall_ps} {print_figure $name [dict get $figures $name]}
