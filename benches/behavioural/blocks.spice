* behavioural stand-ins for the loop's blocks, with the leaf cells' ports
* bench-only: the settling model of the loop run, never part of the IP

* oscillator: frequency linear in vctrl about vmid, fitted to the tuning bench
.subckt vco_behavioural vdd vss vctrl floor_bias band3 band2 band1 band0 run clk pump_bias vmid
+ f_mid=700e6 kvco=260e6 v_mid=0.85 i_unit=22e-6
vmid_source vmid vss {v_mid}
ipump vdd pump_bias {i_unit}
aosc vctrl oscillation oscillator
.model oscillator d_osc cntl_array=[-1 0 0.45 1.25 2.5] freq_array=[{f_mid-kvco*(v_mid+1)} {f_mid-kvco*v_mid}
+ {f_mid-kvco*(v_mid-0.45)} {f_mid+kvco*(1.25-v_mid)} {f_mid+kvco*(2.5-v_mid)}] duty_cycle=0.5 rise_delay=1e-12 fall_delay=1e-12
arun_input [run] [run_digital] to_digital
agate [oscillation run_digital] gated gate_and
.model gate_and d_and rise_delay=1e-12 fall_delay=1e-12
aout [gated] [clk] to_analog
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12
.ends vco_behavioural

* tri-state pfd with a reset delay; in_window held high
.subckt pfd_behavioural vdd vss ref fb enable up up_b down down_b in_window reset_delay=300e-12
ain [ref fb enable] [ref_digital fb_digital enable_digital] to_digital
aone one_digital high
.model high d_pullup
aup one_digital ref_digital null clear up_digital up_b_digital flop
adown one_digital fb_digital null clear down_digital down_b_digital flop
.model flop d_dff clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=30e-12 fall_delay=30e-12
aboth [up_digital down_digital] both gate_and_delay
.model gate_and_delay d_and rise_delay={reset_delay} fall_delay=50e-12
adisable enable_digital disabled inverter
.model inverter d_inverter rise_delay=30e-12 fall_delay=30e-12
aclear [both disabled] clear gate_or
.model gate_or d_or rise_delay=1e-12 fall_delay=1e-12
aout [up_digital up_b_digital down_digital down_b_digital one_digital] [up up_b down down_b in_window] to_analog
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12
.ends pfd_behavioural

* pump: currents switched by up and down, tri-stated by enable
.subckt charge_pump_behavioural vdd vss pump_bias up up_b down down_b enable preset vmid vctrl c1top alpha=1.2 i_unit=22e-6
rbias pump_bias vss 10k
bpump vss vctrl i = {alpha*i_unit} * (v(enable) > 0.9 ? 1 : 0)
+ * ((v(up) > 0.9 ? 1 : 0) - (v(down) > 0.9 ? 1 : 0))
.ends charge_pump_behavioural

* divider: fixed modulus, held while reset_b is low
.subckt divider_behavioural vdd vss clk n3 n2 n1 n0 reset_b fb modulus=14
ain [clk reset_b] [clk_digital reset_b_digital] to_digital
agate [clk_digital reset_b_digital] gated gate_and
.model gate_and d_and rise_delay=1e-12 fall_delay=1e-12
adivide gated divided divide
.model divide d_fdiv div_factor={modulus} high_cycles={modulus/2} i_count=0 rise_delay=100e-12 fall_delay=100e-12
aout [divided] [fb] to_analog
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12
.ends divider_behavioural

* output buffer: one bridge into the load
.subckt clock_buffer_behavioural vdd vss in out
ain [in] [in_digital] to_digital
aout [in_digital] [out] to_analog
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=1e-12 fall_delay=1e-12
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=60e-12 t_fall=60e-12
.ends clock_buffer_behavioural

* bias: enable passed through as bias_ok
.subckt bias_startup_behavioural vdd vss enable floor_bias bias_ok
rok enable bias_ok 1k
rfloor floor_bias vss 100k
.ends bias_startup_behavioural

* filter: the plan's values in ideal parts
.subckt loop_filter_behavioural vctrl vss c1top r=20e3 c1=45e-12 c2=1.1e-12
r1 vctrl c1top {r}
c1 c1top vss {c1}
c2 vctrl vss {c2}
.ends loop_filter_behavioural
