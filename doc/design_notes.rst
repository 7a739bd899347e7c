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

Converter lost the top of the window at 1.71 V
   At ss, -40 C and 1.71 V a pfet pair needs its sources about 0.8 V above vctrl, so at vctrl = 1.25 V
   the vctrl side turned off and the pfet_01v8 tail went into triode. One band then spanned only r = 1.04
   to 1.15 and adjacent bands left gaps. An nfet pair has the same problem at vctrl = 0.45 V, so no pair
   of ordinary devices follows a 0.8 V window at 1.71 V. The pair is now nfet_03v3_nvt (native, 0 to
   0.35 V from gate to source) on nfet tails of 9 floor units each, with 21 um of res_high_po between
   the sources. The vmid side's current, which falls as vctrl rises, is taken out of 29 floor units
   through a pfet_01v8_lvt mirror and an nfet mirror, so no device sits on a node that moves with vctrl.
   The tuning bench at the slow corner at -40 C now gives r = 1.29 to 1.43 and 50% least overlap
   (signoff sim with 29 floor units, grid only, because the run reached its 30-minute time-out in the
   supply runs).

Tuning bench loaded pump_bias with a stand-in
   pump_bias was loaded by a 2/1 nfet diode, so I_unit and g were read at another voltage than the charge
   pump's 4/2 mirror input sets. The bench now holds the real charge pump as the loop holds it in lock,
   with the loop filter on vctrl and c1top, and reads I_unit at the pump's own input.

Tuning bench re-read its netlist for every run
   Each run set its band, control voltage and supply with alterparam, and the reset that alterparam
   needs parses the whole netlist and the kit's models again, about 7 s a run against 11 s of
   transient. The bench now alters its sources in place and starts every ring from the parked state,
   with run low at the operating point.

Band 15 short of 900 MHz at the slow corner
   With 20 floor units at vmid, band 15 reached 879 MHz at vmid at ss, 125 C, 1.71 V while band 0 sat at
   285 MHz at ff, -40 C, 1.89 V. The unit diode now takes 30 floor units (21 at vmid), which gives 903
   and 299 MHz (single-point decks in build/try, 40 ns settle). Both ends sit within 0.5% of their
   limits, because the corner spread of the ring leaves only 3.08 between them against the 3 needed.

Ring runs fast for tens of nanoseconds after it starts
   The bias lines take up the ring's kickback through the starving devices' gate-drain capacitance with
   a time constant near 15 ns, so a ring started from the operating point runs up to 9% fast in its
   first cycles (typical, band 8, pbias 10 mV low). A tuning bench that counted cycles 2 to 5 read
   every band several percent high. The bench now settles for 40 ns, where the count reads about 1%
   high. The grid then takes about 89,000 time points a corner, which ran 28 minutes on the shared
   machine, so the tuning bench does not fit its time-out under load. A faster bias line would shorten
   this and the loop's own settling, and is not yet designed.

Tuning bench too slow for its time-out
   Three ways to shorten the settling were tried on single decks at the slow corner, -40 C. Stepping
   vctrl inside one run does not work, because pump_bias follows vctrl over tens of nanoseconds and the
   count still read 10% to 21% low 20 ns after the step (bands 8 and 15). Starting the ring with run
   already high settles 2.8% below the normal start (band 8, 0.45 V) and was dropped. A count from 30 ns
   reads 0.14%, 0.11% and 0.02% above the one from 40 ns (band 0 at 0.45 V, band 8 at 0.45 V, band 15 at
   1.25 V, 29 floor units), so the grid and the band hold now settle for 30 ns and pushing keeps 40 ns.
   With 30 floor units every frequency of the slow, -40 C run checked against the same run settled for
   40 ns (both window ends, the end bands at vmid, the seven points of band 8) moved by 0.11% or less,
   but band 8's Kvco spread reads 15.3% against 14.8%. The grid also runs vmid only on bands 0 and 15
   and around each target, 39 runs in place of 48, and bands without a vmid run print their slope over
   the whole window only. The band hold skips the unit current sweep, whose every point needs gmin
   stepping. On the shared machine the tuning bench still took 25 minutes at the slow corner, -40 C
   (53 transients, 56.6 steps a cycle at least), and the band hold 14 minutes at typical, against the
   8 minutes wanted.

Band drift over temperature
   The floor current is still Vgs/R on res_high_po, which falls by 19% from -40 to 125 C at typical
   (20 units, 55.5 to 44.8 uA). At the slow corner and 1.71 V band 9's centre at vmid moves from 712
   to 652 MHz between -40 and 125 C (-4.4% about the mean). The band the search keeps for 700 MHz at
   125 C and 1.89 V (band 11, 709 MHz) reaches down to only 688 MHz at -40 C and 1.71 V, a margin of
   1.8%; the other way round band 9 keeps 4.6% (single-point decks in build/try with 40 ns settle,
   against the tuning grid run, 29 floor units). Typical and fast were not run this way. A
   res_xhigh_po core resistor (temperature coefficient -1.47e-3/K) gives 0.89 of the cold current when
   hot instead of 0.81, and is the next step. This is open and carried in the design review as S1.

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

Search after standby ran without the preset
   Standby entered during a band search did not mark the filter as held, so the pump's preset stayed on
   through standby, and once marked, the hold was cleared only when the loop closed, so the search after
   wake would have counted with the filter floating. The Icarus reset test (standby_from_search) showed
   it. Standby now holds the filter from any state, and the search clears the hold on its first cycle.

Divider restarted twice in manual band mode
   With a manual band the sequencer released divider_reset_b after the ring start and then pulled it low
   again for one cycle to restart the divider for the loop. The co-simulation smoke test showed the early
   release. In manual band mode the divider now stays in reset until the loop closes.

Band search ran away on a divider that drops pulses
   A divider that drops every other pulse above its limit reads a fast ring as slow. A binary search that
   only compares each count with 64 walked up to band 15 in the logic bench case divider_drops_pulses
   (slow table, N = 14, pulses dropped from band 12 up), and the loop never locked (design review R7).
   The search now keeps the count of the highest band it found too slow and takes a higher trial that
   counts fewer edges as too fast, and its final pair keeps the lower band unless the upper counts more
   edges. The same case now ends on band 10, the nearest.

Loop bench
----------

Repeated time points in the loop's waveforms
   Event-driven parts of the co-simulated run write two rows with one time at the printed precision, and
   the measurement refused the file. It now keeps the later of the two rows and still refuses time that
   goes back.

Loop run too slow
   The first whole transistor loop took close to an hour for 5 us at typical, and its ngspice process
   grew past 3 GB. It kept every node of every time point, and the divider held about 460 transistors.
   The loop deck now saves only the probed vectors, uses KLU, runs 4 us, and the divider was redrawn
   with 148 transistors. The run takes 34 to 41 minutes a corner in CI with the six benches side by side, so the bench's
   time-out is 75 minutes.

Slow corner not settled at the end of the run
   The loop bench calibrates the band and the preset control voltage with short runs of the oscillator
   that read the ring from 20 ns after it starts. At the slow corner the ring runs about 3.5% faster in
   that time than in steady state, so vctrl was preset at 0.71 V where the loop settles at 0.84 V, and
   the frequency error was still 228 ppm after 4 us (first attempt at the row lock_corners). The next
   attempt reads the calibration runs after the ring has settled, which costs about three minutes of
   calibration a corner.

Loop model
----------

Noise estimate
--------------

The jitter row is a model estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. benches/jitter/noise.tcl simulates the sensitivities and the device noise of the
cells at 700 MHz, and model/jitter.py combines them with Hajimiri's relations and shapes them through
the loop of model/loop.py. The impulse sensitivity of each ring node comes from 20 charge kicks of 2 fC
in one transient (trap, 200 steps a cycle, the tuning bench's loads), read against a reference run with
the same breakpoints. The noise current into each node comes from .noise at 24 points of the cycle,
with the ring nodes held at their transient voltages and the bias nodes held still. The bias noise is
the noise of the unit current at the pump's mirror input, taken to the ring through Kvco over the bias
gain, so it also counts the mirror's own output device once. The pump noise is scaled from the same
current over the 0.5 ns that both sources conduct in lock. The floor of reference, PFD and divider is
an assumed figure of merit of -210 dBc/Hz and the buffer an allowance of 0.1 ps an edge, and neither is
simulated. The ISF's mean is the least certain figure. From 20 kicks a node it moved by up to 0.5
between two runs whose trims differed by 0.3%, and the ring's share moved from 6.4 to 6.7 ps.
doc/plots/phase_noise_typical.png is generated by model/plot_phase_noise.py from the phase
noise that the bench writes (phase_noise.csv in its run folder).

Kick run too slow
   The first schedule (benches/jitter/noise.tcl at typical, run by hand) put 150 kicks four cycles
   apart in a 900 ns transient. With the divider in the deck a time step costs about 10 ms, so the
   kicked and reference runs would have taken over 20 minutes each, and they were stopped. The kicks
   are now 1.21 cycles apart, 20 a node, which steps each node's kicks through the cycle by 1/20. The
   shift is read from the crossings of every ring node in the 0.21 cycle before the next kick, and the
   two runs take about 4.5 minutes side by side. The .noise points are split over two decks that also
   run side by side, so the whole bench stays under 8 minutes.

Ring still settling at 40 ns
   In the first survey run the period grew from 1305 ps to 1430 ps between 30 and 44 ns after start and
   still grew by 0.06% a cycle at the end, so a trim read over that stretch set vctrl for the wrong
   frequency. The trim runs now read the ring from 50 ns, and the kick runs are read against a
   reference run that drifts the same way.

Noise analysis aborted
   The noise input source had no AC value, so ngspice aborted every .noise, wrote no spectra and still
   exited 0. The bench's log check stopped the run. The source now has an AC value of 1.

Flicker fit off by half
   A fit of S = S_w + S_1/f to the node noise missed the simulated spectra by up to 1.5 times, because
   the kit's flicker noise does not fall as exactly 1/f. The estimate now takes the simulated spectrum at
   each offset through the ISF's mean and the level at 100 MHz through its rms. The ring's share rose
   from 5.8 to 6.4 ps.

Pump noise gated as white noise
   The first estimate scaled all of the pump's current noise by the 2.5% of each reference cycle that
   both sources conduct. That holds for white noise only. The slow flicker noise is scaled by the
   square of that share, and the pump's part fell from 4.2 to 0.9 ps.

Bias flicker noise dominates the jitter
   The estimate at typical (benches/jitter/noise.tcl on the schematic, run by hand with the tuning
   bench's models and cells) is 72.7 ps rms against the row's 15 ps, and 72.3 ps of it is the flicker
   noise of the unit current. The bias mirrors (nfet_01v8 L = 0.5 um, W = 3 um and pfet_01v8 L = 0.5 um,
   W = 8 um) set every starving device's current, so their noise moves all five stages together and
   reaches the phase through Kvco without the ISF's weighting. The unit current carries 130 pA/rtHz
   at 10 kHz and 21 pA/rtHz at 1 MHz on 45 uA, and a lone 0.5/3 um nfet mirror at 47 uA gives nearly
   the same in .noise. The loop suppresses it only below its zero near 180 kHz, and the noise peaks at
   -73 dBc/Hz near 250 kHz. The ring's own noise meets its budget (6.7 ps, L(1 MHz) of -95.6 dBc/Hz,
   1/f3 corner at 1.6 MHz). This is open. The unit current needs about 15 dB less flicker noise
   for the row, which takes about 30 times the gate area in the bias mirrors, or a low-pass on the
   starving gate lines well below 100 kHz.

