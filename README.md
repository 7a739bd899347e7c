# alauda-tile

alauda-tile is a self-biased ring PLL on SKY130 that clocks one tile of a many-core processor. It multiplies
a 50 MHz reference by N = 7 to 14, so the tile runs at 350 to 700 MHz in 50 MHz steps, from one 1.8 V supply
(1.71 to 1.89 V) over -40 to 125 C. The charge pump current is mirrored from the oscillator's own bias, so the
loop bandwidth stays a fixed fraction of the reference whatever N, band, process or temperature. A 4-bit band
code absorbs process spread, so the control voltage works near the middle of its window.

```
                +-----+  up, down  +-------------+  vctrl   +------------------+  clk   +--------------+
 ref_clk ---+-->| pfd |----------->| charge_pump |----+---->| vco              |---+--->| clock_buffer |---> clk_out
            | +>|     |            +-------------+    |     | ring, bias,      |   |    +--------------+  (0.5 pF)
            | | +-----+              ^        ^       |     | band switches    |   |
            | |    |     pump_bias --+        +-vmid  |     +------------------+   |
            | |    | in_window       (from vco)       |           ^ floor_bias     |
            | |    |                    +-------------+     +--------------+       |
            | |    |                    | loop_filter |     | bias_startup |       |
            | |    |                    +-------------+     +--------------+       |
            | |  fb   +---------+                                                  |
            | +-------| divider |<-------------------------------------------------+
            |    |    +---------+
            |    |         ^ n, divider_reset_b
            v    v         |
       +------------------------------------------------------------------+
       | pll_control: registers, sequencer, lock detection; drives band, |
       | n, run, enables and preset; reports lock                          |
       +------------------------------------------------------------------+
```

## Results

Every figure below comes from ngspice simulations of the wire-loaded schematics or from the loop model
fitted to them; no block is drawn or extracted yet. The rows of the specification that are not met, or not
built yet, stand in signoff/pending, which CI prints.

The tables come from the CI run of 613b7c7 (`.ci/run` on a clean clone with an empty HOME, 8 cores and no
other work on the machine, three benches of four ngspice at a time), which ended SIGNOFF OPEN for both
configurations after 2285 s (38 minutes), printed by `.ci/run`: 1857 s for the benches of signoff/pll.toml
and 344 s for the planted faults. Its longest bench run, the model bench at typical, took 583 s of its
30-minute time-out. The pump's runs at lock and their check add about 750 s of CPU time to each model
bench run at its corner's own temperature and about 290 s to each loop bench run and model run at 125 C,
which is most of the rise from 1392 s in the CI run of 70beb57. The CI run of 9fa7a61, before the standby
gate, ended SIGNOFF OPEN on two cores in 3421 s (57 minutes); no two-core run of the present design was
made.
A table or cell that names another run comes from `signoff sim` or `make crossings` by hand.

Oscillator from the tuning bench (benches/tuning.tcl), with the divider, the clock buffer and 0.5 pF and
the charge pump held as in lock as load. The grid counts three cycles from 15 ns after the ring starts.
Pushing is read as a central difference over +-1% of supply in a ring settled at 700 MHz. The control time
constant is fitted to the ring's frequency after a 20 mV step of vctrl in a ring settled at the band for
700 MHz, and the settle error compares the frequency 50 ns after a start with the settled one. w is the
ratio of the wire-loaded ring's frequency to the bare ring's (the same netlist with the ring nodes' wire
loads removed), and the range target before layout asks band 15 at vmid for at least 1500 * w MHz.
doc/plots/tuning_curves.png shows every band at three corners (model/plot_tuning.py, `make plots`) from
the runs of an earlier ring and has not been redrawn.

| Figure | typical | slow | fast | slow, -40 C | Limit |
|---|---|---|---|---|---|
| band 0 at 0.45 V | 260.1 MHz | 283.6 MHz | 221.8 MHz | 247.6 MHz | 350 MHz (300 MHz before layout, project's own) |
| band 15 at 1.25 V | 1400 MHz | 1042 MHz | 1820 MHz | 1230 MHz | 700 MHz |
| least overlap of adjacent bands | 40.80% | 24.24% | 55.90% | 46.96% | 10% |
| supply pushing at 700 MHz | 0.069 %/% | 0.715 %/% | 0.919 %/% | 0.813 %/% | 1.5 %/% |
| control time constant, vctrl to frequency | 3.50 ns | 4.37 ns | 3.08 ns | 3.02 ns | 5 ns (project's own) |
| settle error 50 ns after a start | 0.0003% | 0.0001% | 0.0092% | 0.0001% | 0.1% (project's own) |
| band 0 and band 15 at vmid | 335, 1353 MHz | 333, 1022 MHz | 318, 1728 MHz | 314, 1166 MHz | |
| w of the band for 700 MHz, of band 15 | 0.551, 0.646 | 0.608, 0.666 | 0.494, 0.625 | 0.532, 0.615 | |
| band 15 at vmid over 1500 * w | 1.397 | 1.023 | 1.844 | 1.264 | 1 (project's own) |
| least band ratio r over the window | 1.088 | 1.045 | 1.141 | 1.127 | |
| band for 700 MHz, its Kvco at vmid and spread | 4, 248.6 MHz/V, 17.51% | 5, 126.7 MHz/V, 23.76% | 3, 385.3 MHz/V, 12.13% | 5, 234.8 MHz/V, 23.01% | 25% (project's own) |
| I_unit and g at vmid, with the real pump | 48.1 uA, 26.2 uA/V | 48.5 uA, 22.0 uA/V | 50.2 uA, 31.9 uA/V | 34.8 uA, 23.7 uA/V | |
| ring power at 700 MHz | 3.33 mW | 3.07 mW | 3.77 mW | 2.44 mW | |
| ring's step for a 5% supply drop, vctrl held | -0.59% | -4.04% | +3.86% | -4.45% | |
| band-hold margin, calibrated at one extreme and checked at the other (bench tuning_hold) | 8.66% | 3.61% | 8.71% | | 0% (project's own) |
| wall time of tuning, of tuning_hold, fewest steps a ring cycle | 209 s, 62 s, 48.3 | 188 s, 63 s, 47.5 | 260 s, 55 s, 49.5 | 143 s, 51.5 | |

Charge pump from the pump bench (benches/pump.tcl), nominal sample. The offset over the eight mismatch
samples at typical (32.3 to 106.1 ps) is judged by the row pump_offset_mismatch, and the offset at slow
and -40 C comes from the bench pump_offset:

| Figure | typical | slow | fast | slow, -40 C | Limit |
|---|---|---|---|---|---|
| offset worst over the window, nominal sample | 61.5 ps | 64.3 ps | 29.4 ps | 80.3 ps | 250 ps (project's own row at -40 C) |
| pump current Icp and up/down mismatch | 24.1 uA, 3.9% | 24.8 uA, 3.3% | 24.5 uA, 4.5% | 17.7 uA, 6.6% | |
| charge in the two cycles after a 5 ns one-sided pulse | 3.18 fC | 3.16 fC | 2.06 fC | | 2 fC (project's own row), unmet |
| charge released at a wake or a start | 0.044 fC | 0.058 fC | 0.062 fC | | 2 fC (project's own row) |
| preset of both filter capacitors to vmid | 240 ns | 313 ns | 166 ns | | |
| net vctrl leakage in standby at 125 C (bench pump_standby) | 0.20 nA | 0.20 nA | 0.20 nA | | 2 nA |

Loop dynamics from the model bench (benches/model.tcl), fitted at each corner from block measurements made
by the same run, with the ring's control pole measured by a vctrl step in the band nearest each target.
The pump's gain is the slope of its charge per cycle within 25 ps of zero charge, and the same outer runs
at a fifth of the step check it. Bandwidth and peaking are taken at the worst point where the band search
can leave the loop; relock and the N step run the time-domain model with pll_control in the loop:

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| pump gain at lock and its check at a fifth of the step | 22.70, 22.65 uA | 22.37, 22.35 uA | 23.28, 23.26 uA | |
| the gain against its check | 0.19% | 0.08% | 0.12% | 3% (project's own) |
| fref/BW at N = 7 | 14.5 | 17.5 | 12.6 | 12 to 40 |
| fref/BW at N = 14 | 24.9 | 49.6 | 16.0 | 12 to 40, unmet at slow |
| peaking at N = 7 | 1.04 dB | 1.11 dB | 0.98 dB | 1.5 dB |
| peaking at N = 14 | 1.01 dB | 1.23 dB | 1.03 dB | 1.5 dB |
| control pole, longer of the two bands | 4.32 ns | 4.98 ns | 3.33 ns | |
| relock after 100 us of standby at 125 C | 1.91 us | 2.55 us | 1.89 us | 3 us |
| N step 10 to 14, band prediction included | 7.31 us | 6.97 us | 6.37 us | 10 us |
| ring's step for a 5% supply drop, the larger of running and started low | -1.77% | -4.33% | +3.99% | |
| 5% supply drop and return in lock at N = 14: lock and 100 ppm back, worse step | 3.15 us | 5.33 us | 2.87 us | 5 us (project's own), unmet at slow |
| the same: highest ring frequency above the target | 1.80% | 4.53% | 3.99% | 5% (project's own) |
| standby supply current | 53.8 uA | 48.5 uA | 73.7 uA | 100 uA (project's own; reported in the specification) |
| of it vco and bias_startup | 30.4, 23.4 uA | 25.0, 23.2 uA | 37.2, 24.5 uA | |
| standby supply current at 125 C | 57.9 uA | 48.5 uA | 80.9 uA | 100 uA (project's own) |
| wall time (block measurements), at 125 C | 583 s (446 s), 269 s | 431 s (424 s), 264 s | 447 s (440 s), 258 s | |

The low-threshold ring's Kvco per unit at slow falls from band 0 to band 5 by a factor of 2.4 (tuning
bench), and the band for 700 MHz there (band 5) has the loop at fref/49.6. The loop gain cannot rise to
close it, because fast's N = 7 loop (fref/12.6) is near the lower bound; the sizings of alpha and the
filter are recorded (design notes, loop kept at alpha 5/10 on the low-threshold ring).

In standby run gates the vco's five-fold bias. bias_startup draws 23 to 33 uA of what remains and the vco
25 to 38 uA, most of it the vmid divider, which stays on (design notes, standby gating, third attempt).
Relock at 125 C moves with where the divider's restart falls in a ring cycle. At slow it read 1.03 us with
a fitted restart latency of 0.62 ns (model bench at 8ef7a61, before the floor filter's capacitor moved)
and 2.55 us with 1.99 ns here. At slow the supply step's return reaches 100 ppm 5.33 us after the step,
with the overshoot row met at every corner.

Closed loop at N = 14, 700 MHz, from the loop bench in the specification's two-run form (benches/loop.tcl).
The settling run has a behavioural ring and divider fitted to the corner's own block measurements (the
band the loop runs in and its neighbours), with the PFD, charge pump, filter, bias and preset path on
transistors and pll_control co-simulated, and starts from pll_control's own preset. The transistor run is
the whole deck at the ring runs' time step with the block benches' wire loads, started at the lock voltage
that one settled ring run of the chosen band gives with the gain of its control step, and woken as
pll_control wakes it after a standby entry from the running ring (0.3 us of standby, 16 wake cycles from
run to the release of the PFD and pump); it is given a 1 ns reference phase step and, in decks beside it, a 0.5%
reference frequency step and a 5% drop of the supply in 2 ns (the reference on its own supply):

| Figure | Run | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| frequency error, last 20 reference cycles | settling | 63.5 ppm | 67.1 ppm | 65.8 ppm | 100 ppm |
| static phase error (fb against ref) | settling | 58.0 ps | 52.6 ps | 37.7 ps | 250 ps |
| lock flagged, frequency settled after the preset | settling | 2.52, 3.97 us | 1.30, 3.21 us | 1.96, 2.87 us | |
| phase error at the first and tenth compare after the wake | transistor | 1025, 213 ps | 1991, 889 ps | 1592, -49 ps | |
| reference spur at 50 MHz offset, in lock after the phase step | transistor | -49.8 dBc | -72.8 dBc | -42.5 dBc | -30 dBc (-35 stretch) |
| supply power, buffer and 0.5 pF included | transistor | 5.41 mW | 4.99 mW | 6.03 mW | 9 mW at typical |
| phase-step response, model against transistors | transistor | 8.3% | 11.9% | 7.3% | 20% |
| frequency-step response, model against transistors | transistor | 5.2% | 3.3% | 7.0% | 20% |
| supply drop: count and sign of the correction over ten compares | transistor | right, right | right, right | right, right | |
| supply drop: ring's step, phase error at the first and tenth compare | transistor | -2.52%, 1055, 2344 ps | -4.57%, 2156, 7393 ps | +1.96%, 615, -2559 ps | |
| ring's control pole and drift before the step | ring run | 3.34 ns, 0.0014% | 4.14 ns, 0.0014% | 2.87 ns, -0.0057% | |
| wall time (block measurements), fewest steps a ring cycle | | 459 s (241 s), 56.5 | 432 s (228 s), 55.4 | 537 s (271 s), 51.6 | |

In the supply deck the reference keeps its own supply and the sources that hold pll_control's levels
follow vdd. At every corner the phase error is still outside the PFD's window at the tenth compare after
the drop, so pll_control would clear lock and re-acquire in its band, which the model bench's supply-step
rows follow.

Jitter at 700 MHz, typical, 10 kHz to 25 MHz: 14.18 ps rms against 15 ps (11 ps stretch, missed). It is a
model estimate (benches/jitter/noise.tcl and model/jitter.py), not a noisy transient. The ring's own
devices reach it through the impulse sensitivity from charge kicks and .noise of each node (Hajimiri's
relations), with the flicker term's upconversion taken device by device. The noise runs hold run and the
divider's reset high, each phase point its own deck started from the reference transient's node
voltages, so the running ring is linearised, not a stopped one. The bias reaches it through both gate
lines' own sensitivities, read from small current steps into nbias and pbias in a ring settled at the lock
point, in one correlated .noise. The pump, the filter resistor, the PFD, the divider, the reference
drivers and the buffer come from .noise of their own cells. Every source is shaped by the loop fitted at
the corner:

| Source | Jitter |
|---|---|
| bias distribution (nbias and pbias lines) | 11.89 ps |
| ring devices | 7.57 ps |
| filter resistor | 1.23 ps |
| charge pump | 0.97 ps |
| divider | 0.163 ps |
| PFD | 0.074 ps |
| clock buffer | 0.064 ps |
| reference drivers | 0.016 ps |
| total | 14.18 ps |

Flicker noise is 46% of the bias lines' share. doc/plots/phase_noise_typical.png shows the spectra by
source from an earlier model run (model/plot_phase_noise.py from its phase_noise.csv) and has not been
redrawn. The jitter part of the model bench took 129 s of wall time.

Logic from the logic bench (bench logic, pll_control in Icarus with cocotb around the time-domain model,
stepped in half cycles with each output taken at the instant it changes): all 44 cases of the row
logic_bench pass (logic.failures 0), among them cold starts at N = 7 and 14 with the band tables of the
three corners and with the target at either end of the band range and 6% beyond it, the N steps, held
and refused writes, writes in the first cycles of the search and around the loop's close, a rewrite of
the N in use, standby of 100 us at 125 C and long standby with vctrl at either rail, a divider that drops
pulses or stops, false lock, loss of lock (re-acquired in its band), reset in a search and a calibration
that cannot succeed. The three supply-step cases (row logic_supply_step: a 5% drop of the supply and its
return in lock at N = 14, with each corner's ring step from the tuning bench through
tests/cases/supply_steps.json) pass: the largest overshoot is 4.15% at slow and lock returns within
2.34 us. The reset test in Icarus finds no unknown output (logic.unknown_outputs 0), and the Icarus checks
in tests/logic cover the output order at standby entry and wake, the dead divider, the lost lock and the
divide writes. Two planted copies of pll_control, the divider restarted on the falling edge and band 15
read too slow ending in failed, each make the bench miss a case (tests/test_logic_bench_faults.py). The
bench took 26 s in the CI run.

Planted faults, each a patch applied to a copy by signoff: the search keeping the lower band
(tests/faults/logic_lower_band.patch) against logic_bench, the pump's sources with 2 legs in place of 5
(tests/faults/pump_half_legs.patch) against bandwidth_n14_slow (the bandwidth row at N = 14, at the slow
corner alone so that the fault reruns one model run), and a pump switch's pfet gate on its partner's net
(tests/faults/pump_switch_gate.patch) against pump_leakage_125c. Two were caught in the same run:
logic_bench read 21 failures and pump_leakage_125c 4.1 to 49.7 nA against 2 nA. The pump fault cannot be
judged while bandwidth_n14_slow fails on the design itself (49.6 against 40), so it stands in
signoff/pending. A copy of the model's fit that takes the pump's gain from the secant over +-0.3 ns
(tests/faults/pump_gain_secant.patch) reads 7.7% against the 3% of pump_gain_at_lock on the fast run's
charges (tests/test_pump_gain_fault.py).

Crossings from `make crossings` (schematic, by hand, on 9fa7a61, the oscillator made final), one run a
bench and crossing with two ngspice workers while other simulations shared the machine. Every tuning run
took 2.6 to 3.9 minutes at 46 to 51 steps a ring cycle. The divider counts at the ring's highest frequency
with margin at every crossing (1750 to 2500 MHz against a ring of at most 1715 MHz), and bias_ok rises 71
to 234 ns after enable.

| Crossing | Tuning: low, high, overlap, pushing | Control time constant, settle error | Band 0 and 15 at vmid, band 15 over 1500 * w | Pump offset, kick charge | Result |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V, passives high | 253.2 MHz, 1233 MHz, 45.5%, 0.79 %/% | 2.99 ns, 0.0052% | 319, 1171 MHz, 1.27 | 84.0 ps, 1.07 fC | passes |
| ss, -40 C, 1.89 V, passives high | 228.6 MHz, 1389 MHz, 48.1%, 0.29 %/% | 2.87 ns, 0.0105% | 313, 1329 MHz, 1.44 | 79.2 ps, 2.63 fC | the pump's kick charge misses 2 fC, as at the corners |
| ff, 125 C, 1.71 V, passives low | 314.2 MHz, 1340 MHz, 26.4%, 0.001 %/% | 3.56 ns, 0.0008% | 375, 1312 MHz, 1.29 | 43.8 ps, 4.06 fC | band 0 at 0.45 V misses the 300 MHz range target before layout, and the kick charge misses 2 fC |
| ss, 125 C, 1.71 V, passives low | 408.6 MHz, 1077 MHz, 6.7%, 1.13 %/% | 3.67 ns, 0.0005% | 453, 1063 MHz, 1.04 | 39.2 ps, 5.72 fC | fails the range: band 0 at 0.45 V reads 408.6 MHz against 350 and the least overlap 6.7% against 10%; the kick charge misses 2 fC |
| ff, -40 C, 1.89 V, passives high | 132.1 MHz, 1670 MHz, 61.5%, 1.09 %/% | 3.18 ns, 0.0011% | 206, 1572 MHz, 1.79 | 46.4 ps, 1.03 fC | passes |

With low passives at ss and 125 C, I_unit at vmid reads 70.6 uA against 48.7 uA with high passives at
the slow corner, because the floor, the vdd-fed share and the converter all set their currents through
res_high_po. The ring's low bands follow I_unit while its top bands are held by the ring's own devices,
so band 0 rises by 43% and band 15 by 3%, and the sixteen bands at vmid span only 453 to 1063 MHz there.
Before the ring was made final, the same crossing read 241.8 MHz (commit 2d3b6e0), so the faster ring
pmos and the larger floor took the low end past 350 MHz. This case stays listed in signoff/pending
until the bands are re-centred on the extracted ring.

The whole transistor acquisition (`make loop CORNER=typical` at 9fa7a61, schematic, from pll_control's
own reset and preset, with the band that short ring runs at vmid give the search, band 4) locked: lock
was flagged 1.24 us after reset and the frequency stayed within 100 ppm from 4.09 us, with 16.5 ppm and
21.4 ps of static phase error over the last 0.4 us, a reference spur of -63.3 dBc and 5.37 mW. When the
loop closed, 0.50 us after reset, the ring ran at about 1040 MHz with vctrl near vmid, against 733 MHz for
band 4 at vmid in a settled ring (tuning bench), so the bias had not settled by then; vctrl fell to
0.36 V before the loop brought it back to 0.72 V. The cause was not run down further. The run took 6 us
at 90 steps a ring cycle in 35 minutes on two cores beside other simulations.
doc/plots/lock_typical.png shows it.

## Design

The oscillator is five current-starved stages with m = 4 + band unit devices in each starving array. The
band bits switch groups of 1, 2, 4 and 8 units in and out by an nfet and a pfet in series with each group's
drains, gated rail to rail, so both starving gate lines connect straight to the unit diodes (nbias and
pbias) with no pass device, and the ring follows vctrl within a few nanoseconds at every corner.

The unit current I_unit sets the gates of every starving array and is mirrored into the charge pump. The
bias runs at five unit currents: the n unit diode is 17 parallel strings of three starving units in
series, so it carries 5 I_unit while every starving unit still mirrors I_unit, and each current that feeds
it is five-fold, which cuts the noise of the n gate line against I_unit about 45 times in power. Each
unit current is 45 units of the floor current from bias_startup (225 floor units for the five-fold
diode), with a share fed from vdd through RN (res_high_po, 38 um), less a share that RL (40 um) takes
from the n gate line to vss and less the vmid side of a native nfet_03v3_nvt pair that compares vctrl with
vmid. The floor is a Vgs difference over a res_high_po (near PTAT), low-pass filtered near 15 kHz inside
bias_startup. The vdd-fed share is nearly flat with temperature, and the n gate line falls when hot, so
RL takes less hot than cold. The blend raises I_unit from cold to hot by what the ring loses, so a band
chosen at one end of the ranges still holds its target at the other. The ring's inverters have a
pfet_01v8_lvt of 12/0.35 um, which loads the stage node less than the standard-threshold pfet before it
and leaves band 15 the room at the top that the extraction will take. The pair sits on nfet tails with
res_high_po degeneration between its sources, and its vmid-side current reaches the unit diode through a
pfet_01v8_lvt mirror and an nfet mirror. No device of the converter rides on vctrl, so it follows the
whole 0.45 to 1.25 V window at 1.71 V and -40 C.

Icp = alpha * I_unit and Kvco follows m * I_unit, so Icp * Kvco / N stays near alpha * g * fref for every N
and band. The measured Kvco falls away from that relation near the ends of the window, so the loop model
is fitted at every corner from the block benches (the band curves, the slope of the pump's charge against
phase error within 25 ps of zero charge with the real PFD, the filter read back from the netlist, and the
ring's control pole from a vctrl step in a settled ring), and bandwidth and peaking are judged at the worst point where the band search can leave
the loop.

| Quantity | Value | Source |
|---|---|---|
| alpha = Icp / I_unit | 0.5 | charge_pump mirror, 5 source legs over 10 |
| R, C1, C2 | 20.9 kOhm, 44.5 pF, 1.7 pF | loop_filter, chosen with the model (`python3 -m model.loop figures PARAMETERS`, on the parameter file a model bench run leaves in its blocks folder), about 23,100 um2 of mim capacitor |
| I_unit and g = dI_unit/dvctrl at vmid, typical | 48.2 uA, 26.3 uA/V | the tuning bench's bias deck with the real pump as load |

The charge pump and the loop filter have one port more than the plan's table: c1top, the node between R
and C1, so that the preset reaches C1 directly. Standby opens the loop first and stops the ring, the divider and
the pump's release path on the next rising reference edge. Run low then gates the vco's five-fold bias:
transmission gates open in the drains of the floor mirrors (MPF) and the converter's tails (MPTR), and a
high-threshold pfet cuts RN at vdd, while bias_startup and the vmid divider stay on. MPF and MPTR take
their gates from a node of their own, floor_g, which an nfet switch parts from floor_bias about 1 ns
after run falls and joins again about 0.2 us after run rises, so the mirrors' gate charge is held through
standby and the floor line takes no kick at a wake. The floor filter's 1.8 pF sits on floor_g. The pump's
bias is mirrored from the ring's and restarts with it, so pll_control waits 16 reference cycles (330 ns)
from run to the release of the PFD and pump.

pll_control holds the registers and the sequencer (reset, bias_wait, search, acquire, locked, standby,
failed). The band search holds the filter at vmid and counts fb against ref_clk over 64-cycle windows,
binary from the top bit, then keeps the nearer of the chosen band and the one above. A write of N predicts
the new band, checks it with one window and steps once either way. Lock needs 32 cycles in a row in the
PFD's window with exact counts, and 8 cycles outside or one count mismatch clears it. Standby stops the
ring and divider, tri-states the pump and holds the filter, the band and N. Wake raises run, restarts the divider
on the rising ref_clk edge 16 cycles later and releases the PFD and pump on the following falling edge.

| Register | Address | Fields |
|---|---|---|
| divide | 0 | n[3:0], 7 to 14; a value outside is refused and sets error |
| mode | 1 | standby, manual_band, open_loop |
| band | 2 | band[3:0], written in manual_band mode, read back always |
| status | 3 | lock, searching, calibration_failed, lock_lost (read only) |

The registers take writes from the third rising edge of ref_clk after reset_b rises. An earlier write is
lost, and divide then holds its reset value of 10.

Design failures met on the way are kept in doc/design_notes.rst, and the design review with the test or run
for each finding in doc/design_review.rst.

## Use

| Command | What it runs |
|---|---|
| `make test` | the unit tests of the model, measurements and benches, and the logic's Icarus tests |
| `make vco CORNER=slow` | the tuning bench at one corner (tt, ss and ff name typical, slow and fast), and at the temperatures that the tuning rows of pll.toml name for that corner (for example -40 C at slow) |
| `make model CORNER=typical` | the model bench: block measurements, the fitted loop, relock, the N step and the supply step with pll_control, and at typical the jitter estimate |
| `make logic` | the logic bench around the time-domain model and the reset test (the OpenROAD flow is not built yet) |
| `make loop CORNER=typical` | the whole transistor acquisition from pll_control's own reset and preset, outside CI (about two hours at typical) |
| `make supply-steps` | the tuning bench at three corners, then tests/cases/supply_steps.json, the ring steps of a 5% supply drop that the logic bench's supply-step cases read (about 20 minutes) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make plots` | the tuning curves from the last `make check` at three corners, and the lock and phase-noise plots from the last typical `make loop` and `make model` |
| `make check` | everything from source, the tests, then `signoff run` on each configuration in signoff/ with SIGNOFF_BENCHES benches at a time, and the open items |

`make check` takes its split from the cores that nproc counts (CORES, which honours taskset): each bench
runs SPICE_WORKERS ngspice processes of one thread, min(4, CORES), and `signoff run -j` gets
SIGNOFF_BENCHES, max(1, (5 * CORES + 2 * SPICE_WORKERS) / (4 * SPICE_WORKERS)), which is three benches of
four on eight cores and one bench of two on two (`make split` prints it). Either may be set on the command
line or in the environment, for example a smaller SPICE_WORKERS to run by hand beside other work.

`bash .ci/run` installs the packages first and then runs `make check`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every simulation; pll_control runs inside it in Icarus |
| xschem | netlists the leaf cells in cells/ |
| Icarus Verilog | the logic's tests and the co-simulation |
| Yosys | synthesis of pll_control |
| Python 3 with NumPy, SciPy, Matplotlib and pytest | the loop model, the measurements, the plots and the tests |
| cocotb | couples pll_control in Icarus to the time-domain model in the logic bench and the model bench |
| Tcl 8.6 | the benches and scripts |

The kit is sky130A under PDK_ROOT (/opt/pdk unless set); `make netlist` and every target built on it stop with one line when PDK_ROOT holds no sky130A. No package named in the specification had to be replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the xschem schematics of the analog leaf cells |
| spice/ | pll.spice, the hand-written level above the leaves |
| rtl/ | pll_control in SystemVerilog |
| benches/ | the signoff command benches, their decks, the co-simulation wrapper, the logic bench and the behavioural stand-ins of the loop's settling run |
| model/ | the frequency-domain and time-domain loop models, the fit, the jitter estimate, the measurements and the plot generators |
| tests/ | unit tests; tests/cases holds the inputs that the project writes, tests/faults the planted faults |
| doc/ | the design review, design notes and plots |
| signoff/ | pll.toml and ring.toml, the locked limits they include, and the list of open items |
