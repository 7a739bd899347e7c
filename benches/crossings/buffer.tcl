# clock_buffer driven from a tap of two kit inverters, as the ring drives it, into the tile's 0.5 pF;
# supply is a number or {vdd}
proc buffer_deck_body {supply period edge stop low high} {
    set step [expr {$period / 50}]
    set high_time [expr {$period / 2 - $edge}]
    return [subst -nocommands {vsupply vdd 0 $supply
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
print rise_ps fall_ps}]
}
