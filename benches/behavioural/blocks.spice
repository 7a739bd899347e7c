* behavioural oscillator and divider for the settling run of the loop bench
* bench-only stand-ins with the leaf cells' ports, never part of the IP

* oscillator: the ring's frequency against vctrl in the chosen band and the unit current sent to the pump's
* mirror input, both from the top-level models ring_curve and unit_curve that the bench fits at the corner;
* the band inputs are only loaded, because the bench fits one band. clk stays a digital node into the
* divider's stand-in, so the run takes no time steps on the ring's edges.
.subckt vco_behavioural vdd vss vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid
+ vmid_v=0.85 unit_scale=1e-6
vmid_source vmid vss {vmid_v}
aunit vctrl unit_level unit_curve
gunit vdd pump_bias unit_level vss {unit_scale}
aring vctrl ring ring_curve
arun [run] [run_digital] to_digital
agate [ring run_digital] clk ring_and
.model ring_and d_and rise_delay=1e-12 fall_delay=1e-12
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
cband3 band3 vss 5f
cband2 band2 vss 5f
cband1 band1 vss 5f
cband0 band0 vss 5f
cfloor floor_bias vss 50f
.ends vco_behavioural

* divider: fixed modulus, restarted by reset_b on the clock's rising edge; the first fb edge comes
* modulus periods and the fitted latency after the first clock edge past the release. clk is the
* oscillator stand-in's digital output.
.subckt divider_behavioural vdd vss clk n3 n2 n1 n0 reset_b fb modulus=14 latency=100e-12 period=1.43e-9
ain [reset_b] [reset_digital] to_digital
aenable reset_digital clk null null enable null enable_flop
.model enable_flop d_dff clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
agate [clk enable] gated divider_and
.model divider_and d_and rise_delay=1e-12 fall_delay=1e-12
adivide gated divided divide
.model divide d_fdiv div_factor={modulus} high_cycles={floor(modulus/2)} i_count=1
+ rise_delay={period+latency} fall_delay={period+latency}
aout [divided] [fb] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12
cn3 n3 vss 5f
cn2 n2 vss 5f
cn1 n1 vss 5f
cn0 n0 vss 5f
.ends divider_behavioural

* output buffer left out of the settling run, whose clock is digital; out is held low
.subckt clock_buffer_idle vdd vss in out
rout out vss 1k
.ends clock_buffer_idle
