Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was recomputed, the plan was fixed, and the test or run
that covers it is named. A finding whose test is not built yet is marked pending and stands in the
project's pending list (signoff/pending) until it is.

A second reading of the plan raised the cases S1 to S4. They were worked by reading and arithmetic,
and each is kept here with what was run for it.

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
       -62 to -79 dBc. Pending: the crossings.
   * - R3
     - The search judged bands only at vmid and failed at band 0 or 15; the N prediction could leave
       0 to 15; a write during search or standby used a trial code or a stopped divider.
     - critical
     - m = 4 + band, prediction clamped, acquisition at an end band, writes held until the ring runs,
       threshold-referenced floor current.
     - Pending: the band search and its logic-bench cases are not built yet.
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
       one mismatch). Pending: the logic-bench cases around the model and the relock row.
   * - R6
     - One off 1 um PMOS switch leaks about 13.5 nA at ff 125 C, so vctrl droops 33 mV in 100 us of
       standby and relock takes 3.3 to 3.5 us.
     - major
     - Net vctrl leakage in standby at most 2 nA at 125 C, switch nodes parked at vctrl.
     - Pending: the pump bench's tri-stated leakage at 125 C and the relock row.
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
     - The loop bench prints steps_per_cycle and wall_s: 78 to 97 steps a cycle and 34 to 41 minutes for
       4 us on one thread in CI, with the six benches side by side. Keeping the run inside that needed a divider of its own transistors (148 in
       place of about 460) and only the probed vectors saved.
   * - R9
     - At zeta = 1.5 the slow closed-loop pole sits near 1/(R * C1), so settling from a few percent
       takes about 3 us.
     - minor
     - Budgets use the linear model's settling times; the preset sets C1 as well as C2.
     - Pending: the rows relock and n_step of the model bench.
   * - S1
     - A band calibrated at 1.89 V and one temperature extreme may not reach 700 MHz at the other
       extreme and 1.71 V, because supply and temperature together move the band centre by more than
       one band's tuning span. It holds: in scratch runs of the oscillator (schematic, tt, stand-in
       loads) calibration at 1.89 V and 125 C picks band 9 (705.6 MHz at vmid), and at -40 C and
       1.71 V band 9 spans 714 to 816 MHz, so 700 MHz is out of reach. The band-centre drift from -40
       to 125 C at 1.89 V is about 16% (+-8.4%).
     - major
     - Open. The floor current falls faster with temperature than the ring speeds up; the next step
       is to trim that slope and then widen the band span with alpha rescaled.
     - Pending: a row that calibrates at one extreme and holds lock at the other.
   * - S2
     - The binary search ends on the band below the target, which cannot reach 350 MHz at N = 7 when
       band 0 sits at 240 MHz.
     - major
     - After the binary search compare the chosen band with the one above and keep the nearer.
     - Pending: the band search. The loop bench's own band choice already keeps the nearer band.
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
     - Pending: the failed state and the logic-bench case with a long standby.
