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

RESULTS_TABLE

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
