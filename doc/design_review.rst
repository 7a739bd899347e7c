Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was recomputed, the plan was fixed, and the test or run
that covers it is named. A finding whose test is not built yet is marked pending and stands in the
project's pending list (signoff/pending) until it is.

A second reading of the plan raised the cases S1 to S4. They were worked by reading and arithmetic,
and each is kept here with what was run for it. The first loop on transistors was then read by a reviewer
who had no part in it, with single blocks simulated at single corners, and raised L1 to L9. Rows B1 to B8
are faults that the block benches and the crossings found afterwards, B7 on the ring made final. The
calibrating loop was read the same way and raised T1 to T4, which give B5 and B1 their cause and size. The
quiet bias was read the same way and raised Q1 to Q6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Typical, N = 14, with the first pump current of 5 uA, R 20 kOhm, C1 40 pF and Kvco 260 MHz/V:
       Icp * R * Kvco / N is the crossover in rad/s, so fc was 0.30 MHz and zeta 0.61. fref/BW came
       to 103 and peaking to 2.8 dB.
     - critical
     - fc = alpha * g * R * fref / (2 pi), zeta = 0.5 * sqrt(alpha * g * R^2 * C1 * fref), with
       alpha * g * R = 0.20 and R * C1 = 0.9 us.
     - Unit test of the loop model (a textbook loop has unit gain at its known fc; a factor of 2 pi
       fails it). Pending: the rows bandwidth_n7, bandwidth_n14, peaking_n7, peaking_n14 and the
       phase-step comparison of the model bench.
   * - R2
     - A ground-referenced NMOS converter is off at vctrl = 0.45 V at the fast corner, so one band
       spans 7 to 9 to 1 and Kvco reaches 1.3 to 2.3 GHz/V, with the spur at -29 dBc.
     - critical
     - Source-degenerated differential pair against vmid, tail about 0.35 * I_floor, current bounded
       at both rails.
     - The tuning bench prints Kvco and r of every band; at the three corners r lies between 1.17 and
       1.39 and the band for 700 MHz has Kvco of 192 to 254 MHz/V. reference_spur from the loop bench,
       -51.3, -52.1 and -44.4 dBc at typical, slow and fast in the CI run of ccad029. Pending: the crossings.
   * - R3
     - The search judged bands only at vmid and failed at band 0 or 15; the N prediction could leave
       0 to 15; a write during search or standby used a trial code or a stopped divider.
     - critical
     - m = 4 + band, prediction clamped, acquisition at an end band, writes held until the ring runs,
       threshold-referenced floor current.
     - The logic bench (bench logic, pll_control in Icarus around the time-domain model): cold starts
       at N = 7 and 14 with the band tables of the three corners and with the target at either end of
       the band range, N steps 10 to 14, 7 to 14 and 14 to 7, writes held during search, acquisition and
       standby, and a calibration that cannot succeed, which ends in failed. The row n_step from the
       model bench at every corner.
   * - R4
     - With 10 fF of wire the schematic runs at 0.77 of bare, so an extracted ring at 0.45 of bare
       reaches only 0.58 of the schematic and 820 MHz becomes 480 MHz.
     - critical
     - Ring wire loads sized so the schematic runs at about 0.6 of bare; band 0 at or below 300 MHz
       and band 15 at or above 900 MHz at vmid.
     - The tuning bench prints band0_vmid_mhz and band15_vmid_mhz on the wire-loaded schematic: 217 to
       296 MHz and 905 to 1340 MHz over the three corners. Pending: the extracted ring.
   * - R5
     - A lock detector that accepts one count in 32 passes any error under 3.1%, so lock was flagged
       300 ppm off and a railed loop kept lock.
     - major
     - in_window from the PFD; lock after 32 cycles in the window with exact counts read on the
       falling reference edge; cleared by any mismatch or 8 cycles outside.
     - The logic's own tests (lock after 32 cycles and not 31, cleared after 8 and not 7, cleared by
       one mismatch) and the logic-bench cases one_count_off, railed_2pct_off, wake_2p5pct_off and a
       locked loop with 250 ps offset and 0.5 ns rms jitter held for 200 us. The relock row of the
       model bench.
   * - R6
     - One off 1 um PMOS switch leaks about 13.5 nA at ff 125 C, so vctrl droops 33 mV in 100 us of
       standby and relock takes 3.3 to 3.5 us.
     - major
     - Net vctrl leakage in standby at most 2 nA at 125 C, switch nodes parked at vctrl.
     - The pump bench's tri-stated leakage at 125 C (row pump_leakage_125c, 0.2 nA at typical and slow
       in the pump bench) and the model bench's relock row at 125 C.
   * - R7
     - The divider is slowest where the ring is fastest (ff, 125 C, 1.71 V); dropped pulses read as a
       slow ring and the search walks to band 15.
     - major
     - The divider counts at the ring's highest frequency with 30% margin at every corner and both
       crossings.
     - The tuning bench checks the divider at the ring's highest frequency and at 1.3 times it; the
       divider bench counts to 2.25 GHz or more at every corner and at both crossings. Pending: the
       oscillator at the crossings and the logic-bench case.
   * - R8
     - Lock, a phase step and a frequency step need about 9 us of transient, 16 to 64 min a corner.
     - major
     - Preset vctrl near lock, keep the run near 5 to 7.5 us, print steps per cycle and wall time;
       past 30 min a corner the two-run form.
     - The loop bench prints steps_per_cycle and wall_s. The whole transistor acquisition took 78 to 97
       steps a cycle and 34 to 41 minutes for 4 us on one thread, so CI runs the two-run form: 645 to
       703 s a corner with 51 to 54 steps a ring cycle in the CI run of ccad029, whose whole .ci/run took
       49 minutes, and 650 to 833 s with 55 to 60 steps in the CI run of 929b665, whose whole .ci/run
       took 63 minutes on the five-fold bias, and 390 to 525 s in the CI run of 73f72e0, whose whole
       .ci/run took 35 minutes (design review T5). Keeping the run inside that needed a divider of its
       own transistors (148 in place of about 460) and only the probed vectors saved.
   * - R9
     - At zeta = 1.5 the slow closed-loop pole sits near 1/(R * C1), so settling from a few percent
       takes about 3 us.
     - minor
     - Budgets use the linear model's settling times; the preset sets C1 as well as C2.
     - The rows relock and n_step of the model bench, which run the time-domain model with pll_control
       in the loop from the fitted parameters of each corner.
   * - S1
     - A band calibrated at 1.89 V and one temperature extreme may not reach 700 MHz at the other
       extreme and 1.71 V, because supply and temperature together move the band centre by more than
       one band's tuning span. It holds: in scratch runs of the oscillator (schematic, tt, stand-in
       loads) calibration at 1.89 V and 125 C picks band 9 (705.6 MHz at vmid), and at -40 C and
       1.71 V band 9 spans 714 to 816 MHz, so 700 MHz is out of reach. The band-centre drift from -40
       to 125 C at 1.89 V is about 16% (+-8.4%).
     - major
     - The unit current is a blend: 18 units of a Vgs-difference core (near-PTAT, MB in weak inversion
       under R1) and a res_high_po from vdd into the unit diode (flat with temperature, rising with
       supply). I_unit at (125 C, 1.89 V) over I_unit at (-40 C, 1.71 V) is 1.27, against 0.89 before.
       The low bands still drift more than the high ones, because the ring's own drift at fixed current
       depends on the band (14.6% in band 2, 1.9% in band 11 at typical). res_xhigh_po was ruled out,
       because ngspice drops its temperature coefficient (design notes).
     - Row band_hold of the bench tuning_hold, which picks the band at one extreme of temperature and
       supply in its own decks and reads the margin at the other (schematic, last CI run): 15.2% at
       typical, 3.07% at slow and 2.35% at fast, against -20.2% before. The 700 MHz band centre moves +2.1%,
       +5.4% and -2.8% from -40 to 125 C.
   * - S2
     - The binary search ends on the band below the target, which cannot reach 350 MHz at N = 7 when
       band 0 sits at 240 MHz.
     - major
     - After the binary search compare the chosen band with the one above and keep the nearer.
     - The band search compares the chosen band and the one above and keeps the nearer. Logic-bench case
       cold_start_nearer_upper_band_n7, and the logic fault (tests/faults/logic_lower_band.patch), which
       keeps the lower band and is caught by logic_bench (11 cases fail on it).
   * - S3
     - Enable launched by a rising reference edge lets the PFD miss that edge, so the loop starts with
       an 18 ns error.
     - major
     - The divider restarts on a rising reference edge and the PFD and pump are enabled on the
       falling edge between, so the first fb edge meets the next rising edge.
     - The logic's own tests and the co-simulation smoke deck check the order of the releases. The
       loop bench runs the sequence with the transistor PFD and divider and prints the first feedback
       edge's offset from the reference (initial_phase_error_ps): 1.4 to 2.6 ns behind, so the PFD
       sees the reference edge first.
   * - S4
     - After a long standby vctrl may sit at a rail, and acquisition takes longer than 8 lock windows,
       so the sequencer ends in failed with a good band.
     - major
     - On an acquisition time-out after wake, preset the filter and search again before failing.
     - Logic-bench cases long standby with vctrl held at either rail and band_lost_during_standby: the
       sequencer presets, searches again and locks.
   * - L1
     - At ss, -40 C, 1.71 V the converter's pfet_01v8 tail and the ring's PMOS side had no headroom, so
       band 9 spanned r = 1.04, adjacent bands left gaps (overlap -39%) and pushing read 1.54 %/%.
     - critical
     - The pair is native nfet_03v3_nvt on nfet tails, and its vmid-side current is subtracted from a
       floor multiple through mirrors, so no device rides on vctrl. Every converter device keeps at least
       0.12 V over its saturation voltage at 0.45 and 1.25 V at ss, -40 C, 1.71 V.
     - The tuning rows at the slow corner with temp = -40 (tuning_low_slow_cold, tuning_high_slow_cold,
       band_overlap_slow_cold, supply_pushing_slow_cold). The tuning bench there gave r = 1.29 to 1.43 and
       50% least overlap. Single-point decks at the crossings gave r of 1.51 (ss, -40 C, 1.89 V) and
       1.61 (ff, 125 C, 1.71 V) on band 8. The tuning bench at the crossings is part of make crossings.
   * - L2
     - The tail compressed the top of the window, so the measured Kvco was 0.69 to 0.88 of the
       self-biased relation and fref/BW at slow was 51 in the upper half of the window.
     - major
     - The model is fitted from the measured band curves and pump charge per corner (model/fit.py), and
       bandwidth and peaking are taken at the worst point that the search can leave the loop in. After
       the converter of L1 the loop was re-sized with the model to alpha 5/10, R 20 kOhm, C1 44.5 pF and
       C2 1.7 pF (about 23,100 um2 of mim capacitor).
     - bandwidth_n7, bandwidth_n14, peaking_n7 and peaking_n14 from the model bench at every corner.
       With the new sizing, before the S1 change (model bench, schematic, by hand): fref/BW 15.7, 17.2
       and 15.2 at N = 7 and 18.7, 27.0 and 16.8 at N = 14 (typical, slow, fast), peaking at most
       1.01 dB.
   * - L3
     - The loop deck grounded the pump's preset pin and set vctrl and C1 by .ic with uic, so the runs
       never started from the state that the logic leaves.
     - major
     - The settling run of the loop bench starts from reset, pll_control drives preset and the pump's
       preset path sets both capacitors to vmid. The transistor run starts with both filter nodes at the
       lock voltage that a ring run of the chosen band gives, by .ic without uic, with band and N as
       pll_control holds them in lock (B4).
     - The loop bench's settling run at every corner (lock_error_ppm), and make loop for the whole
       transistor acquisition from reset, which locked at typical in 2.80 us and settled within 100 ppm
       at 4.25 us (schematic, by hand, before the pump's resize).
   * - L4
     - After a one-sided pulse the pump's buffer cannot hold the idle sources' drains, and charge is
       released at the next switching.
     - minor
     - Not fixed. Three attempts are recorded in the design notes (the design as it stood, three times
       the buffer tail outside preset, twice the output mirror ratio): 6.5, 6.6 and 5.4 fC against 2 fC.
       The cause is not yet found. With alpha cut from 8/10 to 5/10 for L2 the charge fell with the
       pump current, to 2.1 to 3.7 fC in the CI run of ccad029.
     - Project row pump_kick_charge of the pump bench (charge in the two cycles after a 5 ns one-sided
       pulse, at most 2 fC), pending.
   * - L5
     - The whole transistor acquisition took 34 to 43 minutes a corner in CI, and the bench's time-out
       had been raised to 75 minutes.
     - critical
     - The loop bench takes the two-run form and its time-out is the default 30 minutes. The whole
       acquisition is make loop, outside CI.
     - Each bench prints its wall time and steps per cycle, and runs its independent decks side by side
       (four at once, six in the model bench's band rounds). The tuning grid counts from 15 ns with its
       error written beside it, the model bench's runs at 125 C measure only what the relock row needs,
       and the loop bench runs its settling and transistor decks at once. In the last CI run, with
       signoff running three benches at a time, the loop bench took 11 to 12 minutes a corner, the
       tuning bench 4.5 to 7, the model bench 3 to 11.5, and the benches together 39 minutes against 59
       before; the whole run took 49 minutes (9.5 of them for the planted faults) against the 40
       aimed at. Partly open (bench_time in the pending list).
   * - L6
     - The tuning bench loaded pump_bias with a 2/1 nfet diode instead of the charge pump's mirror.
     - major
     - The tuning bench holds the real charge pump as in lock, with the loop filter, and reads I_unit at
       the pump's own mirror input. The pump bench takes pump_bias from the real bias and vco.
     - The tuning and model benches, which read g and I_unit with the real pump as load.
   * - L7
     - clock_buffer's W = 16, nf = 8 nfet fell in a model bin that the kit's stock library refuses.
     - minor
     - Every finger now lies in the bin of its device's width, with the drive into 0.5 pF kept within 1%.
     - benches/crossings/stock_library.tcl simulated the buffer with the kit's stock library at tt, ss and
       ff (84.2/83.6, 127.1/101.0 and 63.7/72.2 ps edges), run by hand.
   * - L8
     - The divider and clock buffer schematics were written by a Tcl schematic writer.
     - minor
     - Both are plain xschem schematics with their sizing reasons beside the devices, and the writer and
       its rebuilt views are gone.
     - Their netlists were compared with the earlier ones device for device (equal), and the divider
       bench gave the same figures at typical.
   * - L9
     - The in_window width, which sets the lock detector's resolution, had no figure at the corners.
     - minor
     - None needed in the circuit.
     - The pump bench prints window_width_ns at every corner (1.02 ns typical, 1.41 ns slow, 0.76 ns fast
       in the model bench's block measurements).
   * - B1
     - Flicker noise of the bias mirrors that set every starving device's current moves all five stages
       together: at typical and 700 MHz the jitter estimate was 72.7 ps rms, 72.3 ps of it from the unit
       current's noise (130 pA/rtHz at 10 kHz on 45 uA), against 15 ps.
     - major
     - Mended by the bias of T2. Before it: about 15 dB less flicker noise was needed in the unit current. The unit diodes MNU and MNC
       give 63% of it after the S1 change (.noise of the unit current, typical, by hand). A low-pass on
       the starving gate lines cannot serve, because vctrl reaches the ring through those lines and the
       pole would sit inside the loop, so the cut needs about 30 times the gate area on the diodes and
       the starving units together.
     - The jitter row of the model bench (benches/jitter/noise.tcl), met at typical since T2.
   * - B2
     - When the pump is enabled its mirrors recover and release charge into the filter (about -20 fC in the
       pump bench's first charge decks). In the loop bench's transistor run vctrl fell 18 mV in the first
       cycle after the release although fb was 2 ns late, so the run did not show a correction within ten
       cycles and the step comparisons missed.
     - major
     - The pump's mirror gates stay tied to pump_bias while enable is low, and enable only moves the
       output switches between vctrl and the buffer, so a release finds the sources already biased. The
       sources' current in standby rises by 46 to 75 uA.
     - Project row pump_enable_charge of the pump bench (a wake from 0.45 V and a start with preset, each
       against the same run with the pump already enabled, over the two cycles after the release):
       0.04, 0.06 and 0.06 fC at typical, slow and fast in the last CI run, against -50.5 fC before
       (schematic).
   * - B3
     - At ss, -40 C, 1.71 V the pump's offset read 351 ps at a control voltage of 1.25 V against 250 ps.
       The buffer's nfet input pair was pushed into triode by its pfet diode loads, so vbuf sat 40 mV
       below vctrl and the idle down source's drain jumped about 60 mV into the filter every cycle. The
       up current was 23.5 uA against 25.5 uA down, but that mismatch gave only about 1 fC of the 6.3 fC
       a cycle.
     - major
     - The buffer's loads and mirrors are low-threshold pfets of 4/1 um and 1 um mirrors on both sides,
       and the pump's sources and references are 4 um long at the same W/L, in two fingers that keep
       their drain area. vbuf now sits 8.8 mV below vctrl there (DC sweep by hand).
     - Project row pump_offset_slow_cold (the pump_offset bench at the slow corner with temp = -40), and
       the pump_offset bench at the five crossings in make crossings: 78.7, 71.1, 49.9 and 42.2 ps at
       ss -40 C 1.71 V, ss -40 C 1.89 V, ff 125 C 1.71 V and ff -40 C 1.89 V with high passives
       (schematic, by hand).
   * - B4
     - The loop bench's transistor run did not start in lock. Its stand-in ring had been scaled at the
       band curve's point nearest 700 MHz, 0.11 V below lock at typical, so the settling run's vctrl left
       the transistor ring 0.29% slow and the model took the wrong lock. The frequency step missed by
       28.9% at typical and 34.2% at slow.
     - major
     - A ring run of the chosen band, started at the control voltage where the band curve gives
       700 MHz, gives the lock voltage from its settled frequency and the gain of its 20 mV control
       step. Both filter nodes start there by .ic without uic, the stand-in is scaled to 700 MHz there,
       and the model takes that voltage as its lock.
     - Row model_frequency_step of the loop bench at every corner. At slow it read 16.5% after T1 and
       25.54% on the five-fold bias of T2. With the transistor run at the ring runs' time step and wire
       loads, the CI run of 929b665 read 11.8%, 3.2% and 12.5% at typical, slow and fast, and that of
       73f72e0 11.8%, 3.2% and 14.0% (schematic).
   * - B5
     - The ring keeps slowing down long after it starts. Counts from 30 ns read up to 1.8% high against
       counts from 70 ns, and the ring is still slowing at 70 ns. At slow the ring in the loop bench's
       transistor run ends 0.36% below its reading at 160 to 190 ns from about 265 ns on, and the
       frequency step misses by more than 20% there.
     - major
     - The cause was the nmos gate line behind band switches at threshold (T1), mended there. Before it:
       the slow relaxation of the ring's nmos gate line at slow and -40 C was the suspect. The tuning grid now counts
       from 15 ns, where its figures read up to 4.1% high, because its rows lie 40% or more from their
       limits; the band hold keeps 30 ns.
     - Rows model_frequency_step, settle_error and settle_error_slow_cold, and the tuning rows.
   * - B6
     - The band hold was lost with T1 and T2. A band chosen at one extreme of temperature and supply
       misses its target at the other by 8.42%, 23.49% and 2.75% at typical, slow and fast, against
       margins of 15.2, 3.07 and 2.35% before. The ring's drift at a fixed current changes with process
       (frequency ratio over unit-current ratio between 125 C at 1.89 V and -40 C at 1.71 V of 0.917,
       1.002 and 0.795), because the pfet_01v8 ring pmos leaves each stage slow at ss when cold, so no
       blend of the floor holds all three corners.
     - major
     - Four blends of the floor are recorded in the design notes. A pfet_01v8_lvt ring pmos with
       a floor that falls less when hot met the row at 9.97, 9.44 and 8.11% and every tuning row but
       pushing at fast (2.13 %/% against 1.5), so it was not kept. Its pushing came from vmid, which
       follows vdd while vctrl is held, and from the starved low-threshold ring, whose delay grows with
       the swing. With RN from vdd put back beside RL, so that I_unit rises with the supply, the row read
       9.15, 7.48 and 6.27% and every tuning row was met, but the model bench read 15.43 ps of jitter
       at typical and fref/BW of 45.8 at N = 14 at slow, where the low-threshold pmos squeezes the top
       of each band, so that circuit was not kept either (signoff sim of tuning, tuning_hold and model,
       schematic; design notes, ring drift at a fixed current changed with process).
       A pfet_01v8_lvt ring pmos of 12/0.35 um with 225 floor units, RN of 38 um and RL of 40 um is now
       kept. It meets the row and the range target before layout, and the loop was kept at alpha 5/10,
       because fref/BW at N = 14 at slow reads 48.2 against 40 on it and no sizing of alpha and the filter
       holds both ends of the bandwidth window (design notes, the ring made final, and loop kept at alpha
       5/10 on the low-threshold ring; bandwidth_n14 open in signoff/pending).
     - Row band_hold of the bench tuning_hold at the three corners: 8.80, 4.33 and 8.81% in the CI run of
       3bd860f (schematic), against -8.42, -23.49 and -2.75% in the CI run of 929b665.
   * - B7
     - With low passives at ss, 125 C, 1.71 V the ring made final reads band 0 at 0.45 V at 408.6 MHz
       against 350 MHz, and the least overlap of adjacent bands at 6.7% against 10%. I_unit at vmid reads
       70.6 uA against 48.7 uA with high passives, because every share of it is set through res_high_po,
       while the top bands are held by the ring's own devices (band 15 at vmid 1063 MHz). At ff, 125 C,
       1.71 V with low passives band 0 at 0.45 V reads 314.2 MHz against the 300 MHz range target before
       layout.
     - critical
     - Pending: the bands are to be re-centred on the extracted ring, with this crossing among the cases
       the re-centring must cover. No change was tried on the schematic.
     - make crossings on 9fa7a61 (schematic): the tuning bench at the five crossings. Listed in
       signoff/pending (crossings).
   * - B8
     - The model's pump gain, a coarse +-0.3 ns secant, read 14% low at fast, where N = 7 sat at fref/12.0.
     - minor
     - Gain read at lock, R 20.9 kOhm.
     - pump_gain_at_lock 0.12%, bandwidth_n7 12.6 at fast (model bench at 04894e2, schematic).
   * - T1
     - The nmos band switches that passed nbias (about 0.9 V) to the starving gate lines were nfets of
       0.5/0.15 um with their gates at vdd. With body effect they sat at or below threshold at 1.71 V
       (2.1 MOhm at ss, -40 C), so the ring followed a vctrl step with 9.8 ns at typical and 37 ns at
       slow and drifted for about 300 ns after a start (B5). With that transfer in the loop model, ss at
       -40 C read fref/BW 42.5 and 2.9 dB of peaking at N = 14.
     - critical
     - The band switches moved into each starving group's drains, an nfet and a pfet a group gated rail
       to rail, so both gate lines connect straight to nbias and pbias with no pass device. The unit
       diode drives the n lines with five times the transconductance (T2). The loop model carries the
       measured control pole, and the tuning bench reads pushing from a settled ring.
     - Rows control_tau and control_tau_slow_cold (at most 5 ns, the tuning bench's vctrl step in a
       settled 700 MHz ring) and settle_error and settle_error_slow_cold (at most 0.1% 50 ns after a
       start) at the three corners and at the slow corner with temp = -40; model_frequency_step at
       slow; the model bench's control_tau_ns, passed to bandwidth and peaking. In the CI run begun on
       6407109 the tuning bench read 3.12, 3.87 and 2.39 ns at typical, slow and fast with settle errors
       of at most 0.0064%, and make crossings 3.35 ns at ss, -40 C, 1.71 V (schematic). The loop bench
       by hand on the band switches in the drains, before the five-fold bias, read the frequency step
       at 16.5% at slow against 44.0% before; on the five-fold bias the CI run read 25.54% at slow,
       and after the transistor run took the ring runs' time step and wire loads the CI run of 929b665
       read 3.2% (B4). That run read the same time constants and 3.28 ns at slow and -40 C.
   * - T2
     - With the ring at the 700 MHz lock point at typical, .noise of the frequency through both gate
       lines' sensitivities gave 63 ps rms from the bias alone against a 12 ps budget: the n unit diode
       42% of the power, the floor 29%, the converter 25%, two thirds flicker. The project's estimate
       took the unit current at the pump's mirror input and read 76.3 ps.
     - critical
     - The bias runs at five unit currents. The unit diode is 17 strings of three starving units in
       series, so it carries 5 I_unit while every starving unit still mirrors I_unit, and every current
       into nbias is five-fold, with tails and the nsub mirror longer for area. The floor is low-pass
       filtered inside bias_startup near 15 kHz, bypassed for about 4 us after enable. The bias draws
       about 0.84 mA more. The jitter estimate now takes the bias through both gate lines' own measured
       sensitivities in one correlated .noise, and the PFD, divider, reference drivers, pump and buffer
       through .noise of their own cells.
     - Row jitter of the model bench at typical, with its table by source in the README and
       doc/plots/phase_noise_typical.png from the same run. The model bench by hand at typical on the
       five-fold bias read 13.54 ps (bias 11.26 ps, ring 7.35 ps; model estimate on the schematic),
       against 63.75 ps from the rebuilt estimate on the bias before, and the CI run of 929b665
       13.73 ps (bias 11.48 ps, ring 7.33 ps).
   * - T3
     - With vctrl held, a 5% supply step moves the ring by -4.7% at ss, -40 C, because vmid is a divider
       from vdd. In the time-domain model the phase error stays outside the PFD's window for 35 to 74
       cycles at N = 14, lock is cleared, and pll_control searches again from band 8 while the tile runs.
     - major
     - A lost lock re-acquires in the band it has, from the filter as it stands, and searches only
       after the acquisition time-out. status keeps lock_lost until it is read. The tuning bench prints
       the ring's step for a 5% drop of the supply with vctrl held (supply_drop_step_pct): -2.96%,
       -5.29% and +0.002% at typical, slow and fast (signoff sim of tuning at f9acc84, schematic).
     - The Icarus check relock_test, the logic bench's loss_of_lock, and its supply-step cases at the
       three corners under the row logic_supply_step, fed those steps through tests/cases/supply_steps.json
       (make supply-steps). Typical and fast pass. At slow the loop keeps band 10 and
       relocks within 2.54 us, but on the step back up the ring runs 5.58% above its target against 5%,
       so the row is open in signoff/pending. The model bench's rows supply_step_relock and
       supply_step_overshoot run the step in the time model around pll_control with the ring's step that
       the same run measures: typical (3.91 us, 3.54%) and fast (1.85 us, 0.64%) meet both, and slow
       misses both (5.79 us, 5.79%), with the band kept and no search at every corner (signoff sim of
       model, model on the schematic). The loop bench's third transistor deck drops the supply by 5% in
       lock and reads the count and the sign of the correction right at all three corners (signoff sim
       of loop at 94a7de7, schematic). Scratch decks show that vmid from vdd takes back 0.9 to 2.2% of
       the step, so it stays (design notes, vmid stays a divider from vdd).
   * - T4
     - Standby drew 383.5 uA at typical (.op): the oscillator's bias 270 uA, the charge pump 90 uA and
       bias_startup 23 uA, although bias_ok returns within 86 ns and relock takes about 1 us.
     - minor
     - Closed by the gate of Q5. A first gate of the vco's bias on run reached 59 uA at typical and
       kept relock within 2.69 us with 0.13 fC released at a wake, and was withdrawn: the floor line
       was kicked by about -50 mV at every wake, and the tuning and model benches, which started the
       ring from the parked state, then read a ring whose bias was still starting (band 15 at slow fell
       from 943 to 806 MHz and fref/BW at N = 14 rose to 67.5). Standby opens the loop before it stops
       the ring, with an Icarus check of that order.
     - The model bench's standby_ua with its breakdown by block (standby_ua_startup, _vco, _pump, _pfd,
       _divider, _buffer) at every corner, and the relock row. The gate that answers it is Q5's.
   * - T5
     - CI took 49 minutes against the specification's 30, 39 of them for the benches and 9.5 for the
       planted faults, because the pump fault's row (bandwidth_n14) reran the whole model bench at three
       corners. On the five-fold bias of T2 it grew to 63 minutes (1105 s of faults).
     - minor
     - The pump fault names bandwidth_n14_slow, a row of the project's own on the same figure at the
       slow corner alone, which has no jitter estimate, so it reruns one model run. The model, loop and
       band-hold runs stop one spare cycle after their counts, and the model bench's transients take KLU
       (design notes, block measurements longer than the rows read). `.ci/run` prints its own wall time.
     - The CI run of 73f72e0 took 2077 s on a quiet 8-core machine: 1852 s for the benches and 159 s
       for the faults, with every bench under 531 s, a third of its time-out being 600 s. That of 97cbf6a
       took 1883 s (1673 s and 112 s), and that of 20aaccf, with the supply-step decks added, 1509 s
       (1324 s and 109 s), within the 30 minutes that the specification aims at on 8 cores. A machine of
       2 cores has not been sized for (bench_time in signoff/pending).
   * - T6
     - A divide write of 14 taken in the first three cycles of RING_START at a cold start was predicted
       from the reset band 8, never calibrated, stepped to band 12 and timed out into failed with the
       clock at 812.9 MHz against 700 MHz.
     - critical
     - A held write uses the predicted band only from a band found at the running N, and otherwise
       after a full search. Every path that uses a prediction sets retry_search.
     - Icarus checks cold_write_at_step_0 to _3_searches and write_in_standby_from_search_searches; the
       logic bench's write_at_ring_start_cycle_0 to _3 and standby_in_search_window_1 and _2_then_write.
   * - T7
     - A second write taken on the first CLOSE cycle made the check and pair windows count a divider
       held in reset, so the loop settled 19.7 us after the write against 8.2 us.
     - major
     - Every held write goes through the ring start, so n changes only with the divider held and every
       counting window runs with the divider released.
     - Icarus checks second_write_at_close_-2 to _2 and n_changes_with_divider_held; the logic bench's
       second_write_around_close_fast_8_7 and _typical_8_14.
   * - T8
     - With fb stopped in lock the search climbed to band 15 and failed kept the loop closed, so the
       ring ran at 1239.5 MHz with vctrl at the rail.
     - major
     - A window with no fb edge is a divider fault and ends the search in failed. failed opens the loop
       and presets the filter, so the clock parks at the kept band's vmid, and lock is never flagged
       there.
     - The Icarus check divider_fault_test (fb stopped in search, lock and acquisition) and
       lock_detector_test's failed_holds; the logic bench's fb_stopped_in_lock, _in_search and
       _in_acquisition.
   * - T9
     - The logic bench sampled every output once a cycle and put the end-band targets exactly at band
       15's and band 0's vmid, so a copy with divider_reset_b on the falling edge and a copy in which band
       15 read too slow went to failed both passed every case.
     - major
     - The time model is stepped in half cycles with each output taken from the instant it changed, and
       new end-band cases put the target 6% beyond band 0 and band 15. Standby tri-states the pump and
       holds the PFD in reset at least one edge before run and divider_reset_b fall.
     - tests/test_logic_bench_faults.py applies tests/faults/logic_divider_falling_edge.patch and
       tests/faults/logic_band_15_fails.patch to copies and sees the bench miss standby_100us_125c and
       cold_start_target_above_band_15_n7, which pass on a clean copy; the Icarus check
       standby_order_test covers the output order at standby entry from every state and at wake.
   * - T10
     - A write of the N in use preset the filter and dropped lock for 4.94 us, lock could rise in
       failed, and n changed on the edge where the divider loaded its modulus.
     - minor
     - A write equal to the N in use changes nothing and cancels a held write, lock is never flagged in
       failed, and n changes only with the divider held.
     - Icarus checks equal_write_changes_nothing, held_write_of_n_in_use and
       n_changes_with_divider_held; the logic bench's rewrite_same_n_in_lock, no_lock_in_failed and
       n_changes_with_divider_held.
   * - Q1
     - At ss, -40 C, 1.71 V the 25 fF on each ring node made the wire-loaded ring 0.73 of the bare one,
       so band 15 at vmid (845 MHz) left 700 MHz unreached for an extracted ring under 0.55 of bare.
     - critical
     - The tuning bench reruns the band for 700 MHz and band 15 at vmid with the five ring wire loads
       altered to nothing and prints w, the ratio of the loaded to the bare ring, and band 15 at vmid over
       1500 * w. A pfet_01v8_lvt ring pmos of 12/0.35 um loads the stage node less than the 48/0.15 um
       pfet_01v8 before. In the CI run of 3bd860f
       (schematic) w of band 15 reads 0.646, 0.666 and 0.625 at typical, slow and fast and 0.617 at slow
       and -40 C, band 15 at vmid over 1500 * w reads 1.40, 1.02, 1.84 and 1.27, and band 0 at 0.45 V
       reads 261.1, 284.8, 222.8 and 253.2 MHz. The wire loads stay until the ring is drawn.
     - The rows range_target and range_target_slow_cold (band 15 at vmid over 1500 * w, at least 1) and
       range_low_target and range_low_target_slow_cold (band 0 at 0.45 V, at most 300 MHz), at every
       corner and at slow with temp = -40.
   * - Q2
     - At ss, -40 C, 1.71 V a switched pmos starving group's drain fell no lower than 1.478 V, so a unit
       carried 86% of its saturated current at that point in the band in use and 75% in band 15, and the
       Kvco spread of the band in use read 26.4%.
     - major
     - Open in part. The Kvco spread of the band in use has its rows, and on the low-threshold ring it
       reads 23.76% at slow and 23.03% at slow and -40 C (17.18% at typical, 10.80% at fast, CI run of 3bd860f, schematic). The units still leave saturation: 87.0% in band 5 and 59.9% in band 15 at 1.25 V
       (scratch decks, schematic), and eleven changes of the units, their length, their threshold and
       their switches did not keep them saturated (design notes, pmos starving units still leave
       saturation at the cold crossing). Listed in signoff/pending.
     - The rows kvco_spread and kvco_spread_slow_cold (at most 25%, every corner and slow at -40 C).
   * - Q3
     - A die that heats while locked loses its band, and pll_control searches from band 8 while the
       tile runs, 15% above the target for 1.6 us (computed from the logic and the slow band table).
     - major
     - Open. The band now holds from cold to hot at every corner (band_hold, 8.80, 4.33 and 8.81% in the CI run of 3bd860f), which removes the
       case for the ring as built. The walk of a lost band by one step is not built yet.
     - band_hold at three corners; the logic bench's heating cases are not built yet.
   * - Q4
     - The ISF's dc term merged the pmos-driven and nmos-driven phases into one mean, so opposite lobes
       of independent devices cancelled.
     - minor
     - The dc term is taken device by device and the devices add in power. The same device table showed
       the noise runs solving the ring with run low and the stop switch on, so the noise runs now hold run
       and the divider's reset high and start each phase point from the running ring's state (design
       notes, noise runs linearised the ring stopped). In the CI run of 3bd860f the jitter reads 14.38 ps at typical
       (ring 7.67 ps, bias 12.05 ps, model estimate on the schematic of the low-threshold ring).
     - The jitter row at typical with its table by source and by device; tests/test_jitter_devices.py
       (opposite lobes, known answers, garbled input) and tests/test_jitter_points.py.
   * - Q5
     - Standby drew 1224 uA at typical, because the five-fold bias stays on.
     - major
     - Run low gates the vco's five-fold bias by transmission gates in the drains of MPF and MPTR and a
       high-threshold pfet at RN's supply end. MPF and MPTR take their gates from floor_g, which an nfet
       switch parts from floor_bias before the drains open and joins again about 0.2 us after a wake, so
       their gate charge is held and the floor line steps by about -0.02 mV at a wake (scratch decks,
       schematic). The floor filter's capacitor sits on floor_g. pll_control waits 16 wake cycles, so the
       pump restarts biased. Two earlier gates were withdrawn (design notes, standby gating, second and
       third attempts).
     - Rows standby_gated and standby_gated_125c of the model bench: 53.8, 48.5 and 73.7 uA at typical,
       slow and fast, 57.9, 48.5 and 80.9 uA at 125 C; relock at 125 C 1.87, 2.49 and 2.15 us; the pump's
       wake charge 0.045, 0.042 and 0.040 fC; the loop bench's transistor runs wake from a standby entry
       (CI run of 44118f5, schematic).
   * - Q6
     - .ci/run stopped on a stock system Python, which refuses pip installs.
     - minor
     - Open. .ci/run now takes its split of benches and ngspice processes from nproc (design notes, CI
       sized to the machine); the virtual environment is not built yet.
     - A clean-clone .ci/run with the system's own PATH is not run yet.
