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

Every figure below comes from a simulation of the wire-loaded schematics in ngspice; no block is drawn or
extracted yet. The loop figures come from the loop bench (`make loop`), the oscillator figures from the
tuning bench (`make vco`), each named with its corner. The rows of the specification that are not met, or
not built yet, stand in signoff/pending.

Closed loop on transistors at N = 14, 700 MHz, from the loop bench (`make loop CORNER=...`, and the same
run of `signoff run` in `.ci/run`), schematic, 4 us transient, all seven analog blocks as transistor
circuits and pll_control in co-simulation:

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| band chosen, preset vctrl | 7, 0.929 V | 10, 0.714 V | 5, 1.012 V | |
| first fb edge after the loop closes, against ref | +1.70 ns | +2.58 ns | +1.43 ns | |
| frequency error, last 20 reference cycles | 8.7 ppm | 228 ppm (unmet) | 3.2 ppm | 100 ppm |
| lock flagged by pll_control | yes | yes | yes | |
| static phase error (fb against ref) | -8.8 ps | +199 ps | -7.8 ps | 250 ps |
| reference spur at 50 MHz offset | -62.3 dBc | -78.6 dBc | -64.7 dBc | -30 dBc (-35 stretch) |
| supply power, buffer and 0.5 pF included | 4.02 mW | 3.64 mW | 4.54 mW | 9 mW at typical |
| time steps per VCO cycle | 90 | 78 | 97 | |
| wall time of the transient in CI, six benches side by side | 39 min | 34 min | 41 min | |

At the slow corner the loop was still settling at the end of the run. The calibration reads the ring 20 ns
after it starts, and at slow the ring runs about 3.5% faster in that time than in steady state, so vctrl was
preset 0.13 V low and the loop took longer than the run to pull in.

Oscillator from the tuning bench (`make vco CORNER=...`), schematic with estimated wire loads, the divider
and clock buffer as load:

| Figure | typical | slow | fast | Limit |
|---|---|---|---|---|
| lowest band at vctrl = 0.45 V | 215 MHz | 184 MHz | 242 MHz | at most 350 MHz |
| highest band at vctrl = 1.25 V | 1183 MHz | 967 MHz | 1456 MHz | at least 700 MHz |
| least overlap of adjacent bands | 26.9% | 28.6% | 33.4% | at least 10% |
| supply pushing at 700 MHz | 0.60 %/% | 0.28 %/% | 0.89 %/% | at most 1.5 %/% |
| band 0 and band 15 at vmid | 257, 1096 MHz | 217, 905 MHz | 296, 1340 MHz | 300 and 900 MHz targets |
| vmid | 0.848 V | 0.806 V | 0.891 V | |
| g = dI_unit/dvctrl, I_unit at vmid | 19.5 uA/V, 48 uA | 16.0 uA/V, 40 uA | 23.6 uA/V, 57 uA | |
| band for 700 MHz, its Kvco and span r | 7, 228 MHz/V, 1.28 | 10, 192 MHz/V, 1.21 | 5, 254 MHz/V, 1.35 | |
| ring power at 700 MHz | 1.92 mW | 1.73 mW | 2.22 mW | |
| highest ring frequency, divider counts there | 1190 MHz, yes | 972 MHz, yes | 1473 MHz, yes | |

Divider from its own bench (benches/divider.tcl, run by hand), schematic: it counts every N from 7 to 14 up
to 2.5 GHz at typical and fast, 2.25 GHz at slow and 2.5 GHz at ff, 125 C, 1.71 V, and draws 0.24 mW at
700 MHz. The tuning bench also checks the divider at 1.3 times the ring's highest frequency (1547 MHz at
typical), and in the CI run it counted right there at all three corners.

## Design

The oscillator is five current-starved stages with m = 4 + band unit devices in each starving array. A
degenerated pfet_01v8_lvt pair compares vctrl with vmid and adds its share to the threshold-referenced floor
current from bias_startup, and the sum sets the gates of every starving array. The charge pump mirrors the
same unit current, so Icp * Kvco / N = alpha * g * fref, and the loop's crossover and damping depend only on
alpha, the pair's gain g, the filter resistor and C1.

| Quantity | Value | Source |
|---|---|---|
| g = dI_unit/dvctrl at vmid | 19.5 uA/V | tuning bench, typical |
| I_unit at vmid | 48 uA | tuning bench, typical |
| alpha = Icp / I_unit | 0.6 | charge_pump mirror (6 units over 10) |
| R, C1, C2 | 20 kOhm, 45 pF, 1.1 pF | loop_filter |
| fc, zeta from the self-biased relations | 1.9 MHz, 1.6 | `python3 -m model.loop size` with g and alpha above |

The pump current was sized after the oscillator was measured. The plan's 22 uA unit current became 48 uA,
so alpha fell from 1.2 to 0.6. The model's relation Kvco = g * N * fref / I_unit reads about 20% high
against the measured Kvco of the band in use, and the pump delivers about 87% of its DC current as charge,
so the loop's true crossover lies below the figure above. The model bench that fits these from the block
benches is not built yet.

The charge pump and the loop filter have one port more than the plan's table: c1top, the node between R
and C1, so that the preset reaches C1 directly and settles in about 0.25 us instead of 1 to 2.7 us.

The bring-up of the loop swapped behavioural stand-ins (benches/behavioural/blocks.spice, selected with
LOOP_BEHAVIOURAL) for transistors in groups. All seven behavioural blocks locked to 1.1 ppm; with the PFD,
charge pump and filter on transistors the loop locked to 11 ppm with 1 ps of static phase error and a
-65 dBc spur; the whole transistor loop is the loop bench. Design failures met on the way are kept in
doc/design_notes.rst, and the design review with the test or run for each finding in doc/design_review.rst.

## Use

The main job is the closed loop on transistors at N = 14, and the tests are the project's own unit tests of
its model, measurements and logic:

```
make loop CORNER=typical
make test
```

`make check` builds everything from source, runs the tests and then `signoff run` on each configuration in
signoff/, and prints the open items. `bash .ci/run` installs the packages first and then runs `make check`;
on 8 cores it takes about 45 minutes, most of it the three loop runs side by side.
`make vco CORNER=slow` runs the tuning bench at one corner (tt, ss and ff name the same corners as typical,
slow and fast).

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every simulation; pll_control runs inside it in Icarus |
| xschem | netlists the leaf cells in cells/ |
| Icarus Verilog | the logic's tests and the co-simulation |
| Yosys | synthesis of pll_control |
| Python 3 with NumPy, SciPy, Matplotlib and pytest | the loop model, the measurements, the plots and the tests |
| Tcl 8.6 | the benches and scripts |

The kit is sky130A under PDK_ROOT. No package named in the specification had to be replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the xschem schematics of the analog leaf cells |
| spice/ | pll.spice, the hand-written level above the leaves |
| rtl/ | pll_control in SystemVerilog |
| benches/ | the signoff command benches, their decks, the co-simulation wrapper and the behavioural stand-ins used to bring the loop up |
| model/ | the loop model, the measurements and the plot generators |
| tests/ | unit tests; tests/cases holds the inputs that the project writes |
| doc/ | the design review, design notes and plots |
| signoff/ | pll.toml, the locked pll.limits.toml and the list of open items |
