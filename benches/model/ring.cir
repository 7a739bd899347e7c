.param supply=1 vc=0.85 b3=0 b2=0 b1=0 b0=0 n3=0 n2=1 n1=1 n0=1 release=2n running=1 start=1n asleep=0 sleep_at=0.4n
.param vsup={vdd*supply}

* supplies, split so the ring's own power can be read
vvco vdd_vco 0 {vsup}
vbias vdd_bias 0 {vsup}
vload vdd_load 0 {vsup}

* static controls
venable enable 0 {vsup}
* asleep: run is high at the operating point and falls at sleep_at, so a ring started at start wakes from
* the gated state that a standby entry leaves (the floor mirrors' gate charge held), not from an operating
* point solved with run low
vrun run 0 pwl(0 {max(running,asleep)*vsup} {sleep_at} {max(running,asleep)*vsup} {sleep_at+100p} {running*vsup} {start} {running*vsup} {start+100p} {vsup})
vcontrol vctrl 0 {vc}
vband3 band3 0 {b3*vsup}
vband2 band2 0 {b2*vsup}
vband1 band1 0 {b1*vsup}
vband0 band0 0 {b0*vsup}
vn3 n3 0 {n3*vsup}
vn2 n2 0 {n2*vsup}
vn1 n1 0 {n1*vsup}
vn0 n0 0 {n0*vsup}
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vsup})
rreset reset_source reset_b 1k

* oscillator with its bias, the divider and the buffer
xbias vdd_bias 0 enable floor_bias bias_ok bias_startup
xvco vdd_vco 0 vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid vco
xdivider vdd_load 0 clk n3 n2 n1 n0 reset_b fb divider
xbuffer vdd_load 0 clk clk_out clock_buffer
cclock_load clk_out 0 0.5p

* the charge pump's mirror input is the real load on pump_bias, read through a zero-volt source
vpump pump_bias pump_input 0
vhigh pump_high 0 {vsup}
xpump vdd_load 0 pump_input 0 pump_high 0 pump_high enable 0 vmid vctrl pump_c1 charge_pump
xfilter vctrl 0 pump_c1 loop_filter

* wire load estimates between blocks
cwire_floor floor_bias 0 20f
cwire_pump pump_bias 0 20f
cwire_clock clk 0 20f
cwire_fb fb 0 20f

* one ring node starts low, so every run leaves the metastable point the same way
.ic v(xvco.n1)=0
