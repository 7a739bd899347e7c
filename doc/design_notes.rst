Design notes
============

Each failure met while the blocks were designed is kept here with its cause and its fix. The runs named
are schematic simulations in ngspice unless a note says otherwise.

Oscillator and bias
-------------------

PMOS threshold near 1 V
   pfet_01v8 needs about 1.1 V of gate drive at the bias currents used, so a pfet_01v8 differential pair
   has no headroom at 1.71 V. The V-to-I pair is pfet_01v8_lvt with each bulk tied to its source.

Pair clipping at the top of the window
   At 1.71 V and vctrl = 1.25 V the vctrl side of the pair turned off early, and with a tail of
   0.35 * I_floor one band spanned only 1.15 to 1.25. The tail is now 0.86 * I_floor with less
   degeneration, which gives r of 1.34 to 1.38 at band 0 and Kvco/f of about 0.3 per volt at band 7.

Frequency grew too slowly with m
   The weak PMOS and the saturation voltage of the starving devices gave a band 15 to band 0 ratio of only
   3.8. Wider starving units and larger ring inverters raised it to 4.1 to 4.5 across the corners. The
   ring then draws 1.9 mW at 700 MHz, against 0.9 mW in the plan's budget.

Bias core lost regulation when cold
   The first Vgs/R core stacked the PMOS diode on Vgs of the reference nfet, and its follower went into
   triode at -40 C. The core now uses an NMOS error amplifier, so nothing stacks on the PMOS threshold.

Bias core oscillated
   The two-stage loop of the new core rang near 20 MHz with 0.2 pF of compensation and kept kicking the
   start-up circuit. It has 4 pF of cap_mim_m3_1 on its high-impedance node, and the start-up charges
   that node.

Bias core latched high
   At tt, 125 C and 1.89 V the core found a second stable state near 140 uA. The error amplifier's input
   device is now W = 0.84 um, L = 4 um, which limits how hard it can pull.

Slow restart after stop
   Cutting the starving gate lines with run made a restart take about 50 ns and glitched pump_bias. The
   stop switch now sits in series in stage 1 only, with that stage's output pulled low, so the bias lines
   stay live.

Ring frequency wandered for microseconds
   In the first transistor loop run the ring drifted by several percent over 3 us at a fixed vctrl, and
   the loop chased it with 2 to 4 ns of phase error and never flagged lock. The bias nodes had settled
   within 0.3 us. The PMOS starving gate lines were connected to pbias through pfet pass devices with
   their gates at 0 V, and pbias sits near 0.53 V, so those devices were off and the lines settled only
   by leakage. They are now nfet pass devices (W = 1 um) driven by vdd or the band bit.

Band drift over temperature
   The band centre at vmid moves by about 16% from -40 to 125 C at 1.89 V, against the plan's +-8%. The
   floor current falls faster with temperature than the ring speeds up. This is open and is carried in
   the design review as S1.

Charge pump and PFD
-------------------

Off-side nodes not held at vctrl
   The first steering switches were 0.42/0.84 um transmission gates and dropped up to 0.4 V at 26 uA, so
   the idle source drains sat far from vctrl and about 20 fC a cycle was switched into the filter. The
   gates were widened to 2 um (nfet) and 12 um (pfet). The wide pfet also balances the nfet's injection.

Dead time in the steering
   At vctrl = 0.45 V both gates of one side were nearly off where their gate voltages crossed, and the
   down source's drain dropped 170 mV at each edge (about 4 fC, 157 ps of offset). Each side now has a
   cross-coupled NAND pair, so a switch closes before its partner opens.

Slow switch drive
   A NOR drive with stacked pfets turned the switches on about 400 ps after up, nearly the whole reset
   pulse. The NAND-based drive needs two gate delays.

Reset pulse of 790 ps
   The reset net and the PFD outputs were driven by 1 um devices into 20 fF of wire. The reset NAND and
   the output inverters were upsized, and the reset pulse is now 498 ps at typical.

Window delay too long
   With L = 1 um the in_window delay line measured 1.78 ns, so a 1.5 ns error still read as in the window.
   It was shortened to L = 0.7 um and measures 1.02 ns at typical.

Preset too slow
   Narrow preset switches (R_on times C1 about 160 ns) and a buffer short of drive took 1.0 to 1.25 us to
   preset the filter. The kit's pfet_01v8 needs about 1.18 V of source-gate voltage at low current, so a
   pfet input pair works only near 0.45 V. The C1 switch was widened to 12/24 um, the buffer tail runs at
   eight times its current during preset only, and the nfet input pair was widened. The filter's C1 node
   became a port of the pump and the filter, because through R alone the preset took 1 to 2.7 us.

Charge-pump bench started from zero
   With uic the buffer had not settled and the bench showed a false -20 fC a cycle. The bench now solves
   the operating point first and applies .ic without uic.

Duplicate instance names
   Two devices of the pump were given one name, and ngspice stopped with "device already exists". They
   were renamed.

Preset figure under mismatch
   Settling was judged against vmid, so a sample with an 11 mV offset crossed the 5 mV band and reported
   a false time. Settling is now judged against the final value, and the offset is printed apart.

Divider and output buffer
-------------------------

The first divider had a counter of kit standard cells behind the TSPC prescaler. The notes up to the
shift-register lock-up belong to it. The divider now in cells/ is all TSPC and static gates of its own
transistors.

Divider too heavy for the loop run
   The standard-cell counter held about 460 transistors, more than the rest of the PLL together, and
   the closed-loop run on transistors took close to an hour for 5 us at typical. The counter was redrawn
   as a 3-bit TSPC shift register with xor feedback and the load built into each stage, and the whole
   divider now has 148 transistors. 100 ns of a 700 MHz transient fell from 23 s to 5 s in the same deck.

Counter missed its reload above 1.4 GHz
   A nor3b_1 decoded the last state and drove four multiplexer selects plus 20 fF, so the counter counted
   16 at typical above 1.4 GHz. The state before is now decoded and registered in a dfrtp_4, and the
   counter is a feedback shift register whose start state is computed from n off the critical path.

Dead divider at ff, 125 C
   A pfet_01v8 of W = 3.36 um with nf = 2 falls in a model bin with two to seven times too little current
   at ff, and the internal clock reached only 0.6 V. The devices were changed to 1.68 um and 2 um with
   mult = 2, and the current per um of every width used was checked at every corner.

TSPC stage toggled twice per edge
   At ff, 125 C the clock pfet sat at the vdd end of the stack, so charge sharing lifted the latch node to
   0.6 V and the low-threshold evaluation nfet discharged the precharged node. 700 MHz counted half while
   1.7 GHz passed. The clock pfet now sits next to the latch node and the evaluation nfets have the
   standard threshold.

Time step too small at 2.25 GHz
   A corner of the bench's clock source fell within a rounding error of a time step. Clock periods are
   rounded to 0.1 ps, and N changes and the reset release are offset from the clock corners.

Shift register lock-up
   A shift-register counter can stay in state 000 after a start without reset. This was found by
   reasoning, not in a run. A nor3 and an or2 force it out of 000.

Reset state leaked away with the clock stopped
   After reset_b rose with the clock stopped, the states forced by the asynchronous reset were held only
   dynamically and drifted within about 40 ns at ff, 125 C, so fb rose with the clock stopped low. The
   forcing devices now take the synchronised release, so they hold until the first clock edge.

Restart flip-flop fired with the clock stopped high
   Leakage through the off clock pfet raised the restart flip-flop's first-stage node and released the
   counter early. The first-stage pfets are now 0.5 um long, the second stage has a weak keeper, and the
   stage no longer precharges once released. A keeper on the first stage was tried first and killed the
   release, because it clamped that node to 1.24 V.

Operating point at ff, -40 C
   The first TSPC version needed dynamic gmin stepping to find its operating point at ff, -40 C, because
   some dynamic nodes float at time zero, and the bench counts that as a failed run. Later versions
   converge there with little margin and need no stepping at the other corners.

Slow fb edge
   The middle output inverter's nfet was too small for the 3.4 um pfet it drives, and fb rose in 125 ps.
   It was widened from 0.84 to 1.68 um, and fb now rises in 110 ps at typical.

Counter state 000
   The shift-register counter does not leave state 000 at N = 14 without a restart. Every start and wake
   restarts the divider through reset_b, so the state is never entered in operation, but an escape gate
   (two transistors) is not fitted yet.

Dropped edges stopped the divider bench
   A run whose divider dropped fb edges ended the bench with an error. Missing cycles now count as a
   wrong count, so the search for the highest clock goes on.

Control logic
-------------

Lock counted cycles from before the PFD release
   The first co-simulation flagged lock exactly 32 cycles after pfd_enable. Each cycle is judged two
   falling edges after it ends, so two of the counted cycles came from before the release. The detector
   is now enabled two falling edges later and flags lock 34 cycles after pfd_enable.

Unknown outputs at the start of the reset test
   The watch for unknown outputs started in the same time step as the reset assertion. It was a race of
   the test, not of the design, and the watch now starts 1 ns after reset is asserted.

Double clocking through the input bridge
   adc_bridge gives an unknown state between in_low and in_high, and Verilog takes 0 to x and then x to 1
   as two rising edges. This was read in the bridge's source and not seen in a run. The bridges into the
   co-simulation use one threshold at vdd/2.

Loop bench
----------

The loop bench (benches/loop.tcl) runs at N = 14 in the specification's two-run form, because the whole
transistor acquisition takes close to an hour a corner. Both runs take the block figures of the corner
from the shared block measurements (measure_blocks of the model bench), so the stand-ins and the loop
model are fitted to the same simulations.

The settling run keeps the PFD, the charge pump, the loop filter, the bias and the pump's preset path on
transistors and co-simulates pll_control in Icarus. The ring and the divider are the behavioural stand-ins
of benches/behavioural/blocks.spice: the chosen band's measured frequency against vctrl drives a d_osc,
the measured I_unit against vctrl is sent into the pump's mirror input, vmid is the measured value, and the
divider counts N with the measured restart latency. The ring's clock stays a digital node, so the run takes
no time steps on its edges, and the output buffer is left out. The run starts from reset with no initial
conditions: pll_control holds preset, the pump's preset path brings vctrl and C1 to vmid, and the loop
closes in the band whose centre at vmid lies nearest 700 MHz. After lock is flagged the run continues in
steps of five reference cycles until the last 20 cycles read under 70 ppm, or to 300 cycles.

The transistor run is the whole deck of spice/pll.spice started in lock. The filter is set by .ic (without
uic) to the settling run's voltages over its last 20 cycles. In lock pll_control drives only levels, so
sources hold band, N, run, bias_enable and preset through the logic's 1 kOhm drivers. The divider restarts
on a rising reference edge and the PFD and pump are released on the next falling edge, as pll_control does
it. Ten reference cycles in lock are followed by a 1 ns reference phase step and, 12 cycles later, a 0.5%
reference frequency step followed for 14 cycles.

The model's phase errors come from model/agreement.py, a cycle-by-cycle linear model of the loop with the
pump gain and offset, the filter and the slope of the band curve from the parameter file. The step error is
defined in that module.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
   * - lock_error_ppm, settle and lock times
     - settling run
   * - phase_error_ps
     - settling run, over its last 20 cycles
   * - spur_dbc, power_mw
     - transistor run, over the eight lock cycles before the phase step
   * - phase_step_error_pct, frequency_step_error_pct
     - transistor run against the model

``make loop`` runs the whole transistor acquisition (benches/loop/acquisition.tcl) outside CI, from
pll_control's own reset and preset in the band nearest 700 MHz at vmid, for 300 reference cycles.

Repeated time points in the loop's waveforms
   Event-driven parts of the co-simulated run write two rows with one time at the printed precision, and
   the measurement refused the file. It now keeps the later of the two rows and still refuses time that
   goes back.

Loop run too slow
   The first whole transistor loop took close to an hour for 5 us at typical, and its ngspice process
   grew past 3 GB. It kept every node of every time point, and the divider held about 460 transistors.
   The loop deck then saved only the probed vectors, used KLU and ran 4 us with a redrawn divider of 148
   transistors, but still took 34 to 41 minutes a corner in CI. The bench now uses the two-run form above.

Loop started from initial conditions
   The earlier deck grounded the pump's preset pin and set vctrl and C1 by .ic with uic from an
   interpolated oscillator sweep, and the slow corner read 228 ppm at the end of 4 us (first attempt at the
   row lock_corners). Both runs now start from states that the logic leaves: the settling run from
   pll_control's preset, the transistor run from the settling run's filter voltages in lock.

Settling run too slow
   With its time step limited to a fiftieth of a ring cycle the first settling run took about 10 ms a step
   at 235 steps a reference cycle, close to nine minutes for 300 cycles. The ring is an event model in
   this run, so the limit now counts reference cycles (50 a cycle), the ring's clock stays a digital node,
   and the run stops once lock has settled. A 100-cycle trial then took 167 s at 161 steps a cycle.

Settling run stopped at the lock flag
   The first typical settling run from the block measurements stopped when lock was flagged, at 2.04 us,
   and read 679 ppm. The control script's "let going = now < limit" was taken as a redirection, so the
   loop that waits for 70 ppm never ran. The script now compares with lt and ge.

Transistor run not in lock after its start
   In the first typical transistor run (by hand from the bench's typical block measurements, schematic)
   vctrl fell 18 mV in the first reference cycle after the release, although fb came 2.0 ns after the
   reference. The ring slowed, the phase error grew to 2.8 ns and was back to 2.0 ns only at the tenth
   cycle, so the run reads no correction and its steps start from a loop that is still settling. The
   model then misses the responses by 40% (phase step) and 90% (frequency step). The settling run shows
   the same start: in the first two cycles after the release vctrl falls by 4 mV while ref leads and by
   a further 11 to 13 mV at the fb edge, although fb is 2 ns late, and only from the third cycle does an
   early ref raise vctrl. The cause lies in the PFD or the pump's first cycles after their enable and is
   not found yet; the transistor run needs a clean start before its steps can judge the model.

Loop model
----------

Noise estimate
--------------
