pll_control co-simulation smoke test

.param vdd=1.8

* reference clock
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref ref_source ref_clk 50
cref ref_clk 0 20f

* feedback clock
* 100 cycles locked 0.3 ns behind the reference, then 2% fast from 2 us on
vfb_locked fb_source fb_join pulse(0 {vdd} 5.3n 100p 100p 9.9n 20n 100)
vfb_fast fb_join 0 pulse(0 {vdd} 2005.3n 100p 100p 9.7039n 19.6078n)
rfb fb_source fb 50
cfb fb 0 20f

* reset and analog status
vreset reset_source 0 pwl(0 0 50n 0 50.1n {vdd})
rreset reset_source reset_b 50
creset reset_b 0 20f
vwindow in_window 0 {vdd}
vbias bias_ok 0 {vdd}

* control logic in icarus
* a single threshold at vdd/2 keeps the bridge from passing an unknown state, which the verilog side would
* take as a second clock edge
ainput [ref_clk reset_b fb in_window bias_ok] [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* the 300 ps output delay stands for the clock-to-output delay of the logic's flops
acontrol [ref_clk_d reset_b_d fb_d in_window_d bias_ok_d]
+ [band3_d band2_d band1_d band0_d n3_d n2_d n1_d n0_d run_d bias_enable_d pfd_enable_d pump_enable_d
+ preset_d divider_reset_b_d lock_d error_d] control
.model control d_cosim simulation="ivlng" sim_args=["pll_control_cosim.vvp"] delay=300p

aoutput [band3_d band2_d band1_d band0_d n3_d n2_d n1_d n0_d run_d bias_enable_d pfd_enable_d pump_enable_d
+ preset_d divider_reset_b_d lock_d error_d]
+ [band3 band2 band1 band0 n3 n2 n1 n0 run bias_enable pfd_enable pump_enable preset divider_reset_b lock error]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* wire-load estimate on each output
cband3 band3 0 20f
cband2 band2 0 20f
cband1 band1 0 20f
cband0 band0 0 20f
cn3 n3 0 20f
cn2 n2 0 20f
cn1 n1 0 20f
cn0 n0 0 20f
crun run 0 20f
cbias_enable bias_enable 0 20f
cpfd_enable pfd_enable 0 20f
cpump_enable pump_enable 0 20f
cpreset preset 0 20f
cdivider_reset_b divider_reset_b 0 20f
clock lock 0 20f
cerror error 0 20f

.control
set num_threads=1
option method=trap
tran 20p 4u 0 40p

meas tran bias_enable_time when v(bias_enable)=0.9 rise=1
meas tran run_time when v(run)=0.9 rise=1
meas tran divider_reset_b_time when v(divider_reset_b)=0.9 rise=1
meas tran pfd_enable_time when v(pfd_enable)=0.9 rise=1
meas tran pump_enable_time when v(pump_enable)=0.9 rise=1
meas tran preset_release_time when v(preset)=0.9 fall=1
meas tran lock_rise_time when v(lock)=0.9 rise=1
meas tran lock_fall_time when v(lock)=0.9 fall=1
meas tran lock_second_rise_time when v(lock)=0.9 rise=2
meas tran lock_second_fall_time when v(lock)=0.9 fall=2
meas tran n3_v find v(n3) at=3.9u
meas tran n2_v find v(n2) at=3.9u
meas tran n1_v find v(n1) at=3.9u
meas tran n0_v find v(n0) at=3.9u
meas tran band3_v find v(band3) at=3.9u
meas tran band2_v find v(band2) at=3.9u
meas tran band1_v find v(band1) at=3.9u
meas tran band0_v find v(band0) at=3.9u
meas tran error_v find v(error) at=3.9u

* rising reference edges cross vdd/2 at 5.05 ns plus a whole number of periods
let ref_edge = 5.05e-9
let period = 20e-9
let divider_phase = (divider_reset_b_time - ref_edge - period * floor((divider_reset_b_time - ref_edge) / period)) * 1e9
let pfd_phase = (pfd_enable_time - ref_edge - period * floor((pfd_enable_time - ref_edge) / period)) * 1e9
let lock_cycles = (lock_rise_time - pfd_enable_time) / period
let bias_enable_ns = bias_enable_time * 1e9
let run_ns = run_time * 1e9
let divider_reset_b_ns = divider_reset_b_time * 1e9
let pfd_enable_ns = pfd_enable_time * 1e9
let pump_enable_ns = pump_enable_time * 1e9
let preset_release_ns = preset_release_time * 1e9
let lock_rise_ns = lock_rise_time * 1e9
let lock_fall_ns = lock_fall_time * 1e9
let lock_second_rise_ns = lock_second_rise_time * 1e9
let lock_second_fall_ns = lock_second_fall_time * 1e9

echo "bias_enable_ns = $&bias_enable_ns"
echo "run_ns = $&run_ns"
echo "divider_reset_b_ns = $&divider_reset_b_ns"
echo "divider_reset_b_after_ref_rise_ns = $&divider_phase"
echo "pfd_enable_ns = $&pfd_enable_ns"
echo "pfd_enable_after_ref_rise_ns = $&pfd_phase"
echo "pump_enable_ns = $&pump_enable_ns"
echo "preset_release_ns = $&preset_release_ns"
echo "lock_rise_ns = $&lock_rise_ns"
echo "lock_cycles_after_pfd_enable = $&lock_cycles"
echo "lock_fall_ns = $&lock_fall_ns"
echo "lock_second_rise_ns = $&lock_second_rise_ns"
echo "lock_second_fall_ns = $&lock_second_fall_ns"
echo "n_v = $&n3_v $&n2_v $&n1_v $&n0_v"
echo "band_v = $&band3_v $&band2_v $&band1_v $&band0_v"
echo "error_v = $&error_v"
.endc
.end
