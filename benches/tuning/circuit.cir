.param supply=1 vc=0.85 b3=0 b2=0 b1=0 b0=0
.param vsup={vdd*supply}

* supplies, split so the ring's own power can be read
vvco vdd_vco 0 {vsup}
vbias vdd_bias 0 {vsup}
vload vdd_load 0 {vsup}

* static controls
venable enable 0 {vsup}
* run as the circuit stands: low at the operating point, parking the ring and gating its bias. Every ring
* run of oscillator.tcl alters it to stay high, with a 0.2 ns low pulse that parks the ring alone
vrun run 0 pwl(0 0 0.3n 0 0.35n {vsup})
vcontrol vctrl 0 {vc}
vband3 band3 0 {b3*vsup}
vband2 band2 0 {b2*vsup}
vband1 band1 0 {b1*vsup}
vband0 band0 0 {b0*vsup}
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vsup})
rreset reset_source reset_b 1k

* device under test with its neighbours; the divider counts N = 7
xbias vdd_bias 0 enable floor_bias bias_ok bias_startup
xvco vdd_vco 0 vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid vco
xdivider vdd_load 0 clk 0 vdd_load vdd_load vdd_load reset_b fb divider
xbuffer vdd_load 0 clk clk_out clock_buffer
cclock_load clk_out 0 0.5p

* the charge pump held as in lock (enabled, up and down low) with the loop filter on vctrl and c1top;
* I_unit is read at the pump's own mirror input
vpump pump_bias pump_input 0
vhigh pump_high 0 {vsup}
xpump vdd_load 0 pump_input 0 pump_high 0 pump_high enable 0 vmid vctrl c1top charge_pump
xfilter vctrl 0 c1top loop_filter

* wire load estimates between blocks
cwire_floor floor_bias 0 20f
cwire_pump pump_bias 0 20f
cwire_clock clk 0 20f
cwire_fb fb 0 20f
