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
fitted to them; no block is drawn or extracted yet. Each table names its run. The rows of the
specification that are not met, or not built yet, stand in signoff/pending, which CI prints.

The last whole CI run (`.ci/run` on a clean clone, 8 cores) ended SIGNOFF FAIL. The tuning bench reached
its 30-minute time-out at every corner, the loop bench stopped after its block measurements on a variable
that the shared measurement no longer leaves, and the jitter estimate stopped on a printed line broken by
ngspice's notes. The last two were fixed afterwards and have not run whole since. From that run, on the
redesigned converter: the model bench gave fref/BW of 9.7, 9.5 and 9.6 at N = 7 and 11.9, 13.3 and 10.7 at
N = 14 (typical, slow, fast), so the loop is now too wide for the new converter's gain, with peaking of 0.68
to 0.88 dB, relock of 0.79 to 0.91 us and the N step in 2.9 to 5.7 us. The pump bench's eight mismatch
samples gave offsets of 105 to 118 ps and pulse charges of 7.0 to 10.3 fC. The logic bench passed every
case. The tables below come from runs by hand, mostly before the converter redesign, as each says.

Closed loop at N = 14, 700 MHz, from the loop bench in the specification's two-run form (benches/loop.tcl).
The settling run has behavioural ring and divider fitted to the block measurements of the corner, with the
PFD, charge pump, filter, bias and preset path on transistors and pll_control co-simulated, and starts from
pll_control's own preset. The transistor run is the whole deck started in lock. Figures from runs by hand
with the bench's own block measurements, schematic:

| Figure | Run | typical | slow | Limit |
|---|---|---|---|---|
| frequency error, last 20 reference cycles | settling | 61.3 ppm | 64.3 ppm | 100 ppm |
| static phase error (fb against ref) | settling | 38.6 ps | -76.5 ps | 250 ps |
| lock flagged after the PFD release | settling | 1.68 us | 2.48 us | |
| under 100 ppm after the release | settling | 3.09 us | 4.65 us | |
| band, its centre at vmid against 700 MHz | settling | 7, -2.3% | 10, +2.8% | |
| reference spur at 50 MHz offset | transistor | -33.2 dBc | not finished | -30 dBc (-35 stretch) |
| supply power, buffer and 0.5 pF included | transistor | 4.02 mW | not finished | 9 mW at typical |
| N ring cycles in each reference cycle | transistor | yes | not finished | |
| phase error shrinks over the first ten cycles | transistor | no (1.98 then 1.99 ns) | not finished | |
| phase-step response, model against transistors | transistor | 40.3% | not finished | 20% |
| frequency-step response, model against transistors | transistor | 90.4% | not finished | 20% |
| wall time: block measurements, settling run, transistor run | | 804, 195, 486 s | 741, 469 s, time-out | |

The transistor run does not settle within its first ten cycles, because the pump releases charge into the
filter when it is enabled (design review B2), so the spur and both step comparisons are taken from a loop
that is still moving. The block measurements then covered the bands for 350 MHz as well; the bench now
measures only those around 700 MHz. The whole transistor acquisition (`make loop`) was started at typical
and had simulated 2.9 of 6 us after an hour, so it has no figures. doc/plots/lock_typical.png is still the
first cut's loop run, made before the converter redesign.

Loop dynamics from the model bench (benches/model.tcl), fitted at each corner from block measurements on the
schematic with the oscillator before its converter redesign, alpha 0.8 and C1 34 pF. The worst point is
taken where the band search can leave the loop:

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| fref/BW at N = 7 | 14.7 | 12.8 | 15.6 | 12 to 40 |
| fref/BW at N = 14 | 30.2 | 45.4 (unmet) | 17.3 | 12 to 40 |
| peaking at N = 7 | 1.28 dB | 0.91 dB | 1.07 dB | 1.5 dB |
| peaking at N = 14 | 1.25 dB | 1.31 dB | 1.48 dB | 1.5 dB |
| relock after 100 us of standby (time-domain model with pll_control) | 1.07 us (at 27 C) | 1.19 us | 1.09 us (at -40 C) | 3 us at 125 C |
| N step 10 to 14, band prediction included | 5.49 us | 6.43 us | 5.19 us | 10 us |
| pump charge per phase error, offset | 33.0 uA, -12 ps | 30.7 uA, -35 ps | 36.4 uA, +28 ps | |
| in_window width | 1.02 ns | 1.41 ns | 0.76 ns | |
| net vctrl leakage in standby | 0.006 nA | 0.20 nA | 0.007 nA | 2 nA at 125 C |
| standby supply current, reported | 255 uA | 223 uA | 307 uA | |
| wall time | 800 s | 869 s | 1002 s | |

Jitter at 700 MHz, typical, 10 kHz to 25 MHz: 72.7 ps rms against 15 ps, unmet. It is a model estimate
(benches/jitter/noise.tcl), not a noisy transient: the ring's impulse sensitivity from charge kicks and the
noise of each node from .noise, combined by Hajimiri's relations, and the other sources shaped by the loop.
By source: bias through vctrl 72.3 ps, ring 6.7 ps, filter resistor 1.1 ps, charge pump 0.93 ps (scaled,
not simulated), reference, PFD and divider floor 1.6 ps (an assumed -210 dBc/Hz figure of merit), buffer
0.03 ps (an allowance). The free-running ring gives L(1 MHz) of -95.6 dBc/Hz with its 1/f3 corner at
1.6 MHz. The flicker noise of the bias mirrors that set every starving device's current dominates (design
review B1). doc/plots/phase_noise_typical.png shows the spectra.

Oscillator from the tuning bench (benches/tuning.tcl), schematic, after the converter redesign, with the
divider, the clock buffer and 0.5 pF and the charge pump held as in lock as load. At the slow process,
-40 C and 1.71 V (the tuning rows' own case, `signoff sim` by hand, 25 minutes on a shared machine):
band 0 at 0.45 V 230.7 MHz, band 15 at 1.25 V 1087 MHz, least overlap of adjacent bands 46.3%, pushing
0.58 %/%, band 0 and 15 at vmid 272.9 and 975.2 MHz, r = 1.26 to 1.40 per band, Kvco spread across the
window 15.3% for band 8 (700 MHz) and 9.3% for band 1 (350 MHz). Single-point runs gave r of 1.50 to 1.61
for band 7 or 8 at typical, fast, and at the crossings ss -40 C 1.89 V and ff 125 C 1.71 V.

The band-hold bench (`tuning_hold`) reads -20.2% at typical: the band centre at vmid moves from 799 MHz
cold to 661 MHz hot, so a band chosen at one extreme of temperature and supply does not cover its target at
the other. The floor current still lacks the temperature coefficient that would cancel the ring's drift
(design review S1).

Charge pump from the pump bench (benches/pump.tcl), typical, nominal sample: offset 69.5 ps worst across the
window, pulse charge after a 5 ns one-sided pulse 8.8 fC (limit 2 fC of the project's own row, unmet),
leakage 0.006 nA at 27 C and 0.20 nA at 125 C, in_window width 1.02 ns, preset 186 ns.

Logic from the logic bench (bench logic, pll_control in Icarus with cocotb around the time-domain model):
every case passes, among them cold starts at N = 7 and 14 with the band tables of the three corners and with
the target at either end of the band range, the N steps, held and refused writes, standby of 100 us at
125 C and long standby with vctrl at either rail, a divider that drops pulses, false lock, loss of lock,
reset in a search and a calibration that cannot succeed. The reset test in Icarus finds no unknown output.
Yosys maps pll_control to 1091 cells (134 flip-flops) of sky130_fd_sc_hd.

Crossings from `make crossings` (schematic, by hand): the divider and the bias start-up with the clock
buffer pass at ss -40 C 1.71 V and 1.89 V, ff 125 C 1.71 V, and ss and ff with their passives crossed.
The divider counts to 1.75 GHz at ss, -40 C, 1.71 V against 2.25 to 2.5 GHz elsewhere. The tuning bench
timed out at both slow-cold crossings before its speed-up, and the pump bench had not joined the
configuration when the crossings ran. The start-up runs at the crossings loaded pump_bias with an nfet
diode in place of the charge pump; the start-up bench now loads it with the tri-stated pump and filter
(typical, `signoff sim benches/crossings/crossings.toml startup`: bias_ok after 58.9 ns, I_unit 50.1 uA),
and the crossings have not been rerun with it.

## Design

The oscillator is five current-starved stages with m = 4 + band unit devices in each starving array. The
unit current I_unit sets the gates of every starving array and is mirrored into the charge pump. It is 32
units of the floor current from bias_startup, with a share fed from vdd through a res_high_po, less the
vmid side of a native nfet_03v3_nvt pair that compares vctrl with vmid. The floor is a Vgs difference over
a res_high_po (near PTAT), and the vdd-fed share is nearly flat with temperature, so the blend rises about
27% from (-40 C, 1.71 V) to (125 C, 1.89 V) and cancels most of the ring's slowing when hot: a band chosen
at one end of the ranges still holds its target at the other. The pair sits on nfet tails of 14 floor
units each,
with res_high_po degeneration between its sources, and its vmid-side current reaches the unit diode through
a pfet_01v8_lvt mirror and an nfet mirror. No device of the converter rides on vctrl, so it follows the
whole 0.45 to 1.25 V window at 1.71 V and -40 C, where a pfet pair could not.

Icp = alpha * I_unit and Kvco follows m * I_unit, so Icp * Kvco / N stays near alpha * g * fref for every N
and band. The measured Kvco falls away from that relation near the ends of the window, so the loop model
is fitted at every corner from the block benches (the band curves, the pump's charge against phase error
with the real PFD, and the filter read back from the netlist), and bandwidth and peaking are judged at the
worst point where the band search can leave the loop.

| Quantity | Value | Source |
|---|---|---|
| alpha = Icp / I_unit | 0.5 | charge_pump mirror, 5 source legs over 10 |
| R, C1, C2 | 20 kOhm, 44.5 pF, 1.7 pF | loop_filter, chosen with the model (`python3 -m model.loop figures`), about 23,100 um2 of mim capacitor |
| I_unit and g = dI_unit/dvctrl at vmid, typical | 48.3 uA, 27.7 uA/V | the tuning bench's bias deck with the real pump as load |

The charge pump and the loop filter have one port more than the plan's table: c1top, the node between R
and C1, so that the preset reaches C1 directly. The pump's mirrors stay biased in standby and only its
switches leave vctrl, so a wake or start releases no charge into the filter; this costs 46 to 75 uA of
standby current.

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
| `make vco CORNER=slow` | the tuning bench at one corner (tt, ss and ff name typical, slow and fast) |
| `make model CORNER=typical` | the model bench: block measurements, the fitted loop, relock and N step with pll_control, and at typical the jitter estimate |
| `make logic` | the logic bench around the time-domain model and the reset test (the OpenROAD flow is not built yet) |
| `make loop CORNER=typical` | the whole transistor acquisition from pll_control's own reset and preset, outside CI (about an hour) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make plots` | the lock and phase-noise plots from the last typical `make loop` and `make model` |
| `make check` | everything from source, the tests, then `signoff run` on each configuration in signoff/, and the open items |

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
