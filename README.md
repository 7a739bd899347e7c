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

RESULTS_TABLE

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
signoff/, and prints the open items. `bash .ci/run` installs the packages first and then runs `make check`.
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
