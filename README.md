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

The last whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores, signoff running three
benches at a time) ended SIGNOFF OPEN for both configurations. It took 49 minutes against the 40 aimed at,
39 for the benches and 9.5 for the planted faults, whose reruns of the model bench go one corner after
another. The figures in the tables come from that run unless a table says otherwise.

Oscillator from the tuning bench (benches/tuning.tcl), with the divider, the clock buffer and 0.5 pF and
the charge pump held as in lock as load. The grid counts three cycles from 15 ns after the ring starts, so
its frequencies read up to 3.9% (typical), 4.1% (slow), 1.6% (fast) and 1.3% (slow, -40 C) high against
counts from 70 ns; the band hold counts from 30 ns (up to 1.8% high):

| Figure | typical | slow | fast | slow, -40 C | Limit |
|---|---|---|---|---|---|
| band 0 at 0.45 V | 196.5 MHz | 194.8 MHz | 199.0 MHz | 186.4 MHz | 350 MHz |
| band 15 at 1.25 V | 1239 MHz | 1036 MHz | 1471 MHz | 989.2 MHz | 700 MHz |
| least overlap of adjacent bands | 58.4% | 52.0% | 62.3% | 56.3% | 10% |
| supply pushing at 700 MHz | 0.01 %/% | 0.07 %/% | 0.51 %/% | 0.85 %/% | 1.5 %/% |
| least band ratio r over the window | 1.34 | 1.21 | 1.46 | 1.35 | |
| band for 700 MHz, its Kvco spread over the window | 7, 7.6% | 9, 21.2% | 6, 6.8% | 11, 18.7% | |
| I_unit and g at vmid, with the real pump | 48.3 uA, 27.7 uA/V | 44.6 uA, 22.9 uA/V | 54.0 uA, 33.9 uA/V | 38.6 uA, 24.4 uA/V | |
| ring power at 700 MHz | 2.08 mW | 1.90 mW | 2.38 mW | 1.68 mW | |
| band-hold margin, calibrated at one extreme and checked at the other | 15.2% | 3.07% | 2.35% | | 0% |
| wall time of the tuning bench, CPU time of its decks | 311 s, 1050 s | 298 s, 977 s | 435 s, 1414 s | 277 s, 878 s | |
| wall time of the band-hold bench, CPU time | 181 s, 558 s | 193 s, 524 s | 182 s, 479 s | | |

Charge pump from the pump bench (benches/pump.tcl), after the buffer and sources were resized for the
slow, cold crossing (design review B3):

| Figure | typical | slow | fast | slow, -40 C | Limit |
|---|---|---|---|---|---|
| offset worst over the window, 8 mismatch samples | 37 to 123 ps | | | | 250 ps |
| offset worst over the window, nominal sample | 54.0 ps | 63.3 ps | 30.2 ps | 78.7 ps (bench pump_offset) | 250 ps (project's own row at -40 C) |
| pump current Icp and up/down mismatch, nominal sample | 24.2 uA, 4.0% | 22.8 uA, 3.4% | 26.3 uA, 4.4% | 6.4% | |
| charge in the two cycles after a 5 ns one-sided pulse | 3.3 fC | 3.7 fC | 2.1 fC | | 2 fC (project's own row) |
| charge released at a wake or a start | 0.03 fC | 0.06 fC | 0.04 fC | | 2 fC (project's own row) |
| net vctrl leakage in standby at 125 C (bench pump_standby) | 0.20 nA | 0.20 nA | 0.20 nA | | 2 nA |
| in_window width | 1.02 ns | 1.40 ns | 0.76 ns | | |
| preset from either end of the window, residual | 234 ns, 0.1 mV | 315 ns, 0.5 mV | 154 ns, 0.3 mV | | |
| wall time | 141 s | 131 s | 151 s | 42 s | |

Loop dynamics from the model bench (benches/model.tcl), fitted at each corner from block measurements
made by the same run. Bandwidth and peaking are taken at the worst point where the band search can leave
the loop; relock and the N step run the time-domain model with pll_control in the loop. The pump's resize
lowered the fitted pump gain at typical from 20.8 to 19.0 uA, so fref/BW rose by about a tenth:

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| fref/BW at N = 7 | 18.1 | 16.5 | 16.3 | 12 to 40 |
| fref/BW at N = 14 | 23.1 | 27.8 | 18.2 | 12 to 40 |
| peaking at N = 7 | 0.88 dB | 0.95 dB | 0.99 dB | 1.5 dB |
| peaking at N = 14 | 0.96 dB | 0.87 dB | 1.05 dB | 1.5 dB |
| relock after 100 us of standby at 125 C | 0.85 us | 0.79 us | 0.79 us | 3 us |
| N step 10 to 14, band prediction included | 6.69 us | 6.79 us | 4.93 us | 10 us |
| standby supply current (reported) | 384 uA | 378 uA | 421 uA | |
| wall time (block measurements) | 693 s (261 s) | 335 s (325 s) | 336 s (327 s) | |

The relock figures are from the runs at 125 C of each corner (the slow corner is itself at 125 C), which
measure only what the relock row needs; at the corners' own temperatures relock read 1.05 us (typical)
and 1.07 us (fast).

Closed loop at N = 14, 700 MHz, from the loop bench in the specification's two-run form (benches/loop.tcl).
The settling run has a behavioural ring and divider fitted to the block measurements of the corner, with the
PFD, charge pump, filter, bias and preset path on transistors and pll_control co-simulated, and starts from
pll_control's own preset. The transistor run is the whole deck started at the lock voltage found by three
ring runs of the chosen band (design review B4) and woken as pll_control wakes it, then given a 1 ns
reference phase step and, in a second deck beside it, a 0.5% reference frequency step:

| Figure | Run | typical | slow | fast | Limit |
|---|---|---|---|---|---|
| frequency error, last 20 reference cycles | settling | 66.1 ppm | 67.6 ppm | 65.4 ppm | 100 ppm |
| static phase error (fb against ref) | settling | 42.0 ps | 59.8 ps | 45.6 ps | 250 ps |
| N ring cycles in each reference cycle, phase error shrinks | transistor | yes, yes | yes, yes | yes, yes | |
| phase error at the first and tenth compare after the wake | transistor | 1325, 178 ps | 1303, 539 ps | 1605, 41 ps | |
| reference spur at 50 MHz offset, in lock after the phase step | transistor | -51.3 dBc | -52.1 dBc | -44.4 dBc | -30 dBc (-35 stretch) |
| supply power, buffer and 0.5 pF included | transistor | 4.12 mW | 3.79 mW | 4.60 mW | 9 mW at typical |
| phase-step response, model against transistors | transistor | 13.6% | 10.0% | 2.9% | 20% |
| frequency-step response, model against transistors | transistor | 4.4% | 44.0% | 3.0% | 20% |
| wall time (block measurements), fewest steps a ring cycle | | 694 s (361 s), 53 | 645 s (344 s), 51 | 703 s (316 s), 54 | |

The frequency step is not met at slow. There the ring keeps slowing for about 300 ns after it starts, so
the lock voltage read from the ring runs lies off the transistor run's, and the rest of the miss is not
explained yet (design review B5).

Jitter at 700 MHz, typical, 10 kHz to 25 MHz: 76.3 ps rms against 15 ps, unmet. It is a model estimate
(benches/jitter/noise.tcl), not a noisy transient: the ring's impulse sensitivity from charge kicks and the
noise of each node from .noise, combined by Hajimiri's relations, and the other sources shaped by the loop.
Nearly all of it (76.0 ps) is the flicker noise of the unit current through vctrl, against 6.7 ps from the
ring's own devices; the unit diodes give 63% of that current's noise (design review B1).
doc/plots/phase_noise_typical.png shows the spectra of that run (made by model/plot_phase_noise.py from its phase_noise.csv).

Logic from the logic bench (bench logic, pll_control in Icarus with cocotb around the time-domain model):
every case passes (logic.failures 0), among them cold starts at N = 7 and 14 with the band tables of the three corners and with the target at either end of the band range, the N steps, held and refused writes, standby of 100 us at 125 C and long standby with vctrl at either rail, a divider that drops pulses, false lock, loss of lock, reset in a search and a calibration that cannot succeed. The reset test in Icarus finds no unknown output (logic.unknown_outputs 0). Yosys maps pll_control to 1091 cells (134 flip-flops) of sky130_fd_sc_hd.

Planted faults, each a patch applied to a copy by signoff: the search keeping the lower band
(tests/faults/logic_lower_band.patch) against logic_bench, the pump's sources with 2 legs in place of 5
(tests/faults/pump_half_legs.patch) against bandwidth_n14, and a pump switch's pfet gate on its partner's
net (tests/faults/pump_switch_gate.patch) against pump_leakage_125c. All three were caught in that run: logic_bench read 11 failures, pump_leakage_125c 6.3 to 8.4 uA, and fref/BW at N = 14 48.3 to 91.6 against at most 40.

Crossings from `make crossings` (schematic, by hand). Before the S1 and pump changes the divider and the
bias start-up with the clock buffer passed at ss -40 C 1.71 V and 1.89 V, ff 125 C 1.71 V, and ss and ff
with their passives crossed; the divider counts to 1.75 GHz at ss, -40 C, 1.71 V against 2.25 to 2.5 GHz
elsewhere. After the S1 change the start-up bench gave bias_ok after 59.8 ns (typical), 77.7 ns (slow),
44.8 ns (fast), 85.5 ns (slow at -40 C), 67.7 ns (ss with low passives) and 52.1 ns (ff with high
passives). The tuning and pump benches then ran at three crossings, before the pump's buffer and sources
were resized, and the pump's offset bench (pump_offset) ran at all five after it:

| Crossing | Tuning: low, high, overlap, pushing | Divider at 1.3 times the ring's top | Pump: offset, pulse charge, enable charge | Pump offset after the resize | Result |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 185.3 MHz, 987.2 MHz, 57.0%, 0.87 %/% | counts | 351 ps, 1.5 fC, 0.07 fC | 78.7 ps | offset met after the resize (it failed 250 ps at 1.25 V before), kept as row pump_offset_slow_cold |
| ss, -40 C, 1.89 V | 165.5 MHz, 1064 MHz, 61.3%, 0.08 %/% | counts | 92 ps, 1.8 fC, 0.07 fC | 71.1 ps | passes |
| ff, 125 C, 1.71 V | 202.7 MHz, 1389 MHz, 50.5%, 0.70 %/% | counts | 71 ps, 5.6 fC, 0.03 fC | 49.9 ps | fails the 2 fC pulse charge, as at the corners |
| ss, 125 C, 1.71 V, passives low | 255.7 MHz, 1157 MHz, 47.4%, 1.10 %/% | counts at 1566 MHz | 44.5 ps, 6.5 fC, 0.06 fC (after the resize) | 44.5 ps | fails the 2 fC pulse charge, as at the corners |
| ff, -40 C, 1.89 V, passives high | 133.2 MHz, 1168 MHz, 67.7%, 0.75 %/% | counts at 1644 MHz | 42.2 ps, 0.86 fC, 0.05 fC (after the resize) | 42.2 ps | passes; the divider counts to 2.5 GHz and bias_ok rises after 52.1 ns |

In the run with low passives the crossings table marked the tuning bench failed, because signoff also ran
the bench's -40 C variant there (the slow-cold rows carry their own temperature), and the reader, which
takes figures from a run's own log only where there is exactly one run, found two. The run at 125 C
reads divider_counts_with_margin = 1 in its log. For the same reason the first pump_offset run of that crossing
ran at -40 C (62.8 ps at ss, -40 C, 1.71 V with low passives). The passives crossings now name their
temperature, and the pump_offset run at 125 C then read 44.5 ps; the tuning run there was not repeated.

The whole transistor acquisition (`make loop CORNER=typical`, schematic, from pll_control's own reset,
preset and band search, on the circuit before the pump's resize) locked: lock was flagged 2.80 us after
reset and the frequency stayed within 100 ppm from 4.25 us, with 13.1 ppm and 0.6 ps of static phase
error over the last 0.4 us, a reference spur of -63.5 dBc and 4.15 mW. It ran 6 us at 91 steps a ring
cycle in 127 minutes on a shared machine. doc/plots/lock_typical.png shows it.

## Design

The oscillator is five current-starved stages with m = 4 + band unit devices in each starving array. The
band bits switch groups of 1, 2, 4 and 8 units in and out by an nfet and a pfet in series with each group's
drains, gated rail to rail, so both starving gate lines connect straight to the unit diodes (nbias and
pbias) with no pass device, and the ring follows vctrl within a few nanoseconds at every corner.

The unit current I_unit sets the gates of every starving array and is mirrored into the charge pump. The
bias runs at five unit currents: the n unit diode is 17 parallel strings of three starving units in
series, so it carries 5 I_unit while every starving unit still mirrors I_unit, and each current that feeds
it is five-fold, which cuts the noise of the n gate line against I_unit about 45 times in power. Each
unit current is 32 units of the floor current from bias_startup, with a share fed from vdd through a
res_high_po, less the vmid side of a native nfet_03v3_nvt pair that compares vctrl with vmid. The floor is
a Vgs difference over a res_high_po (near PTAT), low-pass filtered near 15 kHz inside bias_startup, and
the vdd-fed share is nearly flat with temperature, so the blend cancels most of the ring's drift: a band
chosen at one end of the ranges still holds its target at the other. The pair sits on nfet tails with
res_high_po degeneration between its sources, and its vmid-side current reaches the unit diode through a
pfet_01v8_lvt mirror and an nfet mirror. No device of the converter rides on vctrl, so it follows the
whole 0.45 to 1.25 V window at 1.71 V and -40 C.

Icp = alpha * I_unit and Kvco follows m * I_unit, so Icp * Kvco / N stays near alpha * g * fref for every N
and band. The measured Kvco falls away from that relation near the ends of the window, so the loop model
is fitted at every corner from the block benches (the band curves, the pump's charge against phase error
with the real PFD, the filter read back from the netlist, and the ring's control pole from a vctrl step in
a settled ring), and bandwidth and peaking are judged at the worst point where the band search can leave
the loop.

| Quantity | Value | Source |
|---|---|---|
| alpha = Icp / I_unit | 0.5 | charge_pump mirror, 5 source legs over 10 |
| R, C1, C2 | 22 kOhm, 44.5 pF, 1.7 pF | loop_filter, chosen with the model (`python3 -m model.loop figures PARAMETERS`, on the parameter file a model bench run leaves in its blocks folder), about 23,100 um2 of mim capacitor |
| I_unit and g = dI_unit/dvctrl at vmid, typical | 48.3 uA, 27.7 uA/V | the tuning bench's bias deck with the real pump as load |

The charge pump and the loop filter have one port more than the plan's table: c1top, the node between R
and C1, so that the preset reaches C1 directly. The pump's mirrors stay biased in standby and only its
switches leave vctrl, so a wake or start releases no charge into the filter. Standby opens the loop first
and stops the ring, the divider and the pump's release path on the next rising reference edge. The bias
stays on in standby, so the five-fold bias draws most of the standby current (design review T4, open).

pll_control holds the registers and the sequencer (reset, bias_wait, search, acquire, locked, standby,
failed). The band search holds the filter at vmid and counts fb against ref_clk over 64-cycle windows,
binary from the top bit, then keeps the nearer of the chosen band and the one above. A write of N predicts
the new band, checks it with one window and steps once either way. Lock needs 32 cycles in a row in the
PFD's window with exact counts, and 8 cycles outside or one count mismatch clears it. Standby stops the
ring and divider, tri-states the pump and holds the filter, the band and N. Wake restarts the divider on a
rising ref_clk edge and releases the PFD and pump on the following falling edge.

| Register | Address | Fields |
|---|---|---|
| divide | 0 | n[3:0], 7 to 14; a value outside is refused and sets error |
| mode | 1 | standby, manual_band, open_loop |
| band | 2 | band[3:0], written in manual_band mode, read back always |
| status | 3 | lock, searching, calibration_failed, lock_lost (read only) |

Design failures met on the way are kept in doc/design_notes.rst, and the design review with the test or run
for each finding in doc/design_review.rst.

## Use

| Command | What it runs |
|---|---|
| `make test` | the unit tests of the model, measurements and benches, and the logic's Icarus tests |
| `make vco CORNER=slow` | the tuning bench at one corner (tt, ss and ff name typical, slow and fast), and at the temperatures that the tuning rows of pll.toml name for that corner (for example -40 C at slow) |
| `make model CORNER=typical` | the model bench: block measurements, the fitted loop, relock and N step with pll_control, and at typical the jitter estimate |
| `make logic` | the logic bench around the time-domain model and the reset test (the OpenROAD flow is not built yet) |
| `make loop CORNER=typical` | the whole transistor acquisition from pll_control's own reset and preset, outside CI (about two hours at typical) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make plots` | the tuning curves from the last `make check` at three corners, and the lock and phase-noise plots from the last typical `make loop` and `make model` |
| `make check` | everything from source, the tests, then `signoff run` on each configuration in signoff/ with three benches at a time (SIGNOFF_BENCHES), and the open items |

`make check` passes `-j $(SIGNOFF_BENCHES)` (3) to `signoff run`, so three benches run at a time, and each
bench runs up to four ngspice processes of one thread (the model bench's block measurements six). Set
SPICE_WORKERS to a smaller number to cap every bench's ngspice processes when running by hand beside
other work.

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

The kit is sky130A under PDK_ROOT. No package named in the specification had to be replaced.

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
