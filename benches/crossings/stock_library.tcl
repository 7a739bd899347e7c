# usage: tclsh benches/crossings/stock_library.tcl [CORNER]
# clock_buffer into 0.5 pF with the kit's stock binned library, which refuses some finger widths
# that signoff's continuous models accept
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] lib spice.tcl]
source [file join $here buffer.tcl]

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
set stop [expr {8 * $period}]
set low [expr {0.2 * $supply}]
set high [expr {0.8 * $supply}]

set deck [file join $folder buffer_$corner.cir]
set buffer_body [buffer_deck_body $supply $period $edge $stop $low $high]
write_file $deck [subst -nocommands {* clock_buffer into 0.5 pF, stock library at $corner, 27 C
.lib $library $corner
.include $netlist
.include $cells
.temp 27
$buffer_body
.endc
.end
}]
set figures [printed_values [run_ngspice $deck [file join $folder buffer_$corner.log]] {rise_ps fall_ps}]
foreach name {rise_ps fall_ps} {print_figure $name [dict get $figures $name]}
