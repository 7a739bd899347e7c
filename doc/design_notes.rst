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

res_xhigh_po has no temperature coefficient in simulation
   The kit writes the body of res_xhigh_po as a resistance that depends on its own voltage, and ngspice
   drops the model's tc1 and tc2 on such a resistor. A 24 um res_xhigh_po at 1 V read 19.66 uA from -40
   to 125 C within 0.1%, where res_high_po of the same size fell by 8.2% (typical, a scratch deck in
   build/try). A core resistor of res_xhigh_po would have looked right in every bench and drifted on
   silicon by the 24% that the simulation leaves out, so it was not used. The floor takes its
   temperature coefficient from transistors and res_high_po only.

Ring drift depends on the band
   At a fixed I_unit the ring slows when hot, and more so in the low bands. From -40 to 125 C at 1.8 V
   and typical, frequency over I_unit fell by 14.6% in band 2, 5.6% in band 8 and 1.9% in band 11
   (single-point decks in build/try, 30 ns settle, I_unit read at the pump's input). The ring's own
   pushing at a fixed current is negative and is also largest in the low bands and when hot (band 2
   -1.6 %/% at 125 C, band 11 -0.15 %/% at -40 C). No single coefficient of I_unit cancels every
   band. The floor is therefore set for the ratio of I_unit between the band hold's two extremes
   (125 C and 1.89 V against -40 C and 1.71 V), which bands 2 and 8 want at about 1.37 and 1.14. The old
   floor gave 0.89.

Floor current blended for the band hold
   I_unit at vmid is now half near-PTAT and half from vdd. The core is a Vgs difference over res_high_po
   (M1 near its zero temperature coefficient point, the wide MB in weak inversion, R1 of 24 um), whose
   current rises by 37% from -40 to 125 C. Of its floor units 18 reach the unit diode at vmid. RN, 38 um
   of res_high_po from vdd into the unit diode, gives the rest, nearly flat with temperature and rising
   with the supply, which also offsets part of the ring's negative pushing. The floor unit fell from 2.4
   to 1.5 uA at 27 C, so the converter's tails went from 9 to 14 units and the start-up detector's copy
   from 2 to 4 units, which keeps their currents as before. I_unit at vmid reads 42.5 uA at -40 C and
   1.71 V, 48.9 uA at 27 C and 1.8 V and 54.0 uA at 125 C and 1.89 V (ratio 1.27, operating-point sweep
   at typical). At vmid g fell by about 6% at every corner (27.7 uA/V and 48.3 uA of I_unit at typical,
   against 29.6 and 50.2), and at slow, -40 C I_unit is 38.6 uA where it was 48.2 (the tuning bench's
   bias deck, run alone). The band hold bench then read 15.2% at typical, 3.08% at slow and 2.39% at
   fast, with the 700 MHz band's centre moving by +2.1%, +5.4% and -2.8% about its mean from -40 to 125 C
   (signoff sim of tuning_hold, schematic). Slow is just outside the plan's +-5% and fast holds least at
   350 MHz, because the low bands still drift more than the high ones. A higher coefficient for the four
   always-on starving units than for the band units would close that gap, and is not designed.

Gate lines behind band switches at threshold
   Each band's starving gates hung on their own line behind an nfet pass device (0.5/0.15 um, gate at
   vdd or the band bit). Passing nbias (about 0.9 V) with the body at vss, that device sat at or below
   threshold at 1.71 V, 2.1 MOhm at ss, -40 C. The ring's kickback through the starving devices'
   gate-drain capacitance moves the lines when the ring starts, and they came back through megohms, so
   the ring drifted for about 300 ns after a start at slow and counts from 15 ns read up to 4.1% high.
   The lines also put a pole inside the loop: the ring followed a 20 mV step of vctrl with 10.2 ns at
   typical (band 7 at 0.85 V, a scratch deck of the schematic). A transmission gate cannot mend this at
   1.71 V, because both an nfet_01v8_lvt and a pfet passing 0.9 V stay near threshold there with body
   effect. Switches in the starving units' sources were tried next and dropped. An off unit with its gate
   at nbias conducts into its floating source on every edge, and with 4 um switches band 7 ran 44% fast
   at typical, while a switch in an on unit's source degenerates it against its diode.

   The band switches now sit in series with each band group's drains (nfet from the stage's nmos
   starving node, pfet from its pmos node, gates at the band bit and its inverse), and both gate lines
   connect straight to nbias and pbias. Each switch has its full gate drive at every corner and
   crossing, its drop takes only saturation margin, and a band change moves neither line. The switch
   width sets how much capacitance the stage node shares with the output on every edge, and that sets
   the band ends: with 3 um (nfet) and 8 um (pfet) per unit band 7 ran 39% faster than with 1 and 4 um
   and band 15 spanned only 7% over the window, and with 0.5 and 2 um it ran 14% slower. With 1 and 4 um
   band 15 at 1.25 V reads 1241 MHz at typical in the tuning bench, against 1239 MHz before. Counts from 15 ns now read at
   most 0.22% high against counts from 70 ns, where they read up to 4.1% high before (the table in the
   tuning bench). A band change from 7 to 8 in a running ring, where all four bits switch, moves nbias
   and pbias by 4 to 6 mV, and the frequency overshoots its new value by at most 0.24% and comes within
   0.1% of it 6.9 ns after the change at typical and 7.8 ns after it at slow, -40 C (scratch decks of
   the schematic at vmid).

   The tuning bench now steps vctrl by 20 mV in a ring settled at the 700 MHz band and fits one pole to
   its cycles (model/ring_control.py). It read 4.76 ns at typical, 6.68 ns at slow, 3.82 ns at fast and
   5.19 ns at slow, -40 C, and the count 50 ns after run rises sat within 0.02% of the settled count at
   every corner (signoff sim of tuning by hand, schematic; the typical run had the step at 200 ns, the
   others at 150 ns). Scratch decks of the same step read 6.05 ns at ff, 125 C, 1.71 V (band 7,
   788 MHz) and 4.77 ns at ss, -40 C, 1.89 V (band 10, 742 MHz). The time constant misses its 5 ns
   at slow and at ff, 125 C mainly because pbias, the pmos unit diode with all 95 pmos starving units
   on its line, has a pole near 16 ns at slow (13 ns at typical) against 5.3 ns for nbias (scratch
   decks of band 7 with 3 and 8 um switches), and the pmos line carries about a seventh of the ring's gain. That pole belongs to
   the bias distribution and is left open. Pushing at 700 MHz, now counted from 50 ns, rose to 0.48 %/%
   at typical, 0.95 %/% at slow and 1.32 %/% at slow, -40 C (0.17 %/% at fast), against 0.01 to 0.85 %/%
   before, and band 15 spans only 1.11 over the window at slow. The cause of either was not simulated.

   The band hold no longer holds. At typical the 700 MHz band's centre at vmid reads 696.9 MHz at -40 C
   and 770.1 MHz at 125 C (a drift of 5.0% about the mean, against 2.1% before), the search keeps band 7
   at 125 C and 1.89 V and band 9 at -40 C and 1.71 V, and the margin reads -5.85% against 15.2% before
   (signoff sim of tuning_hold, schematic). The floor's blend of near-PTAT current and RN was set to
   cancel the drift of the ring behind the old pass devices, so it must be set again for this ring.
   The frequency also depends strongly on the switches' size (band 7 moved by 39% and -14% with 3 and
   8 um and with 0.5 and 2 um a unit), and the switches' conductance follows the supply through their
   gate drive, which may explain part of the higher pushing. Slow and fast were not run.

Bias noise four times its budget
   Every device whose noise reaches nbias or pbias moves all five stages together, as noise relative
   to I_unit. With the ring parked at the 700 MHz lock point at typical (band 7, vctrl 0.92 V),
   .noise of Kn * v(nbias) + Kp * v(pbias), shaped by the loop at fref/BW 23.1, gave 48.9 ps rms from
   the bias alone against 12 ps in the budget. Kn is 2.97 GHz/V and Kp -0.03 GHz/V, measured by 5 mV
   steps of each line in the running ring (712 MHz at 0.96 V, read from 50 ns, 0.003% from the read
   from 40 ns). The loop is that of model/loop.py with the pump current set for the bandwidth, and it
   reads the design review's 63 ps as 59.5 ps. The unit diode gave 42% of the power, the floor from
   bias_startup 28% and the converter's tails and nsub mirror 24%, and 68% of it was flicker noise.
   Thermal noise alone left 27 ps, so area alone could not reach the budget.

   The bias now runs at five unit currents. The unit diode is 17 parallel strings of three starving
   units in series (MNU, MNU2, MNU3). At the unit's gate voltage a string carries 0.30 I_unit, so the
   diode takes 5 I_unit while every starving unit still mirrors I_unit, and its 51 units of gate area
   and five times the current cut its noise against I_unit about 45 times in power. A single longer
   device does not match the unit: a 6/1 diode passes 0.70 of the current of a 3/0.5 unit at the same
   voltage and a 12/2 diode 0.52. Every current into nbias is five times as large at the same density
   (160 floor units, RN, the pair, RS, the tails and the nsub mirror five in parallel), the tails are
   16/2 and the nsub mirror 8/2 for area, and MNC and MPU are four units. RS is 19.5 um in place of 21,
   which makes up the 6% of slope that the stacked diode loses. The vmid divider is five in parallel,
   because the five-fold MB gate on the old divider made vmid a 50 ns pole of the control path at ss,
   -40 C, 1.71 V. The floor is filtered inside bias_startup by 350 um of res_xhigh_po and 1.8 pF of
   cap_mim_m3_1 beside the mirror gates, a corner near 15 kHz. The core rings for about 1.5 us after
   enable and the filter would hold that error for tens of microseconds, so MFB shorts the filter while
   enable is low and for about 4 us after it rises (RD and CD). After the bypass opens floor_bias sits
   0.1 mV from the core (a transient of bias_startup and the vco from power-up, typical).

   The same deck now gives 9.7 ps (10.3 ps on the design review's loop), 53% of it thermal: the unit
   diode 24% of the power, the tails 26%, the nsub mirror 26%, the floor mirrors 13%, MPD and MPM 7% and
   bias_startup 2.5%. The phase delay from vctrl to the line sum at 1 MHz fell from 4.8 to 3.0 ns at
   typical, from 4.3 to 2.8 ns with ss devices at -40 C and 1.71 V and from 5.3 to 3.3 ns with ss
   devices at 125 C and 1.71 V (typical passives), because the unit diode drives the gate lines with
   five times the transconductance. The DC current of the bias rose by 0.83 mA, 1.5 mW at 1.8 V. The
   project's estimate reads 13.54 ps at typical, 11.26 ps of it from the bias and 7.35 ps from the
   ring (signoff sim of model, model estimate from schematic simulations), and the standby current,
   with the bias still on in standby, 1224 uA.
   Before the band switches moved into the starving groups' drains, the same design gave 15.4 ps, 41%
   of it the thermal noise of the gate-line switches. A plain diode of five units gave 25 ps there, and
   a four by four stack 0.3 ps less than three by three but with a ratio to one unit that spreads more
   over corners (3.6% against 2.9%; three by three reads 1.110, 1.127 and 1.160 of a unit at -40, 27
   and 125 C). Filtering ntail as well cut 0.3 ps but left the slope at 1 MHz 5% under the DC slope, a
   doublet inside the loop, and 12/3 tails left 0.14 V of saturation margin at ss, 125 C, so neither
   was kept. What is left is mostly thermal noise of the tails and the nsub path, each carrying about a
   third of I_unit, which falls only with current.

   The tuning bench meets every row on this design (signoff sim of tuning, schematic): at typical low
   171.5 MHz, high 1243 MHz, overlap 48.9%, pushing 0.46 %/%; at slow 166.4, 1001 MHz, 39.3%,
   0.95 %/% and control_tau 3.87 ns; at slow and -40 C 146.4, 946 MHz, 53.1%, 1.32 %/% and 3.35 ns;
   at fast 174.4, 1552 MHz, 56.7%, 0.21 %/% and 2.34 ns. Band 0 at vmid reads 240.3 MHz at fast and
   band 15 956.8 MHz at slow. Band 15 spans only r = 1.196 at typical and 1.109 at slow against the
   1.2 of the plan. The unit current's own ratio across the window is the same with and without the
   new bias (1.582 against 1.583 at typical, operating points), so the shortfall does not come from
   the bias, and it is open.

   The band hold misses at typical: -8.42% at 700 MHz (+10.5% at 350 MHz), with the 700 MHz band's
   centre 6.1% higher hot than cold (signoff sim of tuning_hold, schematic). The same bench on the band
   switches in the drains with the bias as it was gives -5.85% and 4.99%, so most of the miss comes
   with the switches, and the stacked diode adds about 1.1% of drift, because its ratio to a single unit
   rises with temperature. A floor with less of the near-PTAT half, or a two by two stack (11.0 ps in
   place of 9.7 ps, 3.2% of ratio drift against 4.5%), would take some of it back. Neither is run yet.

Band hold against the blend on the five-fold bias
   The ring behind the band switches runs fast when hot, and the near-PTAT floor on the five-fold
   bias adds to it. I_unit at vmid reads 42.4 uA at -40 C and 1.71 V, 48.8 uA at 27 C and 1.8 V and
   55.9 uA at 125 C and 1.89 V (ratio 1.317), rising 1.0 %/% with the supply at 27 C (operating points
   of the tuning bench's bias deck in build/try, typical). Three blends were run at typical with
   signoff sim of tuning_hold (schematic).

   ==========================  ==========  ===========  ===========  ==========  ===============
   MPF units, RN length         I_unit      hot / cold   700 MHz      350 MHz     centre drift
   ==========================  ==========  ===========  ===========  ==========  ===============
   160, 38 um (kept)            48.8 uA     1.317        -8.42%       10.5%       6.1%
   90, 22 um                    43.8 uA     1.229        -6.61%       18.55%      2.83%
   50, 17.5 um                  41.3 uA     1.177        0.55%        10.23%      0.31%
   40, 14 um                    47.8 uA     1.174        -1.80%       1.58%       -1.01%
   ==========================  ==========  ===========  ===========  ==========  ===============

   I_unit is at 27 C and 1.8 V, hot / cold is its ratio between 125 C at 1.89 V and -40 C at 1.71 V,
   and the centre drift is half the change of the 700 MHz band's centre at vmid from -40 to 125 C
   about its mean. The 50 and 17.5 um blend met the row at typical only, and read -18.56% at slow
   (700 MHz, bands 9 hot against 12 and 13 cold, centre drift 4.79%, signoff sim of tuning_hold
   --corner slow). Fast was not run. A larger RN share cannot bring the ratio much under 1.17,
   because RN's current follows vdd less nbias, and with most of I_unit from RN the unit current rises
   2.2 %/% with the supply, against 1.0 %/% for the kept blend. On the 50 and 17.5 um blend the tuning
   bench read pushing of 1.10 %/% at typical and 1.47 %/% at typical and -40 C against the limit of
   1.5, with band 0 at 187.7 MHz and band 15 at 1080 MHz at vmid (signoff sim of tuning --corner
   typical, schematic). With I_unit 15% low, band 15 at slow would be expected near 830 MHz at vmid
   against 956.8 MHz before (slow not run). No blend was kept, so MPF stays at 160 units and RN at
   38 um, and the band hold stays open at -8.42% at typical and -23.49% at slow (700 MHz, 350 MHz at
   -2.05%, centre drift 8.17%, signoff sim of tuning_hold --corner slow, schematic). The two by two unit-diode stack was not
   tried.

Ring drift at a fixed current changed with process
   The hold needs the 700 MHz band's centre at vmid to read the same at 125 C and 1.89 V as at -40 C
   and 1.71 V, so the floor's ratio of I_unit between those extremes must be the inverse of the
   ring's own ratio of frequency at a fixed I_unit. Scratch decks of the tuning bench's circuit
   (build/try, schematic, 20 ns settle, three cycles, the 700 MHz band at vmid) read that ring ratio,
   frequency ratio over I_unit ratio, as 0.917 at typical (band 7), 1.002 at slow (band 9) and
   0.795 at fast (band 6). No floor made of the core, RN and the converter moves its own ratio by
   20% between slow and fast (1.303 at slow, 1.317 at typical and 1.336 at fast), so no blend could
   hold all three corners. The spread is in both temperature (0.980 at slow, 0.859 at fast, at 1.8 V)
   and supply (1.023 and 0.937 at 27 C). At slow the ring at a fixed current runs faster with the
   supply, so it was not limited by its starving devices alone.

   The band switches were not the cause. pfet_01v8_lvt pmos switches (L = 0.35 um) read 0.942,
   1.013 and 0.822, nfet_01v8_lvt nmos switches 0.916, 1.000 and 0.795, and the switch widths moved
   slow and fast together (nmos 0.5 um: 0.959 and 0.796, pmos 2 um: 0.961 and 0.770, nmos 2 um:
   1.049 and 0.798, pmos 8 um: 1.053 and 0.874, at slow and fast). The ring's pmos was. pfet_01v8 of
   48/0.15 um, with its threshold near 1 V at ss and -40 C, left each stage slow there: with
   pfet_01v8_lvt of 24/0.35 um band 9 at slow and -40 C, 1.71 V read 802 MHz against 597 MHz, and
   the ring ratio read 0.691 at slow and 0.617 at fast, of 12/0.35 um 0.752 and 0.681. That ring
   slows when hot at every corner, by nearly the same amount, so its floor must rise more over
   temperature than before.

   The design tried has a ring pmos of pfet_01v8_lvt, 16/0.35 um, and no RN. In its place RL, 130 um
   of res_high_po (five in parallel), takes about 7 uA of each unit current out of the unit diode to
   vss. nbias falls when hot, so RL takes less hot than cold, which raises the floor's ratio above the
   core's own, and MPF has 250 floor units to keep I_unit. The operating points of the bias read these ratios of I_unit
   between the extremes (typical, slow, fast) and I_unit at 27 C and 1.8 V, typical:

   ================================  ========  =====================
   floor                              I_unit    hot / cold
   ================================  ========  =====================
   MPF 160, RN 38 um (before)         48.8 uA   1.317, 1.303, 1.337
   MPF 250, no RN                     53.7 uA   1.429, 1.399, 1.471
   MPF 280, RL 80 um                  52.5 uA   1.523, 1.491, 1.567
   MPF 250, RL 130 um (tried)         47.8 uA   1.492, 1.459, 1.537
   ================================  ========  =====================

   With 230 floor units and no RN, the 16/0.35 um pmos read a ring ratio of 0.657, 0.701 and 0.634
   and the 20/0.35 um one 0.633, 0.684 and 0.619 (scratch decks as above). The first try, 16/0.35 um
   with 280 units and RL of 80 um, read a margin of 6.98% at slow (350 MHz 11.14%, centre drift
   -2.57%) and -0.54% at typical, where 350 MHz fell at the top of band 0 when hot (700 MHz 3.78%,
   centre drift -2.26%; signoff sim of tuning_hold on a scratch netlist of the same circuit). The
   floor tried is 2% lower in ratio and 9% lower in I_unit, and met the row at every corner (signoff
   sim of tuning_hold, schematic):

   ==========  ========  ========  ======================  ==============
   corner      700 MHz   350 MHz   centre, cold and hot    centre drift
   ==========  ========  ========  ======================  ==============
   typical     9.97%     17.87%    811.3, 773.4 MHz        -2.39%
   slow        9.44%     14.45%    842.9, 792.4 MHz        -3.09%
   fast        8.11%     16.34%    835.4, 852.3 MHz        1.00%
   ==========  ========  ========  ======================  ==============

   The centres are those of the band that the bench's guess takes for 700 MHz, at vmid and the
   corner's own supply, so the drift leaves the supply out and the margins take both. That band now
   runs near 800 MHz at vmid.

   The tuning bench met every row on it but pushing at fast (signoff sim of tuning, schematic).
   Each cell gives the corner at its own temperature, then the same corner at -40 C, which the
   command runs with it (fast is at -40 C already):

   ==================================  ================  ================  ================  ================
   figure                              typical           slow              fast              limit
   ==================================  ================  ================  ================  ================
   band 0 at 0.45 V                    203.9; 179.9 MHz  248.6; 215.8 MHz  149.0 MHz         350 MHz
   band 15 at 1.25 V                   1360; 1469 MHz    1022; 1222 MHz    1721 MHz          700 MHz
   least overlap                       52.01; 61.53%     30.64; 52.34%     69.16%            10%
   pushing at 700 MHz                  0.758; 0.801 %/%  0.426; 0.238 %/%  2.132 %/%         1.5 %/%
   control time constant               3.48; 2.86 ns     4.21; 2.71 ns     2.85 ns           5 ns
   settle error 50 ns after a start    0.0022; 0.0085%   0.00005; 0.0007%  0.0003%           0.1%
   band 0 and band 15 at vmid          276.2, 1303 MHz   297.5, 999.1 MHz  238.1, 1606 MHz
   ==================================  ================  ================  ================  ================

   The faster pmos costs span at the top of the bands at slow, where the ring's pmos now limits the
   stage: band 15 spans r = 1.052 over the window and band 14 1.057, against 1.109 before, falling
   from 1.417 at band 0, so band 6, which the search takes for 700 MHz, spans 1.157 with a Kvco spread
   of 26.4% (I_unit 51.5 uA and g 24.3 uA/V at vmid). At fast band 5 takes 700 MHz, the least r is
   1.186 and the Kvco spread 17.4%. The grid's guesses follow the old ring, so its fewest steps a
   cycle fell to 47.9 at slow (51.2 at fast) against the 50 wanted.

   Pushing at 700 MHz read 2.13 %/% at fast against the limit of 1.5 and 0.21 %/% on the design
   before.

   Scratch decks of the tuning bench's circuit (build/try, schematic, band 5 at vctrl = 0.85 V, the
   supply at 0.99, 1 and 1.01 of 1.89 V, eight cycles counted from 50 ns) read 718.1, 703.5 and
   688.3 MHz at fast, so the frequency falls with the supply by 2.11 %/%. I_unit fell by 0.63 %/%,
   because vmid is 0.47 * vdd and the converter compares the held vctrl with it. The rest, 1.48 %/%,
   is the ring at a fixed current: with the low-threshold pmos every stage is limited by its
   starving devices, and a starved stage's delay grows with the swing it must cover. The same decks
   read +0.16 %/% at slow and -40 C and -0.42 %/% at typical, so the ring's own share runs from
   +0.47 to -1.48 %/% over process. Only a share of I_unit that rises with the supply centres it.

   RN, from vdd to nbias, was put back beside a shorter RL, and MPF was set to keep I_unit. Its
   current grows by about 1.9% for 1% of supply. Operating points of the bias (scratch decks,
   schematic) gave I_unit at 27 C and 1.8 V, typical, its ratio between 125 C at 1.89 V and
   -40 C at 1.71 V at vmid, and its change with the supply at vctrl held:

   ============================  ========  =====================  =====================
   floor                          I_unit    hot / cold             I_unit %/% (fast,
                                            (typ, slow, fast)      slow -40 C, typ)
   ============================  ========  =====================  =====================
   MPF 250, RL 130 um, no RN      47.8 uA   1.492, 1.459, 1.537    -0.63, -0.21, -0.35
   MPF 192, RN 30, RL 45 um       46.5 uA   1.456, 1.442, 1.475    +0.68, +0.83, +0.66
   MPF 205, RN 38, RL 40 um       43.2 uA   1.514, 1.497, 1.539    +0.46, +0.62, +0.46
   MPF 225, RN 38, RL 30 um       42.9 uA   1.586, 1.568, 1.611    +0.46, +0.62, +0.47
   MPF 230, RN 38, RL 40 um       49.5 uA   1.502, 1.484, 1.528    +0.45, +0.63, +0.47
   MPF 240, RN 36, RL 36 um       51.1 uA   1.512, 1.495, 1.538    +0.50, +0.67, +0.50
   ============================  ========  =====================  =====================

   RN of 30 um took too much of the floor's ratio. The design tried has 225 floor units, RN of 38 um
   and RL of 40 um (five of each in parallel). Its scratch decks read pushing of -0.98 %/% at fast,
   +0.64 %/% at slow and -40 C and +0.08 %/% at typical, and the 700 MHz band's centre at vmid
   between the extremes in the ratio 0.962, 1.010 and 0.961 (0.957, 1.001 and 0.965 without RN).
   The tuning bench read every tuning row and the band hold as met (signoff sim of tuning and
   tuning_hold, schematic; fast was run before the grid's guess was changed, below):

   ==================================  ================  ================  ================  ========
   figure                              typical           slow              fast              limit
   ==================================  ================  ================  ================  ========
   band 0 at 0.45 V                    214.3; 200.5 MHz  237.0; 219.1 MHz  181.9 MHz         350 MHz
   band 15 at 1.25 V                   1358; 1473 MHz    1014; 1214 MHz    1743 MHz          700 MHz
   least overlap                       44.19; 52.87%     27.29; 47.16%     58.23%            10%
   pushing at 700 MHz                  0.193; 0.154 %/%  0.669; 0.757 %/%  1.035 %/%         1.5 %/%
   control time constant               3.31; 2.49 ns     4.23; 2.49 ns     3.10 ns           5 ns
   settle error 50 ns after a start    0.0030; 0.0115%   0.0004; 0.0039%   0.0099%           0.1%
   band for 700 MHz, Kvco spread       5, 17.1%          6, 24.0%          4, 10.8%
   I_unit and g at vmid                48.2 uA, 26.3     48.7 uA, 22.0     50.4 uA, 31.9
   ring power at 700 MHz               3.50 mW           3.22 mW           3.98 mW
   fewest steps a cycle                51.9              51.2; 53.9        50.7
   wall time                           397 s             366; 405 s        669 s
   band hold, 700 and 350 MHz          9.15, 16.40%      7.48, 13.31%      6.27, 14.78%      0%
   centre cold, hot and drift          741.6, 691.4 MHz  780.9, 734.7 MHz  776.7, 758.0 MHz
                                       -3.50%            -3.05%            -1.22%
   ==================================  ================  ================  ================  ========

   Each cell of the tuning rows gives the corner at its own temperature, then at -40 C. g is in
   uA/V. The fewest steps and the wall time of the typical run at -40 C were not kept. The band
   hold took 133, 104 and 132 s.

   At slow the end bands' law of the grid's guesses read the middle bands up to 21% low at the
   bottom of the window (bands 5 to 12 at 0.45 V), so the fewest steps a cycle read 47.5. With a
   bump of 8% on the guess at the middle band and none at the ends, the same circuit read 51.2. The
   bump went out with the circuit, because the ring in use does not need it.
   The narrow span of band 15 at slow (r = 1.052 over the window) and the Kvco spread of 24.0%,
   near the 25% that the architecture allows, remain.

   The model bench then missed two rows that the design before meets (signoff sim of model,
   schematic, against the CI run of 929b665):

   ==========================  ===================  ===================  ===================
   figure                      typical              slow                 fast
   ==========================  ===================  ===================  ===================
   fref/BW at N = 7, N = 14    16.6, 28.1           17.5, 45.8 (40 max)  13.2, 16.4
   (before)                    17.4, 26.0           17.4, 35.4           14.7, 17.9
   peaking, worst              1.04 dB              1.18 dB              1.01 dB
   relock at 125 C, N step     1.31, 7.09 us        1.29, 7.79 us        1.03, 6.69 us
   jitter at 700 MHz           15.43 ps (15 max)
   (before)                    13.73 ps
   ==========================  ===================  ===================  ===================

   At slow, N = 14 takes band 6, whose Kvco falls from 146 to 103 MHz/V as vctrl rises over the
   lock points of the drift cases, because the low-threshold pmos limits the top of each band
   there. At typical 700 MHz now falls in band 5 with a Kvco of 266 MHz/V (294 MHz/V in band 7
   before), the loop is narrower, and the bias term read 13.22 ps (11.48 before) with the ring's
   7.78 ps (7.33). Scratch runs of the bench's own bias .noise deck with changed cells, estimated
   by model.jitter with the line sensitivities of that run, put the floor aside as the cause: the
   floor before (160 units, RN alone) on the low-threshold ring read 15.75 ps. Area on the
   converter reaches the limit only where it slows the control path or the start-up:

   ======================================================  ========
   bias change (scratch estimate, typical)                  jitter
   ======================================================  ========
   none                                                     15.43 ps
   tail MNTR, MTA, MTB at 32/4 um                           15.05 ps
   MNS, MNX at 16/4 um (four times the nsub capacitance)    14.78 ps
   both                                                     14.38 ps
   tail gates behind 1 MOhm and 10 pF                       15.03 ps
   that filter with the 32/4 um tail                        14.78 ps
   ======================================================  ========

   The filter settles in about 10 us, far longer than the four reference cycles that pll_control
   waits after bias_ok, so none of these was built. The circuit stays as before the low-threshold
   pmos (pfet_01v8 of 48/0.15 um, MPF 160, RN 38 um), and the band hold stays open. The next
   attempt must bring the 700 MHz band and its Kvco back up at slow and typical with the
   low-threshold ring (smaller starving units or a lower I_unit, which re-centres the bands) and
   lower the bias noise with more current at lower gm/I in the unit diodes and the converter. The
   two by two unit-diode stack was not tried, and the loop bench was not run on either design
   tried.

Ring step on a supply step, with vmid from vdd
   vmid is a divider from vdd (0.47 of it), and the converter compares the held vctrl with it, so a step
   of the supply moves I_unit as well as the ring's own swing. The tuning bench reads the ring at the 700
   MHz lock point with vctrl held after a 5% drop of the supply (supply_drop_step_pct): -2.96% at typical,
   -5.29% at slow, +0.002% at fast, and -4.37% and -7.01% at typical and slow at -40 C (signoff sim of
   tuning at f9acc84, schematic). The loop takes up the drop in its band, but when the supply returns the
   filter still holds the raised vctrl, so at slow the logic bench's supply-step case reads the ring 5.58%
   above its target against 5% (row logic_supply_step). The preset puts both filter capacitors at vmid,
   so with vmid from vdd each acquisition starts at its band's centre at any supply.

vmid stays a divider from vdd
   Scratch decks of the tuning bench's circuit (build/try, schematic, counted as the bench counts
   pushing) split the ring's step for a 5% drop at the 700 MHz lock point with vctrl held. A falling vmid
   widens the converter's input at a held vctrl and raises I_tune, so it takes back part of the step,
   while RN's current falls with the supply and adds to it. The ring's own pmos side gives most of the
   rest at slow.

   ========================  ============  ============  ============  ============
   5% drop                   typical       slow          fast          slow, -40 C
   ========================  ============  ============  ============  ============
   as drawn                  -2.95%        -5.27%        +0.00%        -6.98%
   vmid held                 -4.40%        -6.15%        -2.18%        -8.29%
   RN's top held             -0.68%        -3.91%        +3.32%        -4.89%
   both held                 -2.11%        -4.73%        +1.20%        -6.13%
   ========================  ============  ============  ============  ============

   A reference independent of the supply would make the step larger at every corner, so vmid stays a
   divider from vdd. A return under 5% at slow needs a drop of at most 4.76%. On scratch copies a vmid
   divider at 0.55 of vdd read -5.12% at slow, RN of 110 um with 207 floor units -4.69%, and RN of 76 um
   with 196 floor units -4.59%, with the band hold at slow falling from -23.49% to -24.45% (signoff sim
   of tuning_hold on the scratch netlist). None was kept, because a running ring steps about 0.3% further
   than these rings started at the lower supply. Inside the specified range, 1.80 to 1.71 V read -3.91%
   at ss, 125 C and -5.88% at ss, -40 C, a return of 6.25%.

Supply step in the model bench
   The model bench measures the ring's step itself, in the band and at the vctrl of its 700 MHz control
   step. Every source on the supply drops by 5% in 2 ns while vctrl is held, and seven cycles are counted
   50 ns after the ramp, while bias_startup's floor filter still holds its node. A ring started at the
   lower supply runs beside it in the restart deck. A third count another 50 ns on gives the settle error
   of the second (supply_drop_settle_error_pct), which read below 1e-4% at slow, the print resolution of
   the edge times (signoff sim of model --corner slow at 42489c6, schematic). The model
   takes the larger of the two steps:

   ===========================  ============  ============  ============
   figure                       typical       slow          fast
   ===========================  ============  ============  ============
   running ring                 -3.42%        -5.48%        -0.63%
   started at the lower supply  -2.88%        -5.19%        +0.12%
   relock, drop and return      3.89, 3.91 us 5.49, 5.79 us 1.85, 1.85 us
   highest above the target     +0.62, +3.54% +0.78, +5.79% +0.11, +0.64%
   ===========================  ============  ============  ============

   The loop keeps its band and starts no search at every corner (signoff sim of model, model on the
   schematic's block measurements). At slow lock is flagged again about 3.2 us after the drop, but the
   frequency reaches 100 ppm only after 5.49 us, and the return lands 5.79% above the target, so both
   supply-step rows miss there.

   The first supply-step run at fast left supply_step_relock_us unprinted, so its row failed. A lock
   held through the drop was not counted as flagged, because the settling time looked only for lock
   rising after the step. A lock held from before the step now counts from the step's first sample.

   The first slow run of the loop bench's supply deck read the count wrong. The deck stopped a quarter
   period after its tenth compare while fb lagged by about 8 ns there, so the last fb edge fell outside
   the run. The deck now runs until the last count window has closed, and the measurement refuses a run
   that ends earlier.

Standby gating withdrawn
   In standby the analog core draws 383.5 uA at typical, most of it in the ring's bias, the converter and
   the pump (design review T4). A gated version was built and measured, then withdrawn. run gated the bias
   in vco: a pfet in series with RN at vdd, pfet cascode switches under the floor units (MPF) and the
   converter's tails (MPTR), and a keep-alive of about 6 uA into the unit diode while run was low, so
   pump_bias still biased the pump's buffer and the switch nodes stayed parked. bias_startup stayed enabled,
   so the floor line kept its level. The model bench's standby deck read 58.98 uA at typical and 27 C,
   79.66 uA at typical and 125 C, 66.86 uA at slow, 67.23 uA at fast and 121.4 uA at fast and 125 C, with
   the pump's wake charge at 0.13 fC and the standby leakage at 0.20 nA (signoff sim of the model, pump and
   pump_standby benches, schematic).

   Two faults followed. First, MPF and MPTR give up their channel charge to the floor line as they start,
   which kicked floor_bias by -50 mV at a wake. bias_startup's core, with its 4 pF compensation, then took
   about a microsecond to bring the floor back, and the ring ran 1.5% slow 60 to 100 ns after run and 0.4%
   slow at 1 us (typical, ring started by hand against the same ring with its bias kept on, schematic). A
   keep-alive with the gate area of MPF and MPTR (W = 38, L = 2.4 um) cut the kick to -35 mV, and a wake
   that waited 25 cycles before the pump's release kept relock at 1.75 us (typical, 125 C) and 2.69 us
   (slow). Second, the tuning bench and the model bench start every ring run by raising run from the
   parked state and count from 15 or 20 ns, so they read the ring during the bias's restart. At slow band
   15 read 805.5 MHz at vmid against 943.2 MHz without the gating, the model took band 12 for 700 MHz, and
   fref/BW at N = 14 read 67.5 with 1.51 dB of peaking against 27.8 and 0.87 dB (signoff sim of the model
   bench at slow, both revisions). Gating the floor's users needs either a floor line that does not feel
   their start, or ring runs that start with the bias already running, before it can return.

The ring made final: a low-threshold ring pmos of 12/0.35 um
   The sixth attempt above (ring pmos 16/0.35 um) met the band hold, but the range target before
   layout, which the tuning bench now reads through the measured ratio w of the wire-loaded ring to the
   bare one, asks band 15 at vmid for at least 1500 * w MHz, that is a bare band 15 of 1500 MHz. A
   scratch deck of that ring read 1419 MHz bare at slow and 125 C (ratio 0.946). Band switches three
   times wider lifted it to 1552 MHz in the scratch deck, but their junctions on the stage node narrowed
   the top bands to a span of 1.038 at typical, and the least overlap fell to 7.0% (signoff sim of
   tuning --corner typical at 7dbcc73, schematic). A ring pmos of 12/0.35 um with the first switches
   loads the stage node less and met every tuning row, the band hold and the three new rows (signoff sim
   of tuning and tuning_hold at e57cf2e, schematic). Each cell gives the corner at its own temperature,
   then at -40 C where it was run:

   ====================================  ==================  ==================  ==========  ==========
   figure                                typical             slow                fast        limit
   ====================================  ==================  ==================  ==========  ==========
   band 0 at 0.45 V                      261.1; 241.6 MHz    284.8; 253.2 MHz    222.8 MHz   300 MHz
   band 15 at 1.25 V                     1400; 1515 MHz      1042; 1233 MHz      1821 MHz    700 MHz
   least overlap                         40.65; 50.01%       24.06; 45.52%       55.71%      10%
   pushing at 700 MHz                    0.081; 0.026 %/%    0.696; 0.786 %/%    0.924 %/%   1.5 %/%
   band 15 at vmid, w of band 15         1354 MHz, 0.646     1022 MHz, 0.666     1729, 0.625
   band 15 at vmid over 1500 * w         1.396; 1.545        1.023; 1.265        1.844       1
   band for 700 MHz, Kvco, spread        4, 248.7, 17.2%     5, 125.8, 23.8%     3, 384.5,   25%
                                                             (-40 C: 23.0%)      10.8%
   I_unit and g at vmid                  48.2 uA, 26.3 uA/V  48.7 uA, 22.0 uA/V  50.4, 31.9
   band hold, 700 and 350 MHz            11.69, 8.80%        4.33, 5.58%         8.81, 17.1% 0%
   ====================================  ==================  ==================  ==========  ==========

   Kvco is in MHz/V at vmid. The margin left at slow is thin: the range target reads 1.023 there and the
   Kvco spread 23.8%. 700 MHz now falls in band 4 at typical with a Kvco of 248.7 MHz/V (band 7 and
   294 MHz/V before). No ring in the scratch decks put 700 MHz in band 6 or 7 at typical while keeping
   bare band 15 at 1500 MHz at slow and 125 C. The bench's guesses of each band's frequency leave 47.8
   steps a cycle at typical and 47.1 at slow, under the 50 that the grid aims at.

PMOS starving units still leave saturation at the cold crossing
   At ss, -40 C, 1.71 V the lowest point of a switched pmos group's drain node through the rising edge
   sets how much of its saturated current a unit carries there (design review Q2). Scratch decks of the
   vco and its bias (build/try, schematic) compare a lone unit at that point with the same unit at a
   drain of 0.2 V:

   ================================  ===========================  ======================
   design                            band in use at vmid          band 15 at 1.25 V
   ================================  ===========================  ======================
   before (pfet_01v8 ring pmos)      1.478 V, 86.1% (band 11)     1.527 V, 78.2%
   sixth attempt                     1.442 V, 88.1% (band 6)      1.572 V, 68.3%
   kept ring                         1.468 V, 87.0% (band 5)      1.597 V, 59.9%
   ================================  ===========================  ======================

   Eleven changes of the starving side were tried on the sixth attempt's ring at the same crossing, and
   none kept the units saturated. Units of pfet_01v8 16/0.5 um read 85.9% and 63.5%, with 8 um switches
   84.5% and 61.3%, 16/1 um 77.5% and 48.0%, 24/1 um 70.7% and 43.2%, pfet_01v8_lvt units of 8/0.5 um
   65.9% and 55.4% and of 8/1 um 81.8% and 53.0%. Only a larger ring pmos raised the figure (24/0.35 um
   89.9% and 79.3%, 32/0.35 um 90.8% and 85.0%), and it fails the range target (0.79 at slow and 125 C
   with 24/0.35 um). Larger, longer or low-threshold units add gate-drain and junction capacitance to
   the stage's supply node, which then dips less through the edge but lower on average, so the current
   at the lowest point is set by what the ring pmos draws more than by the unit's knee. The Kvco spread
   of the band in use, which this fault moves, is held by its own rows at 23.8% at slow and 23.0% at
   slow and -40 C against 25%.

Range lost with low passives at ss and 125 C
   At ss, 125 C, 1.71 V with low passives band 0 reads 408.6 MHz at 0.45 V against 350 MHz, and the
   least overlap of adjacent bands 6.7% against 10% (make crossings on 9fa7a61, schematic). The floor,
   the vdd-fed share and the converter all set I_unit through res_high_po, so I_unit at vmid reads
   70.6 uA there against 48.7 uA at the slow corner with high passives. The low bands follow I_unit
   while the top bands are held by the ring's own devices, so band 0 at vmid rose to 453 MHz and band 15
   to only 1063 MHz. The same crossing read 241.8 MHz before the ring was made final (commit 2d3b6e0).
   No change was tried. The bands are to be re-centred on the extracted ring, and this crossing is one
   of the cases that the re-centring must meet.

Standby gating, second attempt withdrawn
   The five-fold bias was gated on run by transmission gates in the drains of MPF and MPTR and a pfet
   at RN's supply end. Drain switches alone still kicked floor_bias by -46 mV at a wake, because MPF and
   MPTR give up channel charge as their drains fall, so 116 dummy floor units switched at their source
   formed their channel at the same wake and balanced it (floor step +0.45 mV at typical), and small
   keep-alives held the unit diode, the tail diode and MPD in standby. The model bench read standby at
   60.9 uA at typical (71.4 uA at 125 C), 55.3 uA at slow and 84.7 uA at fast, with relock at 125 C of
   1.55, 1.99 and 1.59 us (signoff sim of model at 8adb952 and 38ca1af, schematic). It was withdrawn
   for four faults that the same runs showed. Fast at 125 C drew 125.5 uA against 100. The pump's wake
   charge read 4.05 to 50 fC against 2 fC at typical (pump bench), because the pump and PFD are released
   while the bias restarts. At fast the tuning bench read band 0 at 0.45 V 16% above the ungated ring
   (259.3 against 222.8 MHz) and I_unit as zero, because it reads I_unit with run low, and a ring started
   at the lower supply ran 13.43% above the running one, so the supply step's overshoot read 13.43%
   (signoff sim of tuning and model --corner fast at 38ca1af, schematic). The dummy units also draw
   about 130 uA while the ring runs. Standby stays at about 1.2 mA, open in signoff/pending.

   The wake charge has its cause. pump_bias is a copy of pbias, so the pump's mirror and buffer are gated
   with the ring's bias and restart with run, settling about 200 ns later at typical. Released 90 ns
   after run, as pll_control's four wake cycles give, the unbiased buffer let the source drains drift
   to the rail, and the pump put 275 fC into the filter (scratch deck, typical, schematic). With 16 wake
   cycles, 330 ns from run to the release, the pump bench read 0.074, 0.087 and 0.21 fC at typical,
   slow and fast and relock at 125 C read 2.23 and 1.83 us at slow and fast (signoff sim of pump and
   model at 6296f69, a revision of the gate that was not merged, schematic). The fast and 125 C standby
   current is leakage of the minimum-length pfet switches (11.5 uA in the one at RN, 6.7 uA at MPF)
   and the converter's mirror, 77 uA of the vco's share. High-threshold or 0.35 um switches gave about
   98.5 uA in operating points only. The floor step at a wake read -10.6 mV at slow and -15.6 mV at
   fast and 125 C against +0.45 mV at typical. These and the fast restart are what the next gate must
   answer.

Standby gating, third attempt: the floor mirrors' gates held
   A step of 1 mV on floor_bias moves I_unit by 0.90% at typical, so the second attempt's -10.6 and
   -15.6 mV steps at a wake put the ring 8 to 11% off, and dummy units balance the mirrors' channel
   charge at one corner only. MPF and MPTR now take their gates from floor_g, which an nfet switch
   (MISN) parts from floor_bias about 1 ns after run falls, before the drain gates open, and joins again
   about 0.2 us after run rises, so the charge is held and the floor steps by about -0.02 mV at a wake
   (scratch decks, schematic). The floor filter's 1.8 pF moved onto floor_g, because on floor_bias
   MISN's thermal noise raised jitter to 14.85 ps (model bench at 8ef7a61). The fast, 125 C current of the second attempt came
   from the tap inverter (50 uA, now footed by MNTF) and the keep-alives, not the switches. WAKE_CYCLES
   is 16, so the pump restarts biased, and the ring runs and the loop bench's transistor decks wake from
   a standby entry. The CI run of 70beb57 reads standby 53.8, 48.5 and 73.7 uA (57.9 and 80.9 uA at
   125 C), relock at 125 C 1.87, 2.49 and 2.15 us and jitter 14.19 ps (schematic). Relock at slow moves
   with the divider's restart phase, 1.03 us at a fitted latency of 0.62 ns (model bench at 8ef7a61) and
   at most about 2.51 us over one ring period (time model, latency alone changed). No row covers floor_g's
   passive hold over a standby of more than a few ms (about 0.2 mV a ms at 125 C).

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

Pump bias from a stand-in mirror
   The pump bench fed pump_bias from an ideal 48 uA source into a pfet mirror, so the pump current stayed
   fixed across the window. The bench now takes pump_bias from bias_startup and the vco with the ring
   stopped, and Icp follows I_unit from 24.7 uA at 0.45 V to 34.5 uA at 1.25 V (typical, pump bench).

Charge measured too soon after enable
   With enable rising 2 ns into the run, the first cycles delivered about -20 fC of net charge with
   aligned edges at 0.45 V. While the pump is disabled its mirror nodes sit at the rails, and pg takes
   some 40 ns to charge back from the 24 uA leg. The charge decks now hold enable high from the operating
   point. The same recovery follows every wake from standby, and the relock run must allow for it.

Trap ringing on the charge meter
   The meter's current rang with trap integration at the 50 ps step, and a cycle's charge moved by about
   1 fC between windows of one run. The charge decks of the pump and model benches set gear, but before
   the reset of each run, which puts a deck's options back, so they ran with trap. The model bench's pump
   decks now set it after the reset (pump gain read off lock); the pump bench's decks do not yet.

Offset mixed two mismatch samples
   The offset was the charge of one deck divided by the current of another, which need not draw the same
   mismatch. It is now the zero of a straight line through the charge at -0.2, 0 and 0.2 ns of phase error,
   all from one deck at each control level.

Charge released after a long pulse
   After a 5 ns up pulse, 5.6 fC more charge reached vctrl in the next two cycles than without the pulse
   (the pump bench's pulse deck at typical with gear, alpha 0.6; L4 of the design review), against a limit
   of 2 fC. The first pump bench run, with trap, read 6.5 fC. A buffer tail of three times the current
   outside preset read 6.6 fC by the same trap measurement, no better, and output mirrors of twice the
   ratio read 5.4 fC with gear. With alpha 0.8 the pump bench reads 10.8 fC at typical process and 125 C.
   The released charge decays over two cycles while vctrl relaxes from its 0.1 V step on C2, and it
   barely follows the buffer's drive, so the buffer is not its main cause. The cause is not found yet, and
   the row stays open with these figures.

Charge released when the pump is enabled
   While enable was low the pump cut its mirrors, with ng pulled to vss and pg to vdd. After a release pg
   had to come back down on the gates of 13 large pfets from a leg that carries half of I_unit, which took
   about 40 ns, so in the first cycles the down source ran against a weak up source. With the release as
   pll_control makes it, the pump bench's release decks read -50.5 fC at a wake from 0.45 V and -47.0 fC at
   a start, over the two cycles after the release and against a pump that was already enabled (typical,
   schematic, 10 ps steps, decks run by hand; B2 of the design review). The mirrors now stay biased while
   enable is low, and enable only holds the switches on the buffer side, so the sources run into vbuf in
   standby. The pump bench then reads 0.08 fC at typical, 0.12 fC at slow and 0.08 fC at fast
   (enable_charge_fc, schematic). Leakage into the filter and the preset time did not change. The cost is
   the source current in standby, which adds 46 to 75 uA to the supply at typical and 125 C across the
   window (the leakage deck with the supply printed, by hand).

Time step of the charge decks
   With 50 ps steps a cycle's charge moved by 1.3 fC or more against 10 ps steps, as much as the release
   and offset being measured. At slow and 0.85 V the offset read -77 ps before the mirror change and
   -136 ps after it with 50 ps steps, but -29.0 and -29.3 ps with 10 ps steps. The charge and release
   decks now use 20 ps steps, which came within 8 ps of offset and 0.1 fC of release charge, and the
   charge decks measure the first cycle after the operating point, which read within 2 ps of the second
   (slow, 0.85 V, by hand). The kick deck still uses 50 ps steps, so its figure carries the same error.

Offset at the top of the window when slow and cold
   At ss, -40 C and 1.71 V the pump bench read an offset of 351 ps at a control voltage of 1.25 V,
   with 23.5 uA of up current against 25.5 uA of down current (`signoff sim` of the pump bench at slow
   with temp = -40, schematic). The current mismatch explains only about 1 fC of the 6.3 fC that a
   cycle with aligned edges took from the filter. The rest came from the buffer. Its nfet pair drove
   pfet diode loads that need about 1.25 V of gate drive at that corner, so their drains sat at
   0.46 V, the pair fell into triode, and vbuf rested 40 mV below vctrl. Every cycle the down source's
   drain then moved 60 mV from its idle level to vctrl, and that charge came out of the filter. The
   loads and their output mirrors are now low-threshold pfets of 4/1 um, and the nfet output mirror is
   2/1 um, which leaves vbuf 9 mV below vctrl at 1.25 V. The pump's sources and their references are
   4 um long at the same W/L, which cuts the current mismatch at 1.25 V from 7.9% to 5.1% (DC sweeps
   by hand at the same corner). With the later change below, the new offset bench (the pump bench's
   currents and charge decks alone) reads 78.7 ps at that corner, at 1.25 V, and the case is kept as
   the row pump_offset_slow_cold.

Down source still gains current towards the top
   With L = 4 um the down source still carries 5.1% more current than the up source at 1.25 V, slow
   and cold, and 3.2% more at typical. Its drain swings from 0.44 to 1.22 V while its reference sits at
   0.72 V, and the nfet in moderate inversion keeps a drain conductance of about 5%/V at that length.
   L = 8 um gained less than 1% more. A cascode has no room at 0.45 V, and a replica loop that steers
   pg needs an amplifier whose input covers 0.45 to 1.25 V, so neither was built. The offset that
   this leaves is well inside the row.

Offset spread grew with the longer sources
   The first version of the fix above, with 4 um sources of one finger and the old mirrors on the
   buffer's pfet side, held the nominal offset at typical (74.7 ps against 76.1 ps) but widened the
   spread over the eight mismatch samples from 40 to 160 ps to 45 to 209 ps, the worst at 0.45 V
   (pump bench at typical with its samples, schematic). Two fingers on the sources and their
   references, which keep the drain area that the 2 um devices had on pu and nd, brought the three
   worst samples only from 209, 179 and 207 ps to 188, 163 and 188 ps. At 0.45 V vbuf is held by the
   buffer's pfet side, whose 1/0.5 um nfet loads and 2/0.5 um pfet mirrors set most of its random
   offset, and every cycle pu and nd share charge with the filter by as much as vbuf is off vctrl.
   In three sample decks of one cycle at aligned edges (typical, 0.45 V, by hand) the charge moved by
   up to 1.7 fC from the nominal one, and by 0.3 fC or less with those devices at L = 1 um and twice
   the width. With that change the same pump bench reads 37 to 123 ps over the eight samples and
   54.0 ps nominal.


Planted fault after the resize
   The first CI run after the pump's sources were resized ended SIGNOFF FAIL, because the patch of
   the pump_half_legs fault still named the old 2 um sources and no longer applied. The patch now
   changes the 4 um sources from five legs to two, as before, and every fault patch was checked to
   apply to the tree with patch --dry-run. A fault's patch has to be rewritten whenever the cell it
   damages is changed.

Divider and output buffer
-------------------------

The first divider had a counter of kit standard cells behind the TSPC prescaler. The notes up to the
shift-register lock-up belong to it. The divider now in cells/ is all TSPC and static gates of its own
transistors.

Both cells are drawn in xschem, with the reason for each size beside its device. They replace drawings
that a script wrote from device lists. The netlists of the old and new drawings from make netlist hold
the same sorted device lines (152 devices in the divider before its escape from state 000, 9 in the
buffer before its resizing). The divider bench at typical gave the same figures from both: it counts to
2.5 GHz, with a restart latency of 0.326 ns and 0.244 mW at 700 MHz (schematic, 50 steps a cycle, 264 s
and 456 s of wall time on a shared machine).

Divider too heavy for the loop run
   The standard-cell counter held about 460 transistors, more than the rest of the PLL together, and
   the closed-loop run on transistors took close to an hour for 5 us at typical. The counter was redrawn
   as a 3-bit TSPC shift register with xor feedback and the load built into each stage, and the whole
   divider then had 148 transistors. 100 ns of a 700 MHz transient fell from 23 s to 5 s in the same deck.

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
   The shift-register counter did not leave state 000 at N = 14 without a restart, and terminal stays
   high there, so fb pulsed every prescaler cycle. Every start and wake restarts the divider through
   reset_b, so the state is not entered in operation. A pfet and an nfet gated by c0 in the c0 stage now
   take 000 to 001 on the next counter clock. Started in 000 with release high at typical, fb pulses
   every 20 ns (N = 14 at 700 MHz), where the divider without them pulsed every two or three clocks
   (scratch deck, schematic). With them the divider bench still counts to 2.5 GHz at typical (restart
   latency 0.321 ns, 0.245 mW at 700 MHz) and to 1.75 GHz at ss, -40 C, 1.71 V, as before (schematic,
   490 s and 380 s of wall time, 50 steps a cycle).

Dropped edges stopped the divider bench
   A run whose divider dropped fb edges ended the bench with an error. Missing cycles now count as a
   wrong count, so the search for the highest clock goes on.

Output stage refused by the stock library
   With the kit's stock library (libs.tech/ngspice/sky130.lib.spice, section tt, 27 C), ngspice stopped
   on the output nfet (W = 16 um, nf = 8) with u0 negative in bin 8. That library picks a bin by the
   total width, and 2 um fingers lie far outside the 7 to 100 um bin that 16 um selects. signoff's
   header uses the continuous models, which hid it. Every buffer device now has fingers inside the bin
   of its width: the wide stages have fingers of 7.5 to 8 um (pfets W = 16, nf = 2 and W = 45, nf = 6,
   output nfet W = 15.5, nf = 2), and the 1 um and 4 um nfets are separate devices (mult = 2). The
   output stage lost about 6% of its width, because 8 um fingers drive harder per um than 2 um ones.
   Into 0.5 pF at 700 MHz, typical, the 20-80% edges were 99.7 ps rising and 93.5 ps falling before and
   are 100.3 ps and 92.8 ps now (start-up bench of the crossings, schematic). With the stock library at
   tt, 27 C, 1.8 V the buffer now simulates, with edges of 84.2 ps and 83.6 ps
   (benches/crossings/stock_library.tcl, schematic), because the binned models drive harder than the
   continuous ones. The same script gives 127.1 ps and 101.0 ps at ss, 1.71 V and 63.7 ps and 72.2 ps at
   ff, 1.89 V, both at 27 C.

Divider slowest at low supply and cold
   The earlier crossing run used ss, -40 C at 1.89 V only. At 1.71 V the divider counts every N up to
   1.75 GHz, against 2.25 GHz at 1.89 V (make crossings, divider bench, schematic). The ring's highest
   frequency at that crossing is not known yet, because the tuning bench did not finish there within
   its 30 minutes, so the 30% margin over the ring is not shown at this crossing.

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

Standby stopped the ring before the pump
   Standby dropped run and divider_reset_b on the rising edge where it opened the loop, and the PFD and pump
   were disabled only on the next falling edge (design review T9), so a PFD state left by the divider's
   stop could pump into the held filter for 10 ns. Standby now opens the loop first, and the ring and the
   divider stop on the next rising edge, once the pump is tri-stated and any preset has ended. The Icarus
   reset test checks that order (standby_pump_before_ring) and the wake's order (wake_ring_before_pump).
   The copy of pll_control before this change fails the first, and a copy that releases the pump two
   cycles after run fails the second. The Icarus test standby_order_test checks the same order at entry
   from lock, acquisition, the wake itself, the search and failed, and at each wake it checks that the
   divider restarts on a rising edge after run and that the PFD and pump follow on the next falling edge.
   The copy before this change fails five of its entry checks, and a copy that restarts the divider two
   cycles before the loop closes fails every wake check.

Dead divider read as a slow ring
   With fb stopped, every window of the search counted no edge, which passed as too slow, so the search
   climbed to band 15. Failed then kept the loop closed, and the pump drove vctrl to the rail (design
   review T8). A window with no fb edge now ends the search in failed with the band as it stands, and
   failed opens the loop and presets the filter, so the ring parks at that band's vmid. Lock is cleared
   on the falling edge where the PFD is disabled, so it can no longer rise in failed. The Icarus test
   divider_fault_test stops fb in the search, in lock and in acquisition. The design before this change
   failed all seven of its checks that follow the stop.

Lost lock searched from band 8
   A lost lock (8 cycles outside the window or a count mismatch) sent the sequencer straight into a full
   search with the filter preset, so a supply step in a running tile would have moved the clock through
   band 8 for microseconds (design review T3). The loop now stays closed in the band it has, from the
   filter as it stands, and the acquisition time-out leads to a preset and a search, and only a failed
   search ends in failed. lock_lost stays set through the relock until status is read. The register port
   has no read strobe, so a read is a rising edge with the status address on the port and no write, which
   leaves the flag on the port for at least one whole cycle. The Icarus test relock_test loses lock by
   the window and by a missing fb edge, and then holds the window low until failed. The design before
   this change failed six of its checks. The logic bench case loss_of_lock holds vctrl at ground for 50
   cycles. With the model stepped once a cycle it still saw a search, because the loop did not recover
   within the time-out. With the model stepped four times a half cycle it relocks in its band 4.02 us
   after vctrl is released, without a search (logic bench below). The open_loop bit left the same gap. Locked with open_loop set, the sequencer went to
   the acquisition with its time-out count and retry_search as lock had left them, so an acquisition that
   failed after the loop closed again ended in failed without a search. Leaving lock by open_loop now
   starts the time-out count afresh and sets retry_search, as a lost lock does.

Rewrite of the N in use opened the loop
   A write of the N in use was taken like any other, so the loop opened, the filter was preset and a
   check ran (design review T10). Such a write now changes nothing, and it cancels a held write of
   another N, because the register always holds the N that will be used. In the Icarus test
   divide_write_test the design before this change opened the loop on such a write and ran a second check
   after a held write of the N in use.

Prediction from a band never found
   A divide write taken in the first cycles of the cold search was predicted from the reset band 8 at the
   ring start, and that path did not set retry_search, so a failed acquisition ended in failed (design
   review T6). A standby entered during the search did the same from a trial band. The sequencer now
   keeps a flag for a band found at the running N, set when a search or a check reaches its close or when
   lock is flagged. A held write without such a band is applied before a full search, and every check of
   a prediction sets retry_search. In divide_write_test the design before this change predicted band 13
   for writes of 14 taken at the first three ring start cycles and band 7 after the standby.

Windows counted a divider held in reset
   A second write taken on the first cycle of the close, where the divider is held for its restart, sent
   the sequencer to the check on the next cycle with the divider still held, so both windows read no edge
   (design review T7). n also changed on a rising edge with the divider running, which in lock is where
   the divider loads its modulus. Every held write now goes back to the ring start, where the divider is
   held first, n changes one cycle later, and the divider is released RING_START_CYCLES after that, at
   the start of the next window. The path from a write in lock to the first window is five cycles longer,
   and n_step_10_to_14 of the logic bench settled 6.50 us after the write against 6.38 us before
   (tclsh benches/logic/run.tcl, time-domain model). In divide_write_test the design before this change
   counted 80 window cycles with the divider held for a write on the first close cycle, and changed n 18
   times with the divider running.

Loop bench
----------

The loop bench (benches/loop.tcl) runs at N = 14 in the specification's two-run form, because the whole
transistor acquisition takes close to an hour a corner. Both runs take the block figures of the corner
from the model bench's block measurement decks, cut to the one band that the loop runs in
(benches/loop/calibration.tcl), so the stand-ins and the loop model are fitted to the same simulations.
The end bands, the pump, in_window, unit-current, standby and filter decks are the model bench's. Of the
bands, the centres at vmid of the band that the end bands' law puts nearest 700 MHz and of the two below
it are run first, with a band beyond them wherever the measured centres do not bracket 700 MHz. The law
read the bands around 700 MHz 3 to 8% low at every corner, so the nearest band lay at or one below the
law's. Only the nearest measured band then gets its other four curve points and its restart at N = 14.

The settling run keeps the PFD, the charge pump, the loop filter, the bias and the pump's preset path on
transistors and co-simulates pll_control in Icarus. The ring and the divider are the behavioural stand-ins
of benches/behavioural/blocks.spice: the chosen band's measured frequency against vctrl drives a d_osc,
the measured I_unit against vctrl is sent into the pump's mirror input, vmid is the measured value, and the
divider counts N with the measured restart latency. The ring's clock stays a digital node, so the run takes
no time steps on its edges, and the output buffer is left out. The run starts from reset with no initial
conditions: pll_control holds preset, the pump's preset path brings vctrl and C1 to vmid, and the loop
closes in the band whose centre at vmid lies nearest 700 MHz. After lock is flagged the run continues in
steps of five reference cycles until the last 20 cycles read under 70 ppm, or to 300 cycles.

Before either run, the ring of the chosen band (with its bias, divider, buffer and the pump's mirror
input as loads) starts at the control where the band curve gives 700 MHz, is read over 40 to 70 ns and
70 to 100 ns, and is stepped by 20 mV at 100 ns and followed for 60 ns. Its settled frequency, moved
along the gain of the step, gives the control at which the settled ring runs at 700 MHz (lock_vctrl_v),
and the step's response gives the pole through which the ring follows vctrl. The ring settles within a
few hundredths of a percent of 700 MHz, so the band's curvature adds microvolts at most to
lock_vctrl_v. The stand-in's curve is scaled to give 700 MHz at lock_vctrl_v.

The transistor run is the whole deck of spice/pll.spice with the wire load estimates of the block benches,
started in lock, and takes the ring runs' time step. Both filter nodes are set by .ic
(without uic) to lock_vctrl_v, so the run does not wait for the settling run and both run side by side. In
lock pll_control drives only levels, so sources hold band, N, run, bias_enable and preset through the
logic's 1 kOhm drivers. The ring starts on a rising reference edge, the divider restarts four edges later
and the PFD and pump are released on the next falling edge, as pll_control wakes the loop from standby.
In one deck ten reference cycles in lock are followed by a 1 ns reference phase step, which is followed
for 12 cycles. In a second deck, run beside it, six cycles in lock are followed by a 0.5% reference
frequency step, which is followed for 14 cycles. A third deck drops the supply by 5% in 2 ns in the
middle of the reference cycle after the fourth compare in lock, and runs until the count window of the
tenth compare after the drop has closed. The reference keeps its own supply, and the sources that hold
pll_control's levels follow vdd, because that logic sits on the tile's supply. The deck prints the count
over the ten compares, the ring's step read over 4 ns on either side of the drop, the phase error at the
first and tenth compare after it, and whether vctrl, read just before those two compares, moves against
the phase drift. The sign is judged only where the step is larger than the change that the same two
windows read over a cycle before the drop.

The model's phase errors come from model/agreement.py, a cycle-by-cycle linear model of the loop with the
pump gain and offset, the filter and the slope of the band curve from the parameter file. The pump gain is
scaled from vmid to lock_vctrl_v by I_unit, as in the loop model. The step error is defined in that module.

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
   * - transistor_supply_count_right, _correction_right, _ring_step_pct
     - transistor run, supply deck

``make loop`` runs the whole transistor acquisition (benches/loop/acquisition.tcl) outside CI, from
pll_control's own reset and preset in the band nearest 700 MHz at vmid, for 300 reference cycles.

Supply step on transistors
   In the loop bench's supply deck (signoff sim of loop at 94a7de7, schematic) the ring fell 3.81% at
   typical, 5.74% at slow and 1.16% at fast just after the edge, the count and the sign of the correction
   came out right at every corner, and fb lagged the tenth compare by 3.81, 7.94 and 0.49 ns. At typical
   and slow the phase error stays outside the PFD's window for nine and ten compares, so pll_control
   would clear lock there, and the model bench's time model takes the re-acquisition on from that point.
   At fast the loop is still taking up the wake's lag when the supply drops, so vctrl rises 0.53 mV a cycle
   before the drop and 0.62 mV after it, and the right sign there is weak evidence. The first reading of
   vctrl, at the instant of the drop, fell in the middle of a cycle with the last pump pulse still on C2
   and read the wrong sign at fast. vctrl is now read just before a compare, where the model's start
   state is read too.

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

Loop bench stopped after the block measurements
   In the CI run the loop bench stopped at every corner with "can't read ::lowest_steps". The shared
   block measurement was changed to put back the caller's globals, which removes lowest_steps where the
   caller had none, after the loop bench had been tested against it. The bench now reads the fewest
   steps per cycle from the block figures it writes.

Loop bench stopped on a node name
   The first typical run after that fix stopped at the end of its settling run with "ngspice reported
   'error_raw 0'". ngspice lists every node's voltage when a transient starts, and the shared log check
   voids a run on any line that begins with "error", so pll_control's error output, driven onto the node
   error_raw, stopped the bench. The deck now names that net status_error.

Cause of the bad start
   The typical settling deck, cut at 470 ns and run by hand with the pump's inner nodes saved (schematic),
   shows the cause of the start noted above. While the pump is disabled its source mirror gate (pg) is held
   at vdd and its sink mirror gate at ground. At the enable the sink's gate reaches its level within about
   5 ns, but pg falls only through the mirror leg's current and reaches 1.77 V at the first reference edge,
   1.07 V at the second and 0.64 V (its level in lock) at the third. For two cycles the pump therefore
   sinks during the PFD's reset overlap and sources almost nothing, so vctrl falls by about 20 and 30 mV at
   the fb edges although fb is 2.3 and 2.5 ns late. The fix belongs to the pump's enable path. The bench
   starts the model from the filter voltages at the fourth fb edge after the release, where the pump works,
   so the comparison judges the responses to the steps and not the pump's first two cycles.

Stand-in ring ran fast
   The band curves of the block measurements are read 20 ns after the ring starts, while the bias lines
   still carry the start's kickback. The settled ring runs 1.2% below them at typical, so the settling run
   left vctrl 27 mV lower than the transistor ring needs, and the transistor run began 8 MHz slow. The
   bench now runs the ring of the chosen band at the curve's point nearest 700 MHz until it has settled and
   scales the stand-in's curve by the settled frequency over the curve's (0.988 at typical).

Model without the ring's control pole
   The ring's frequency does not follow vctrl at once. A 20 mV step of vctrl on the settled ring moves the
   frequency by half within about 5 ns and by 99% after 30 ns, which a single pole of 11 ns fits at
   typical. The pole is comparable to R * C2 and to the reference period, so the pump's kick reaches the
   ring late, the first cycle after a 1 ns phase step corrected by 83 ps on transistors against 193 ps in
   the model, and the transistor loop overshot where the model did not. With the model started at the
   wake's first fb edge and no pole, a hand run of the bench's decks at typical (schematic) read 17% (phase
   step) and 102% (frequency step), and 11% and 5% with the pole and the later start. The same ring run now
   ends with the step, and model/agreement.py carries the ring's control through the fitted pole. The
   frequency-domain model of model/loop.py now carries it too (see Loop model).

Spur read during the wake
   The spur was read over the eight cycles after the wake, while the wake's phase error of 1.4 to 1.7 ns
   was still being corrected, and gave -27.1 dBc in the same hand run at typical. Eight-cycle windows later
   in its two decks read -42 to -52 dBc. spur_dbc, phase_error_ps and power_mw of the transistor run now
   come from the last eight cycles of the phase-step deck, from the fourth cycle after the step, and the
   wake's spur is printed beside them as wake_spur_dbc.

Transistor run split in two decks
   The transistor run now wakes the loop as pll_control does after standby: run rises on a reference edge,
   the divider restarts four edges later and the PFD and pump are released on the next falling edge. The
   ring no longer starts one cycle before the restart, while it still ran fast. The phase step follows ten
   lock cycles in one deck, and the frequency step follows six lock cycles in a second deck that runs
   beside it, so the run takes 27 reference cycles of wall time instead of 41, for 27% more CPU time.

Frequency step read against the wake's settling
   The frequency step's deck reaches its step six cycles after the wake, while the wake's phase error is
   still decaying by up to 380 ps a cycle, and the response was read against the transistors' largest
   change after the step. That change held the wake's decay as well, about 880 ps against the 330 ps that
   the step alone gives, so the typical bench run read 4.6%. The step error is now taken over the model's
   response to the step alone (the model with the step less the model with the reference carried on at its
   old period, from the same start), and the response is counted from the first reference edge that moves.
   The same run's waveforms then read 9.3% (phase step) and 9.8% (frequency step).

Ring still drifting at the slow corner
   The first slow bench run (ss, 1.71 V, 125 C) let the ring settle for 80 ns, read a negative Kvco with a
   pole of 0.06 ns and used both. The ring still drifts down after 80 ns there (674, 667 and 664 MHz at 40,
   60 and 80 ns, 657.7 MHz at 190 ns, 4.2% below the curve), and the drift hid the 20 mV step. A run by
   hand that settles for 190 ns reads 220 MHz/V and a pole of 26 ns, longer than the reference period. The
   same bench run's transistor run was not in lock. Its phase error grew from 0.8 to 1.9 ns over the ten
   lock cycles and the model missed the steps by 68% and 91%, because the stand-in was scaled by 0.970
   where the settled ring gives 0.958, the ring was still drifting when pll_control restarted the divider
   80 ns after run, and the pump's enable took 15 mV off vctrl. The ring run now settles for 160 ns before
   it reads the settled frequency, and the measurement refuses a ring that moves by more than 0.2% between
   its two windows, a fitted pole at either end of its range and a step that moves the ring the wrong way.
   The 80 ns that pll_control gives the ring before the restart are too short at this corner.

Loop bench over its time
   With seven to eight other simulations on the shared 8-core machine the bench took 1589 s at typical and
   1683 s at slow, and at fast it reached its 30-minute time-out in the transistor decks (block
   measurements 1075 s with the 280 ns ring run, settling run 268 s). Each ngspice process had about 90% of
   a core. The block measurements, run one deck after another, take about half of the time (726, 925 and
   1075 s), the settling run 233 to 361 s at 170 to 179 steps a reference cycle, and the two transistor
   decks side by side 390 to 621 s at 51 to 53 steps a ring cycle. The bench does not meet its 10-minute
   aim.

Frequency step missed at typical and slow
   In the last CI run the frequency step read 28.9% at typical and 34.2% at slow against 3.0% at fast.
   The transistor run did not start in lock. Its waveforms at typical (schematic) show the ring at
   697.98 MHz with vctrl at 0.9601 V before the PFD's release, 0.29% slow, while the model takes the
   settling run's vctrl of 0.9613 V as the control for 700 MHz. The stand-in had been scaled at the band
   curve's point nearest 700 MHz, 0.848 V at typical and 0.806 V at slow, and the curve, read 20 ns after
   the ring starts, does not keep its shape over the 0.07 to 0.11 V up to lock. A ring run by hand that
   starts at 0.9613 V settled at 698.66 MHz. The CI run's waveforms, compared with the model's lock
   voltages raised by 6.5 mV, read 2.6% at typical, and raised by 8 mV at slow 7.7%. The wake's phase error of 1.1 to 1.6 ns at
   the first fb edge comes from the divider's restart latency (0.75 to 1.24 ns) and is the logic's own
   wake, so it is kept, and the model carries the control pole already. The bench now finds the control
   at which the settled ring runs at 700 MHz from ring runs around the lock point (see below) and starts
   the transistor run there, and the model takes that control as its lock. The first bench run of this
   kind (two ring runs and a straight line between them) read 7.4% at typical with the lock at 0.96458 V,
   and the bench as it stands (three ring runs, below) read 9.1% at typical, 44.6% at slow and 5.0%
   at fast.

Ring still drifting at 300 ns at slow
   The slow bench run above read 44.6% with the lock at 0.87068 V. The ring runs read the ring between
   160 and 190 ns, where it still falls by 0.12% in 30 ns (684.3, 677.7, 674.3, 672.5 and 671.7 MHz
   over successive 30 ns from 40 ns at 0.7516 V). In the transistor run the ring then runs below the ring
   runs' frequency against vctrl (through the control pole) by 0.8 MHz at 145 to 185 ns, 2.2 MHz at 225
   to 265 ns and a steady 2.5 MHz (0.36%) from 265 ns to the run's end. The same run's waveforms read
   17.1%, 4.2% and 10.0% with the model's lock raised by 8, 12 and 14 mV. The cause of the drift inside
   the ring was not simulated here. It may be the slow relaxation of the ring's nmos gate line noted
   under the tuning bench at slow and -40 C, in which case the fix belongs to the ring's bias. Until then
   the ring runs must read the ring from about 300 ns after its start, for about twice their CPU time.
   A slow run by hand of the bench with its ring runs read at 320 to 360 ns (outside signoff, with the
   last CI run's slow header and netlist, schematic) put the lock at 0.88036 V and read 34.5% (phase step
   3.4%) in 1305 s, so the drift is not the whole cause at slow. The bench keeps its 190 ns ring runs,
   and the row stays unmet at slow.

Ring stepped to a control settled elsewhere
   A ring run by hand at typical (schematic) that settled at 0.9386 V and was then stepped by 24 mV to
   0.9626 V read 699.7 MHz by the fit of its step, 0.6 MHz above what a ring started at 0.9613 V
   (698.7 MHz) gives there at the same slope. Part of the ring's response to its control is slower than
   the run. The settled frequency against vctrl is therefore taken from rings started at each control, as
   the transistor run starts its ring, three of them side by side at the controls where the band curve
   gives 1.00, 1.03 and 1.06 times 700 MHz. lock_vctrl_v is read from the parabola through the three,
   because the band curve bends by up to 150 MHz/V^2 at slow, which a straight line over the 0.25 V
   between the outer two would miss by about 7 mV. The step of 20 mV at the end of the first run gives
   the ring's control pole.

Analysis time missing from the ring run's log
   The first typical run on this branch stopped after its ring run with "no analysis time in the
   simulator's output". ngspice's rusage totaltime printed nothing in these decks, while rusage time
   prints the analysis time. The decks now end with rusage time, and the ring runs go through the job
   runner, whose log takes both of the simulator's output streams.

Bench time with the runs side by side
   The transistor run no longer waits for the settling run, so the settling run and both transistor decks
   run at once, and every deck now prints its analysis time. In the bench runs on this branch (two
   workers, beside other designers' runs) the block measurements took 298 to 432 s, the three ring runs
   224 to 292 s of wall time for 382 to 490 s of CPU time, and the three decks of the runs 593 to 716 s of
   wall time, in which the two transistor decks took 706 to 931 s of CPU time together and the settling
   run 223 to 270 s. The whole bench took 1306 s (typical), 1254 s (slow) and 1426 s (fast). With four
   workers the bench's longest path is the block measurements, the first ring run (280 ns, 150 to 210 s
   of CPU time) and the phase-step deck (410 to 490 s), about 13 to 15 minutes on a quiet machine by
   these figures, still over the 10-minute aim. The block measurements measure more than the loop needs
   (the band beside the chosen one with its restart run, and the standby and window decks), and the
   phase-step deck follows the wake, ten lock cycles and 12 cycles after the step at 51 to 53 steps a
   ring cycle.

Frequency step at slow after the band-switch redesign
   The three attempts above left the frequency step at 34.2 to 44.6% at slow. The band switches that
   passed nbias to the nmos starving gates sat at or below threshold at 1.71 V, so the ring followed vctrl
   with a pole of 26.4 ns in band 9 at slow (model bench by hand, schematic) and kept drifting for about
   300 ns after a start. With the switches moved into the starving groups' drains, the loop bench at slow
   (signoff sim of the bench loop, schematic) read the ring's pole at 6.4 ns and its drift between the
   two windows before the step at -0.003%, put the lock at 0.83608 V with the settling run's vctrl 0.27 mV
   from it, and read 16.5% for the frequency step and 3.2% for the phase step. The row is met at slow in
   that run. The bench took 836 s, of which 408 s were the block measurements with the ring runs.

   The typical run on the same design read 13.8% (frequency step) and 4.0% (phase step), against 4.4% and
   9.1% before the redesign, with the ring's pole at 4.5 ns, the lock at 0.92800 V and the settling run's
   vctrl 0.16 mV from it (1206 s). Cycle by cycle, the model's phase error falls by 117, 110 and 102 ps
   in the three cycles between its start and the step against 93, 84 and 82 ps on transistors, so the
   difference is already there before the step. The model takes Kvco from the band curve's slope at the
   lock (257.4 MHz/V at typical, 164.9 MHz/V at slow), while the step of the settled ring reads 242.1 and
   160.2 MHz/V. The same waveforms compared with the model at the ring's measured Kvco read 10.5% at
   typical and 14.3% at slow (model/agreement.py by hand, not a bench change). The rest of the faster
   correction in the model is not explained yet.

Transistor ring slower than the ring runs
   In the CI run begun on 6407109 the frequency step read 25.54% at slow. Cycle by cycle on that run's
   waveforms, the model's phase error fell by 116 to 123 ps a cycle between its start and the step against
   83 to 92 ps on transistors, and after the step the difference grew to 280 ps against the model's own
   response of 709 ps. The transistor ring ran 0.7 to 0.9 MHz below the ring runs' frequency at its control
   (seen through the control pole) in every cycle of both decks. Before the release it ran at 699.15 MHz at
   lock_vctrl_v, where the ring run started 0.29 mV lower read 699.95 MHz. The model's lock therefore lay
   about 5 mV below the control at which the transistor ring ran at 700 MHz, and the model corrected the
   wake's phase error and the step faster than the transistors.

   Copies of the ring run at slow (schematic, by hand with the simulator settings that signoff uses) showed
   two differences between the decks. The ring runs step by a fiftieth of a cycle at 1.1 times the target
   (26.0 ps) and the transistor run stepped by a fiftieth of a cycle at the target (28.6 ps). At the longer
   step the same ring read 699.43 MHz against 699.97 MHz. The ring runs, like every block bench, carry the
   wire load estimates between blocks (20 fF on floor_bias, pump_bias, clk and fb), while the transistor
   run's top level had none. The transistor deck with both changed read 700.38 MHz at lock_vctrl_v, and
   699.98 MHz with the logic's static levels driven without their 1 kOhm driver resistance. The ring
   therefore runs 0.05% faster when its band, run and other static pins are driven through the logic's
   drivers than from the ideal sources of the ring runs, which put the lock about 2 mV high at slow. The
   transistor run now takes the ring runs' time step and the wire load estimates, for about 8% more CPU
   time in its two decks. The comparison model also took the pump gain at vmid, while the loop model scales
   it to the operating point by I_unit. It now scales it too (20.72 to 20.26 uA at slow), which alone moves
   the CI run's slow figure from 25.54 to 23.52%.

   The slow bench run on the changed decks (signoff sim of the bench loop, schematic, 1552 s beside other
   runs) read 5.63% for the frequency step and 5.23% for the phase step with a model that took the gain of
   the ring's 20 mV step as Kvco (162.4 MHz/V). The same waveforms read 2.77% and 8.69% with the slope of
   the band curve (171.1 MHz/V), which the bench keeps, because a fit of the transistor ring's frequency
   against its control over the phase-step deck gives 165 MHz/V at slow and 251 to 257 MHz/V at typical (CI
   waveforms), where the band curve gives 258.0 and the step 242.4 MHz/V. The bench runs at typical and
   fast on the changed decks, with the slope of the band curve, read 12.33% and 11.52% for the frequency
   step and 8.99% and 2.59% for the phase step (1417 s and 1344 s), so the row is met at the three corners.
   Their rings ran 0.5 MHz above 700 MHz at lock_vctrl_v before the release, the same driver effect, and at
   typical the same waveforms read 4.9% with the model's lock 1.9 mV lower. Driving the ring runs' static
   pins through the logic's 1 kOhm would remove that rest and is not done yet.

   The pump delivers about 7% less charge per cycle in the transistor loop than the pump gain gives (16.8
   fC at 0.85 ns of phase error at slow, read from the filter voltages). The pump bench reads its charge in
   the second reference cycle after its start. Copies of its deck read 7.42 and 19.40 fC there at 0.3 and
   0.9 ns (vmid), and 6.41 and 18.26 fC in the fourth cycle, with the ring stopped or running alike and
   within 1% at the 20 mV lower control of the loop. The pump gain of the block measurements is therefore
   high by a few percent. It was left as it stands, because it feeds the model bench's rows at every
   corner.

Loop model
----------

The loop model is a phase-domain model of the measured parts, fitted afresh at each corner by the model
bench (benches/model.tcl). The procedure measure_blocks in benches/model/measure.tcl simulates the blocks
through the corner's header and netlist and model/fit.py turns the figures into the parameter file that
model/loop.py and the time-domain model read. The loop bench calls the same procedure.

.. list-table::
   :header-rows: 1

   * - Part
     - Measured as
   * - Kvco
     - slope of the band's tuning curve at the operating point, from runs of the ring with its bias, the
       divider, the buffer and the charge pump's mirror input as load
   * - pump gain
     - slope of the net charge per cycle against the phase error within 25 ps of zero charge, with the real
       PFD, pump and filter at vmid, scaled to the operating point by I_unit. The zero is first found from a
       line over -0.3 and +0.3 ns, and the model bench reads the outer two runs again at a fifth of the step.
   * - R, C1, C2
     - admittances of the loop filter at 1 MHz at the corner
   * - sampling delay
     - half a reference period
   * - control pole
     - one pole between vctrl and the ring's frequency, fitted to the clock edges of the ring of the band
       nearest 700 MHz (and of the band nearest 350 MHz), settled for 190 ns at the control where the band
       curve reaches its target and then stepped by 20 mV; each divide ratio takes the pole measured
       nearest its target, and the time-domain model the longer

Bandwidth and peaking are judged at the worst point where the loop can sit after calibration. The band
search keeps the nearer of the bands on either side of the target, or either one where their counts lie
within two counts of 64 of each other, and a band centre may drift by up to 5% over temperature after
calibration. Each such band is evaluated where it reaches the target with its curve scaled by -5, -2.5, 0,
2.5 and 5%. Bands the search cannot leave are not simulated, and the file fills them from the nearest
simulated band by the law f proportional to m to the power fitted from band 0 and band 15 at vmid.

Sizing
   alpha, R, C1 and C2 were chosen with `python3 -m model.loop figures PARAMETERS --pump-scale K
   --r-scale R --c1-scale C --c2-scale C2` on the parameter files of the last whole CI run of the model
   bench (schematic, alpha 8/10, R 20 kOhm, C1 34.2 pF, C2 0.85 pF, at typical, slow, fast, and typical
   and fast at 125 C), and relock and the N step were run on the scaled files with
   benches/logic/model_runs.tcl. alpha 5/10 (five source legs over a mirror input of ten), R 20 kOhm,
   C1 44.5 pF and C2 1.7 pF (R * C1 = 0.89 us) gave fref/BW from 15.1 to 25.7 at every point the loop
   can sit in, peaking at most 1.07 dB, relock at most 1.09 us and the N step at most 6.75 us. C1 and C2
   are MIM capacitors of 2 fF/um2 and take about 23,100 um2 together (C1 + C2 = 46.2 pF), against
   17,300 um2 for the earlier 35 pF.

   alpha 4/10 with R 24 kOhm and the earlier capacitors gave the same bandwidth without more area, and
   the model bench at fast met every row with it (fref/BW 18.7 and 20.8, schematic). It was set aside
   because the pump leaves a net charge of a few fC in the filter each cycle, which the loop cancels with
   a phase offset of that charge over Icp. At alpha 4/10 the offset at fast and 125 C was -174 ps against
   -87 ps at alpha 8/10, and the reference spur from that charge grows as its square over Icp * C2.
   alpha 5/10 with C2 doubled keeps Icp * C2 at 1.25 times its earlier value. This is an estimate by
   hand; the loop bench, which judges the spur, has not been run with the new sizing.

   The planted pump fault (tests/faults/pump_half_legs.patch, two source legs in place of five) was
   applied to a copy and run through the model bench at typical (schematic): fref/BW 43.3 at N = 7 and
   53.3 at N = 14 against 40, so bandwidth_n14 catches it.

Figures
   model bench, schematic, with the sizing above (signoff sim of the bench model at each corner; relock
   and the N step at fast from benches/logic/model_runs.tcl on that run's parameter file, because the
   run reached its 30-minute time-out on a machine with a load average near 28 before it printed them):

   ============================  ==========  ==========  ==========
   Figure                        typical     slow        fast
   ============================  ==========  ==========  ==========
   fref/BW at N = 7, worst       15.7        17.2        15.2
   fref/BW at N = 14, worst      18.7        27.0        16.8
   peaking at N = 7              0.82 dB     0.88 dB     0.96 dB
   peaking at N = 14             0.89 dB     0.86 dB     1.01 dB
   relock                        0.81 us     1.13 us     0.83 us
   N step from 10 to 14          3.47 us     6.83 us     5.65 us
   pump gain at vmid             21.6 uA     17.6 uA     25.0 uA
   pump offset (fb against ref)  -42 ps      -40 ps      +36 ps
   R, C1, C2                     20.0 kOhm,  23.9 kOhm,  16.8 kOhm,
                                 45.0 pF,    50.5 pF,    39.8 pF,
                                 1.67 pF     1.87 pF     1.47 pF
   in_window width               1.02 ns     1.41 ns     0.76 ns
   standby leakage into vctrl    0.006 nA    0.20 nA     0.007 nA
   divider restart latency       1.03 ns     1.55 ns     0.87 ns
   ring start                    19.8 ns     20.5 ns     11.5 ns
   standby supply current        365 uA      314 uA      438 uA
   ============================  ==========  ==========  ==========

   The jitter estimate at typical is 70.2 ps rms (model estimate from schematic simulations), against
   15 ps in the specification, nearly all of it flicker noise of the bias mirrors carried through vctrl.

   The run of the typical corner at 125 C, where only relock is judged, gave relock 0.95 us, the N step
   6.33 us, and fref/BW 13.2 at N = 7 and 15.6 at N = 14 with peaking at most 1.03 dB. The loop is
   widest there, because the bands run slower when hot, so the search picks a faster band and the loop
   sits lower in the window, where Kvco is higher (band 3 at 0.76 V, 242 MHz/V, against band 1 at
   0.97 V, 188 MHz/V, at 27 C and N = 7).
   The runs at fast and 125 C and at slow and 125 C with this sizing were stopped to free the machine,
   and slow itself runs at 125 C.

Bandwidth and peaking judged without the control pole
   vctrl reaches the ring through the converter, the unit diodes and the gate lines, and the ring follows a
   step of vctrl with a time constant of 10.7 ns at typical (band 7 at 0.939 V, schematic, model bench
   run by hand on this design with signoff sim), against 7.5 ns in band 2 for 350 MHz. The frequency-domain
   model left that pole out, so at the corners where it is long it judged the loop flatter than it is.
   The open-loop gain now carries it as one real pole, fitted from the ring's clock edges by the control
   step of the block measurements, and the time-domain model lets its ring follow vctrl through it. In
   that typical run, with the longer pole at both divide ratios, the worst points read fref/BW 16.7 (N = 7) and 20.4 (N = 14) with peaking of 1.07 dB at
   both, against 18.1, 23.1, 0.88 dB and 0.96 dB from the same parameter file without the pole. The
   N step read 6.73 us and relock 0.79 us (at 125 C, where the pole read 9.3 ns).

Figures with the control pole
   model bench, schematic, after the band-switch redesign, each divide ratio with the pole measured in
   the band nearest its target (signoff sim of the bench model at each corner; slow, -40 C by hand with
   measure_blocks and the slow header at -40 C, where the bench serves the relock row alone):

   ============================  ==========  ==========  ==========  ============
   Figure                        typical     slow        fast        slow, -40 C
   ============================  ==========  ==========  ==========  ============
   control pole, N = 7 band      5.83 ns     7.70 ns     4.79 ns     5.55 ns
   control pole, N = 14 band     4.49 ns     6.37 ns     3.44 ns     5.41 ns
   fref/BW at N = 7, worst       16.3        19.1        16.4        25.1
   fref/BW at N = 14, worst      24.0        39.8        20.8        35.8
   peaking at N = 7              0.95 dB     0.98 dB     1.11 dB     0.94 dB
   peaking at N = 14             1.04 dB     1.13 dB     1.20 dB     1.12 dB
   relock (at 125 C)             0.79 us     1.63 us     1.35 us
   N step from 10 to 14          6.57 us     4.09 us     5.51 us
   ============================  ==========  ==========  ==========  ============

   Before the redesign the slow corner read a pole of 26.4 ns (N = 14 band) and 18.0 ns (N = 7 band),
   and with them peaking of 2.56 dB at N = 7 and 1.55 dB at N = 14 against 0.95 and 0.87 dB without the
   pole (model bench at slow, by hand, schematic). At slow the loop at N = 14 now sits at the narrow end of
   the window (39.8 against 40), because the redesigned ring's Kvco in band 9 is 160 MHz/V there.

Wider loop for the bias noise
   The bias noise falls about as BW^-0.6, so a wider loop at N = 14 helps the jitter row. The filter was
   scaled on the parameter files of the runs above with `python3 -m model.loop figures PARAMETERS
   --r-scale R --c1-scale C1 --c2-scale C2`, the pole kept in, and relock and the N step were run on the
   scaled files with benches/logic/model_runs.tcl. fref/BW at N = 14 cannot be brought near 17 at typical
   by R, C1 and C2 alone, because N = 7 runs 1.5 times wider than N = 14 at typical and would fall below
   12 first. With R 1.15 times (23.0 kOhm at typical), C1 0.8 times (36.0 pF) and
   C2 0.6 times (1.0 pF), the worst points read:

   ============================  ==========  ==========  ==========  ============
   Figure                        typical     slow        fast        slow, -40 C
   ============================  ==========  ==========  ==========  ============
   fref/BW at N = 7, worst       13.6        15.9        14.0        20.1
   fref/BW at N = 14, worst      19.4        35.0        18.1        31.4
   peaking at N = 7              0.82 dB     0.77 dB     1.01 dB     0.85 dB
   peaking at N = 14             0.95 dB     1.04 dB     1.10 dB     1.03 dB
   relock (at 125 C)             0.79 us     1.45 us     1.21 us
   N step from 10 to 14          6.31 us     3.81 us     5.33 us
   ============================  ==========  ==========  ==========  ============

   The loop at N = 14 at typical is then 1.24 times wider, which would lower the bias term of the jitter by
   about 12%. C1 and C2 would take about 18,500 um2 against 23,100 um2 today. C2 at 0.6 times raises the
   ripple of the pump's net charge by 4.4 dB (estimate, the spur read -51.4 dBc at typical in the loop
   bench above). R 1.2 times with the same capacitors gives 18.3 at N = 14 at typical but leaves 13.0 and
   13.2 at N = 7 at typical and fast. cells/loop_filter.sch is not changed, because the model bench has not
   been run on the scaled filter at the three corners.

   With the five-fold bias in place the model bench at slow read fref/BW 39.55 at N = 14 with 1.10 dB of
   peaking (signoff sim of the bench model at slow, schematic, on the design before the resistor change),
   1% inside the window. R alone was therefore raised 1.1 times, to 22 kOhm, with C1 and C2 kept. On that
   run's parameter file the worst points then read 17.3 and 35.3 with 1.20 and 0.97 dB at slow, and on the
   fast file above 14.7 and 18.5 with 1.00 and 1.06 dB (`python3 -m model.loop figures --r-scale 1.1`).
   Larger R raises the peaking at N = 7 at slow quickly (1.42 dB at 1.15 times, 1.67 dB at 1.2 times), so
   1.1 was kept. The README gives the figures of the CI run on the new filter.

Top of the window compressed
   The worst points sit where a band runs slow and the loop works near the top of the window, where the
   bands' Kvco falls to about a third of its value at vmid (band 1 at typical, 1.2 V: 58 MHz/V against
   140 MHz/V in band 2). The spread of the loop gain across the points the search can leave is wider
   than the 12 to 40 window of fref/BW allows at slow, so bandwidth_n14 stays open until the oscillator's
   headroom redesign lands and the sizing is repeated from the model bench.

Stepped control voltage read the ring wrong
   A faster tuning run stepped vctrl through the five levels in one transient with 6 ns for the bias to
   follow. Band 8 read 661 MHz at 0.65 V, where a run held at that level settles at 684.5 MHz. The ring
   itself settles with a time constant near 15 ns after start (709 MHz at 10 ns, 697 MHz at 20 ns,
   685 MHz after 60 ns), so each tuning point is again a separate run read from 20 ns, which puts every
   point about 1.7% high and leaves Kvco nearly unchanged.

Operating point by DC sweep
   A DC sweep of vctrl with the divider in the deck needed gmin stepping at every point and ran for
   minutes. The unit current is now read from five operating points.

Gmin warnings voided the model runs
   The shared ngspice runner treats any line with "failed" as a failure, and "Dynamic gmin stepping
   failed" before a successful source stepping stopped the bench. The model bench's own decks excuse that
   warning only.

Loop too wide after the converter redesign
   The redesigned converter raised the bias gain g to about 29.6 uA/V, and the pump current follows
   I_unit, so with alpha 8/10 the last whole CI run gave fref/BW of 9.7, 9.5 and 9.6 at N = 7 and 11.9,
   13.3 and 10.7 at N = 14 (typical, slow, fast; model bench, schematic), below the 12 that the
   specification allows. The loop was sized again from the measured Kvco and pump charge, as above.

Bench time
   The model bench ran its decks one after another and spent 956 s measuring at typical in the last
   whole CI run, 1686 s with the jitter estimate. The decks now run in three groups through
   run_ngspice_jobs with four workers: vmid alone, then the end bands, pump charge, in_window delays,
   unit current, standby and filter, then one deck for each band beside the ring's restart. The
   standby deck reads three operating points instead of a 25-point DC sweep of both filter nodes, of
   which only the diagonal was used. In the runs above, on a machine with a load average of 20 to 28
   from the other benches, the groups took 7, 190 and 711 s at typical, 5, 151 and 947 s at slow and
   35, 336 and 1399 s at fast, the band decks alone several times their time on a quiet machine. Every
   tuning run keeps 50 steps a cycle or more at the measured frequency (61 at typical, 63 at slow, 51 at
   fast). In those runs the restart ran in the band that the band law puts nearest 700 MHz, which was
   one band above the measured nearest at every corner, so a second restart round followed each time.
   It now runs in both bands that the law puts around 700 MHz, beside the band decks.

   The jitter estimate shares its kicks among three runs that start together, each settling for 40 ns
   and then taking a third of the kicks a node, moved back by whole cycles so that every kick keeps its
   phase, beside the reference run. Every run carries every kick source, held at zero where a kick
   belongs to another run, so all four step through the same breakpoints. Each run is 103 ns long
   against 214 ns for the single kicked run before. The .noise points are dealt over four decks, which
   run beside the bias deck.

Jitter estimate stopped by the time-out
   At typical, with the groups and shared kicks above, the bench reached its 30-minute time-out in the
   .noise decks, after 914 s of block measurement and relock runs and 15 minutes of trims and kicks on
   a machine with a load average near 24, so the run printed no jitter. noise_jitter, run by hand on
   that run's parameter file, gave 70.2 ps rms in 1227 s on the same machine. With both restarts in
   the band round, the next run at typical (load average near 12) finished in 990 s: 419 s of block
   measurement (6, 105 and 304 s for the three groups) and 552 s of jitter estimate (trims 68 s at
   68 steps a cycle, kicks 354 s at 212 steps a cycle, .noise 118 s). It gave 70.2 ps rms (schematic,
   model estimate), 69.9 ps of it from the bias through vctrl and 6.1 ps from the ring, and
   doc/plots/phase_noise_typical.png is made from it. No run on a quiet machine was made.

Loop kept at alpha 5/10 on the low-threshold ring
   The loop was re-derived from the measured Kvco and pump charge of the low-threshold ring and kept as
   it was. Per unit current, the ring's Kvco at slow falls from 32.8 MHz/V in band 0 (N = 7) to 13.5 MHz/V
   in band 5 (N = 14), because the 12/0.35 um ring pmos limits the top of each band at ss and 125 C, so
   the two loops at slow differ by a factor of 3.2 in bandwidth, against 2.0 on the ring before. With
   fast's N = 7 the widest loop, the spread of fref/BW from fast at N = 7 to slow at N = 14 is 3.8,
   more than the 40/12 that the rows allow. Three sizings were run (signoff sim of model at each corner,
   model on the schematic's block measurements):

   ===================================  ==============  ==============  ==============  ==============
   sizing                               slow, N = 7     slow, N = 14    fast, N = 7     fast, N = 14
   ===================================  ==============  ==============  ==============  ==============
   alpha 5/10, C2 1.7 pF (as drawn)     17.3, 1.22 dB   48.2, 1.16 dB
   alpha 5/8, C2 1.0 pF                 12.9, 0.76 dB   40.2, 0.92 dB   10.5, 0.72 dB   13.9, 0.81 dB
   alpha 5/9, C2 1.0 pF                 14.7, 0.58 dB   46.5, 1.01 dB   11.5, 0.74 dB   15.3, 0.85 dB
   ===================================  ==============  ==============  ==============  ==============

   Each cell gives fref/BW and peaking at the worst point of the window. At alpha 5/9 typical read 14.1
   and 26.5 with 0.88 dB at most, and jitter of 13.51 ps. The loop model's scaled figures on the measured
   parameters of both corners (model.loop figures with --pump-scale, --r-scale, --c1-scale and
   --c2-scale, 40 combinations of 0.8 to 1.4 times alpha, 1 to 1.3 times R, 0.7 to 1.6 times C1 and 0.4
   to 1.67 times C2) found none that keeps fast at N = 7 at or above 12 and slow at N = 14 at or under 40.
   A smaller C2 cuts the N = 7 peaking at slow but narrows N = 14 there, so at alpha 5/10 the 1.7 pF
   stays. The ring's own Kvco per unit at the top bands at slow is what must change. These figures took
   the pump's gain from a secant that read it 3 to 4% low at typical and slow and 14% low at fast (pump
   gain read off lock). On the gain at lock the loop keeps alpha 5/10, C1 44.5 pF and C2 1.7 pF with R
   20.9 kOhm, and reads fref/BW 12.6 at N = 7 at fast and 49.6 at N = 14 at slow, the one row open
   (signoff sim of the bench model at each corner at 04894e2, schematic).

Pump gain read off lock
   Cause: the model's pump gain was the secant over +-0.3 ns of phase error at a 50 ps step, and the deck's
   gear came before each reset, which undoes it, so the runs used trap. At fast it read 20.07 uA against
   23.37 uA at lock, and N = 7 sat at fref/12.01 (22 kOhm) while the model read 14.0. Fix: three runs within
   25 ps of zero charge at 2.45 ps with gear after each reset (2 and 10 ps divide the edges' times and stop
   ngspice), checked at 0.49 ps by the row pump_gain_at_lock, and R lowered to 20.9 kOhm. Runs: block
   measurements at fast by hand on 22 kOhm, then the CI run of 613b7c7 (schematic).

Noise estimate
--------------

The jitter row is a model estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. benches/jitter/noise.tcl simulates the sensitivities and the device noise of the
cells at 700 MHz, and model/jitter.py shapes each source through the loop of model/loop.py (the table's
Kvco at the corner with the fitted pump gain and filter, N = 14) and integrates it from 10 kHz to
25 MHz. Every source reaches the output through its own simulated transfer:

==================  ================================================  ===============================
Source              Simulation                                        Transfer to the output phase
==================  ================================================  ===============================
ring devices        impulse sensitivity from charge kicks, .noise     Hajimiri's relations, loop
                    into each ring node at 24 points of the cycle     high-pass
bias                one .noise of Kn v(nbias) + Kp v(pbias)           frequency noise over f squared,
                                                                      loop high-pass
charge pump         .noise of the pump's output current with both     gated by the measured overlap,
                    sources on                                        2 pi / Icp, closed loop
filter resistor     4kTR                                              through C2 against C1,
                                                                      Kvco / f, loop high-pass
PFD and divider     edge timing from .noise into each node at its     reference phase, closed loop
                    own crossing
reference drivers   the same                                          reference phase, closed loop
clock buffer        edge timing as above, at 700 MHz                  none (outside the loop)
==================  ================================================  ===============================

The ring's impulse sensitivity comes from 20 charge kicks of 2 fC a node, shared over three kicked
transients of 103 ns that keep each kick's phase (trap, 200 steps a cycle, the tuning bench's loads),
read against a reference run with the same breakpoints. The noise current into each ring node comes
from .noise at 24 points of the cycle, split over four decks, with the ring nodes held at their
transient voltages and the bias nodes held still, so that the bias noise is counted once, through the
gate lines.

The bias reaches the ring through both gate lines, and the two lines are driven by the same devices,
so their noise is correlated. Kn and Kp are read at the lock point (the control voltage that the two
trims put at 700 MHz) from three runs of the settled ring: one unstepped, one with a current of 5% of
I_unit into the n diode node and one with the same into the p diode node. Each run reads the frequency
and the mean of both line voltages over seven cycles from 50 ns, so a step that moves both lines is
solved for both gains together. The bias deck then holds the ring nodes at one phase point, and its
.noise output is a noiseless B source, Kn v(nbias) + Kp v(pbias), in volts that read as hertz. Every
device's share of the ring's frequency noise therefore comes out of one run, with its correlation
across the lines. The line nodes are named once, in jitter::lines, because the gate-line switches and
the bias devices are under change. As a check, Kn and Kp times each line's slope against vctrl between
the two trims must add up to Kvco.

For the PFD, the divider, the two kit inverters that deliver the reference in the pump bench (the
stand-in for the tile's reference driver) and the clock buffer, a transient gives every node's
voltage at each crossing of half the supply between the path's input edge and its output edge. The
PFD's run is the pump bench's edges deck in lock; the divider's and the buffer's are the kick
reference run's settled end. A .noise with every node of the cells forced to its voltage at that
moment gives the noise current S_i into the crossing node, and an AC point gives the node's
capacitance C. The charge gathered over the transition time vdd / slew moves the crossing by
q / (C slew), so an edge at rate f_e carries white timing noise of vdd S_i / (C^2 slew^3 f_e) in s^2/Hz,
and the slow excess over the white level is common to the whole transition. Only nodes that drive a
gate count, since a node inside a series stack crosses without timing an edge. The window takes in
every such node that switches in it, including prescaler nodes that do not time fb, so the figure
is an upper bound.

The pump's .noise holds up and down high, with the pump's output read through a zero-volt source into
vctrl, and the noise is scaled by the time that both sources conduct in lock, measured as the up pulse
of the edges deck. The filter resistor's noise is 4kTR at the fitted R.

The estimate at typical (the model bench run by signoff sim at commit e8c34a1, SPICE_WORKERS=2, on
the schematic) is 63.8 ps rms against the row's 15 ps:

=================  ==========  ============
Source             Jitter      Share of the
                   (ps rms)    power (%)
=================  ==========  ============
bias               63.4        98.8
ring devices       6.69        1.1
filter resistor    1.47        0.05
charge pump        1.18        0.03
divider            0.16        below 0.01
PFD                0.07        below 0.01
clock buffer       0.06        below 0.01
reference drivers  0.02        below 0.01
=================  ==========  ============

Kn is 3.07 GHz/V and Kp -0.48 GHz/V at band 7 and 0.961 V. Through each line's slope between the trims
they give 87.2% and 14.4% of the measured Kvco of 294 MHz/V, 101.6% together. Of the bias term's
power, 69% is flicker noise. The n unit diode XMNU gives 43%, the floor devices of bias_startup (XM1
and XMPR) 16%, and the converter's tail and mirror devices (XMNTR, XMNX, XMNS and others) most of the rest. This
is the calibrating loop's circuit, and the bias redesign for noise is not in it. The ISF's mean is the
least certain figure of the ring's term. From 20 kicks a node it moved by up to 0.5 between two runs
whose trims differed by 0.3%, and the ring's share moved from 6.4 to 6.7 ps.
doc/plots/phase_noise_typical.png is generated by model/plot_phase_noise.py (make plots) from the
phase noise by source that the bench writes (phase_noise.csv in its run folder).

Bias taken at the pump's mirror input
   The estimate took the bias noise as the noise of the unit current at the charge pump's mirror input,
   carried to the ring through Kvco over the bias gain, and gave 76.3 ps in the last CI run. That current
   counts the p-side diode's feed device XMNC at full weight (34% of its noise) although it gives 0.95%
   of the frequency's (design review T2), and it misses how the n and p lines share a device's noise.
   The bias now reaches the ring through both lines' own measured sensitivities in one correlated
   .noise, which gives 63.4 ps for the same circuit.

Noise decks at the circuit's default control voltage
   The ring and bias .noise decks never set the control voltage or the band, so their operating points
   were the tuning circuit's defaults (0.85 V, band 0) rather than the lock point (about 0.96 V, band 7),
   with the ring nodes forced to voltages from a band 7 run. Every noise deck now sets vctrl and the band
   of the lock point before its first analysis. Its effect on the ring's term was not run apart from the
   other changes.

Reference, PFD, divider and buffer assumed
   The floor of reference, PFD and divider was an assumed figure of merit of -210 dBc/Hz and the buffer
   an allowance of 0.1 ps an edge. Both are now simulated edge by edge, as above. In the first run
   (noise_jitter by hand on the parameter file of a typical model run) the divider's window counted the
   source nodes inside its series stacks, whose crossings time nothing and whose 1.3 to 2 fF gave 1.2 to
   2.8 ps an edge, and the divider read 1.19 ps. With only the nodes that drive a gate it reads 0.16 ps.

Ring not settled at 50 ns
   The line and trim runs read the frequency over seven cycles from 50 ns and again over seven cycles
   from about 39 ns. In the run above the two windows differed by -0.09% to -0.12%, so the ring had not
   settled to 0.1% at 50 ns, the slow settling of design review T1. The three line runs start alike and
   drift alike, and the n run drifted 0.024% more than the unstepped run, about 0.7% of its 23 MHz
   step. The bench prints the wait and the settle error of every run (jitter_settle_ns and
   jitter_*_settle_error_ppm).

Kick run too slow
   The first schedule (benches/jitter/noise.tcl at typical, run by hand) put 150 kicks four cycles
   apart in a 900 ns transient. With the divider in the deck a time step costs about 10 ms, so the
   kicked and reference runs would have taken over 20 minutes each, and they were stopped. The kicks
   are now 1.21 cycles apart, 20 a node, which steps each node's kicks through the cycle by 1/20. The
   shift is read from the crossings of every ring node in the 0.21 cycle before the next kick, and the
   two runs took about 4.5 minutes side by side. The kicks now run in three shorter transients beside
   the reference run, and the .noise points in four decks.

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
   for the row, which takes about 30 times the gate area in the unit diodes and the starving units
   together. A low-pass on the starving gate lines would put its pole inside the loop, because vctrl
   reaches the ring through the same lines.

Printed value broken by a note
   In the CI run the noise estimate stopped with "no value for cap_10_1": ngspice wrote "Note: Starting
   dynamic gmin stepping" to stderr in the middle of that printed line, because both streams went to one
   file. The decks now write stderr to a file of its own, and both files are checked for errors.

Flicker upconversion taken device by device
   The ISF's dc term was the square of one mean over all phase points of h * sqrt(S), with S already
   summed over devices, so a device's flicker at the pmos-driven phases cancelled another's at the
   nmos-driven ones (design review Q4). Each ring noise run now keeps every device's contribution, the dc
   term is taken over the cycle device by device, and the devices add in power. On the same run the old
   merge read a ring term of 7.33 ps, the review's split into positive and negative lobes 7.96 ps, and
   the device-by-device sum 7.39 ps, because the largest devices conduct through both lobes and their
   noise partly cancels within each device (model bench at typical at f0f7f75, model estimate on the
   schematic).

Noise runs linearised the ring stopped
   The device table of that run put the stop switch at 22% of the ring term. Every noise run took its
   operating point with run and the divider's reset at their first value, 0 V, so the stop switch
   conducted 400 uA from n1 and the first stage was cut off from its starving devices. The noise runs
   now hold both high, each phase point starts from the running ring's own state by a nodeset from the
   reference transient, and the ring and clock path are held at the transient's values. Solved at DC,
   clk followed n5 without the output stage's delay and the divider flipped, so 12 of 24 phase points at
   ss, 1.71 V and 125 C failed gmin stepping until the clock path was held too. Every operating point
   now converges by plain Newton at typical and at that slow point. The free stack nodes of the stages
   stay up to 0.11 V from the transient (printed as jitter_op_free_xvco_max_mv), because holding them
   would send the starving devices' noise into the source. At typical the jitter read 13.57 ps (ring
   7.03 ps, flicker corner 1.78 MHz, bias 11.48 ps) against 13.76 ps (model bench at typical at aa4fb31,
   model estimate on the schematic of the ring before).

Bench run time
--------------

The tuning bench and the band-hold bench (benches/tuning.tcl, with its argument hold) run their
transients in phases. Every phase writes up to four decks from the runs it needs and runs them side
by side, one ngspice on one thread each. Runs go to the deck with the fewest time steps so far,
longest first. The grid bench has four phases: the operating point with both end bands at vmid, then
every band at both ends of the control window with the highest frequency and the unit-current sweep,
then the band centres around the targets, then the Kvco points of the bands in use and supply pushing
beside the divider margin check. The band-hold bench has three: the end bands at the corner, the band
centres at both extremes of temperature and supply at once, and the windows of the bands each extreme
keeps. Each bench prints the wall time of every phase, its total wall time (wall_s), the sum of its
decks' own run times (cpu_s), its count of transients and its fewest time steps a cycle.

Tuning bench past its time-out
   In the last CI run the tuning bench reached its 30-minute time-out at every corner and the
   band-hold bench took 11 to 14 minutes. Run again at typical beside the other designers' runs (load
   near 20 on 8 cores), the tuning bench's decks took 51 s (bias), 87 s (end bands) and more than
   27 minutes for the grid of 34 transients, which had 32 done when the time-out stopped it. The
   band-hold bench finished in 27.5 minutes with 16.9 minutes of CPU, 31 transients in 12 decks one
   after another, six of them walks of one band each. Every transient settles for 30 ns before it
   counts, which is about 80% of its steps, and the device models take about 77% of each step's time
   (ngspice's rusage, slow corner at -40 C). The decks now run four at once, and a walk reaches the
   band that the end bands' law predicts in one pass.

Four decks at once halve no CPU
   Split into four decks, the benches still ran past a quiet machine's budget on this shared one (load
   5 to 30 on 8 cores through every run). The tuning bench took 13.2 minutes at typical (27.9 CPU
   minutes), 20.3 minutes at slow and -40 C (25.0 CPU minutes) and 23.0 minutes at fast (34.6 CPU
   minutes), 51 transients each, run with tclsh and the corner's signoff header; `signoff sim` at slow
   stopped both variants at its 30-minute time-out inside the grid phase, with the load near 30. The band-hold bench took 29.9 minutes at typical
   under `signoff sim` (16.6 CPU minutes against 16.9 before, 31 transients) and 10.1 minutes at slow
   with tclsh (12.8 CPU minutes, 26 transients, one walk) and 5.5 minutes at fast with tclsh (13.4 CPU
   minutes, 30 transients, load near 5). The transients and their steps are nearly
   those of before, because the settle cannot be shortened (below), so the split cuts wall time only.
   The fewest steps a cycle were 55.3 (typical), 56.7 (slow, -40 C), 55.9 (fast), and 52.9, 60.6 and 60.1
   for the band hold at typical, slow and fast.

Tuning bench past its time-out at a fast crossing
   make crossings on the band switches in the drains and the five-fold bias (commit 2d3b6e0, schematic)
   ran each crossing with one ngspice worker while four others and the CI benches shared the machine.
   The tuning bench took 20.4 to 23.5 minutes at four crossings and did not finish in 30 minutes at ff,
   -40 C, 1.89 V with high passives, where the ring is fastest and a cycle takes the most steps; it had
   read 117.5 MHz, 1349 MHz and 63.3% of overlap by then. The same bench took 425 to 670 s a corner with
   four workers in the CI run begun on 6407109. Not mended: the crossing needs a rerun with four workers
   on a quiet machine, and the bench's control step and grid together sit near a third of the time-out.

Unit-current sweep stepped gmin at every point
   In the last CI run the bias deck ran an op and then the DC sweep of vcontrol. After the op, ngspice
   fell back to gmin stepping at all 17 points of the sweep, and the deck took 51 s at typical, of
   which the op took about 4 s. The same sweep with no op before it, or after a transient, needs gmin
   stepping at its first point only and took 5 to 9 s (typical, by hand, on a loaded machine). The
   sweep now runs last in one of the grid decks, and vmid comes from the bias deck.

KLU
   With KLU a run of band 8 at 1.25 V (typical, 1700 time points) gave the same edges to seven digits
   and took 7% less time in its transient, because factoring and solving are only about 15% of a step
   and the device models take the rest. The tuning decks use KLU. They hold no .noise analysis.

End bands measured twice
   The grid deck ran bands 0 and 15 at vmid again after the end-band deck had run them with wider
   steps. The end-band runs now take their step from the fastest corner (400 MHz and 1.5 GHz) and
   their length from the slowest (180 MHz and 700 MHz), so they serve as the centres of bands 0 and 15.
   Their finer step moves those two centres. At typical band 0 at vmid read 261.15 MHz at 66.5 ps,
   261.56 MHz at 58 ps and 261.90 MHz at 43.5 ps, so a count at the usual 50 steps a cycle (with the
   guess's margin, 57.5) reads about 0.3% low against a finer one. The other grid points moved by at
   most 0.05% from the last run to this one.

Thirty nanoseconds do not settle the ring
   Each run counts three cycles from 30 ns after the ring is released. Long runs of bands 0, 8 and 15
   at both ends of the window (90 ns, counts from 10 to 70 ns, run by hand on the schematic) read
   against the count from 70 ns:

   ===============================  ========  ========  ========
   Case                             20 ns     30 ns     40 ns
   ===============================  ========  ========  ========
   slow, -40 C, band 0 at 0.45 V    +0.57%    +0.46%    +0.33%
   slow, -40 C, band 8 at 0.45 V    +0.43%    +0.29%    +0.21%
   slow, -40 C, band 15 at 0.45 V   +0.51%    +0.28%    +0.17%
   slow, -40 C, band 0 at 1.25 V    +0.02%    +0.00%    +0.00%
   slow, -40 C, band 8 at 1.25 V    +0.02%    -0.03%    -0.04%
   slow, -40 C, band 15 at 1.25 V   +0.04%    -0.03%    -0.04%
   fast, band 0 at 0.45 V           -0.01%    -0.01%    +0.00%
   fast, band 0 at 1.25 V           +0.09%    +0.02%    +0.02%
   fast, band 8 at 0.45 V           +0.42%    +0.05%    +0.01%
   fast, band 8 at 1.25 V           +1.00%    +0.34%    +0.10%
   fast, band 15 at 0.45 V          +0.58%    +0.11%    +0.01%
   ===============================  ========  ========  ========

   No shorter settle holds within 0.2%, and 30 ns itself misses it at the bottom of the window at
   the slow corner at -40 C and at the top at the fast corner. At the slow corner at -40 C the
   frequency of band 0 at 0.45 V falls by about 0.012% a nanosecond from 232.2 MHz to 227.0 MHz over
   the first 190 ns. In that run the ring's nmos gate line (nga) starts 18 mV above nbias after the
   ring is released and relaxes by only 3.7 mV in 190 ns, while the bias lines (pump_bias, vmid, pbias)
   settle within 30 ns. The pass nfet between nbias and nga has its gate at vdd and passes 0.90 V with
   its body at ground, so at 1.71 V and -40 C it is probably barely on (its conductance was not
   simulated), and the line keeps the kick of the ring's start for far longer than a run. The settle
   stays at 30 ns. A settle can be proven only once the gate line settles in tens of nanoseconds at
   this corner, and until then the window-bottom figures at the slow corner at -40 C read high by
   more than 0.5%. Band 15 at 1.25 V at the fast corner was not run.

Band-hold window run too short at fast
   The band-hold bench at fast (tclsh with the corner's header, schematic) stopped with "measure
   hot_w00_tb out of interval": band 0 at 0.45 V at 125 C and 1.89 V ran slower than the guess, which
   came from the end bands at -40 C, so the run ended before its fourth edge. The window runs now scale
   each guess by the measured over the guessed centre of the nearest band measured at the same
   extreme. That run also showed the band-hold end-band run of band 15 at 44.6 steps a cycle, because
   it kept the old guess of 1 GHz against 1345 MHz. Both benches now give the end bands the grid's
   wide guesses.

Eight benches of four decks each
   With signoff's default of one bench a core, eight benches of four ngspice decks each would put 32
   simulations on 8 cores, and a tuning bench of 35 CPU minutes would pass its 30-minute time-out. The
   project's check runs signoff with three benches at a time (SIGNOFF_BENCHES in the Makefile). In the
   last CI run this kept every bench under 18 minutes, but the three loop benches ran side by side
   through their single-deck settling runs and two-deck transistor runs with the load near 4, so the
   machine sat half idle for about 15 minutes.

Counts from 15 ns
   Long runs of 76 ns at every corner (schematic, by hand with each corner's signoff header, counts
   of three cycles from 10 to 70 ns) read against the count from 70 ns, or from 50 ns for band 0,
   whose three cycles from 70 ns do not fit:

   ===============================  ========  ========  ========  ========  ========
   Case                             10 ns     15 ns     20 ns     30 ns     40 ns
   ===============================  ========  ========  ========  ========  ========
   typical, band 0 at 0.45 V        +1.51%    +0.64%    +0.29%    +0.05%    +0.00%
   typical, band 8 at 1.25 V        +4.87%    +3.86%    +2.89%    +1.79%    +0.98%
   typical, band 15 at 1.25 V       +3.31%    +2.52%    +1.83%    +1.07%    +0.61%
   slow, band 0 at 0.45 V           +5.75%    +4.08%    +2.86%    +1.29%    +0.43%
   slow, band 8 at 1.25 V           +2.73%    +2.32%    +1.90%    +1.30%    +0.92%
   slow, band 15 at 1.25 V          +1.91%    +1.55%    +1.27%    +0.83%    +0.55%
   fast, band 0 at 0.45 V           +0.08%    -0.01%    -0.01%    +0.01%    +0.00%
   fast, band 8 at 1.25 V           +3.13%    +1.63%    +0.86%    +0.22%    +0.06%
   fast, band 15 at 1.25 V          +2.28%    +1.26%    +0.65%    +0.20%    +0.05%
   slow, -40 C, band 0 at 0.45 V    +1.46%    +1.26%    +1.06%    +0.67%    +0.32%
   slow, -40 C, band 8 at 1.25 V    +0.42%    +0.24%    +0.14%    +0.06%    +0.04%
   slow, -40 C, band 15 at 1.25 V   +0.41%    +0.23%    +0.10%    +0.02%    -0.03%
   ===============================  ========  ========  ========  ========  ========

   The reference still falls at typical and slow (band 8 at typical by 0.5% from 50 to 70 ns), so these
   are the least by which a count reads high against a settled ring, and the 30 ns used so far read up
   to 1.8% high at typical, more than the earlier runs at slow and -40 C and at fast had shown. The
   tuning bench now counts its grid, its band centres, its Kvco points and its highest frequency from
   15 ns. Its rows stay far from their limits: the band edges read high by at most 4.1%, so the lowest
   frequency (at most 199 MHz against 350 MHz) can only be overstated, and the highest (at least 987
   MHz against 700 MHz) by at most 2.5%, and the least overlap moved by at most 2.3 points (typical)
   against a margin of over 40. Pushing keeps its 40 ns and the band hold its 30 ns. At typical
   (`signoff sim`, schematic) the band edges rose by 0.4 to 2.5% against the 30 ns run and the window
   slopes of bands 0 to 7 by up to 7%. The slopes over 0.1 V at the ends of the window move most, and
   at slow the Kvco spread of band 2 rose from 8.1% to 16.4%. In the 30 ns run the centres of bands 7
   and 8 lay 4.6% below and 4.2% above 700 MHz, so the band in use there turned from 8 to 7, and
   vctrl_700_v, the Kvco points at 700 MHz and pushing (0.011 against 0.197 %/% in band 8) are now band
   7's.

Band switch and control step inside one run
   To share one settle among several points, runs at slow and -40 C changed the band or the control
   voltage at 75 ns while the ring ran. Band 8 at vmid switched to band 9 read 626.8 MHz 40 ns later and
   was still rising, against 642.7 MHz for band 9 started from the parked ring. Band 0 stepped from
   0.45 V to 1.25 V read 206 MHz 40 ns after the step, against 278 MHz from the parked ring. The ring
   follows a change of band or control far more slowly than it settles after its start (its bias
   lines were not probed in these runs), so every point keeps a run of its own from the parked ring.

Narrower step margin moved the band hold
   The band-hold runs take their step from a guess with a margin of 1.35, and the bench printed 65.2 to
   65.5 as its fewest steps a cycle. With margins of 1.25 for the centres and 1.2 for the windows it
   printed 60.4 and 61.1 (typical and slow), but the band-hold margin at slow rose from 3.07% to 3.12%,
   because a coarser step reads every frequency a little low. The margin stays 1.35, so the band hold
   keeps its accuracy.

Tuning time steps
   Time steps are the measure here, because ngspice reports only its elapsed time, which grows with
   the load of the machine. The table gives each bench's transient time points over all its decks,
   the divider margin deck included, from the last CI run (four workers, three benches at a time) and
   from `signoff sim` at each corner with two workers beside the other designers' runs (schematic):

   =========================  ================  ================  ==============  ==============
   Bench and corner           Steps before      Steps now         cpu_s before    cpu_s now
   =========================  ================  ================  ==============  ==============
   tuning, typical            102,806           71,995            2049            1017
   tuning, slow               94,855            67,166            1850            929
   tuning, fast               111,562           76,047            2617            1508
   tuning, slow at -40 C      96,661            68,359            1817            1001
   tuning_hold, typical       42,371            40,839            864             637
   tuning_hold, slow          46,331            42,517            884             694
   tuning_hold, fast          42,339            38,715            896             620
   =========================  ================  ================  ==============  ==============

   The tuning bench lost 30% of its steps to the 15 ns counts and to a highest-frequency run that
   stops once the divider has given its five fb edges. The band hold keeps its counts and its step
   and gains only from its end bands, which serve as guesses and count from 15 ns, and from the drift
   run at slow (cold) and fast (hot), where the corner's own supply is the extreme's and the centre
   run of the chosen band is the same run. The end bands now read higher, so at slow the drift figures
   are those of band 9 rather than 10 (632.6 and 707.4 MHz). Together the two benches take about 24%
   fewer steps (405,638 against 536,925), not half. A shorter settle would read the band edges more
   than 4% high, a run that changes band or control voltage does not settle faster (above), and the
   11,500 to 12,100 steps of the divider margin deck and the pushing runs at 40 ns are unchanged.

CI after the cuts
   The whole CI run after the tuning, model and loop benches were cut took 49 minutes on 8 cores with
   three benches at a time (clean clone, empty HOME): 39 minutes of benches against 59 before and
   9.5 minutes of planted faults against 18.5. The tuning bench took 277 to 435 s a corner, the band
   hold 181 to 193 s, the model bench 335 s at slow and fast and 693 s at typical with the jitter
   estimate, its runs at 125 C 190 to 279 s, and the loop bench 645 to 703 s. The pump_half_legs
   fault's reruns of the model bench, alone on the machine, took 317 s at typical and 127 s at slow.
   The 40 minutes aimed at are still missed; the jitter estimate's kicked decks and the loop bench's
   block measurements and phase-step deck are now the longest single paths.

Loop and tuning benches cut to what they read
   The loop bench measured both bands around 700 MHz and three ring restarts for a fit that runs in one
   band, and three ring runs of 190 to 280 ns for a lock voltage that one ring gives. Its block
   measurements now run the centres at vmid first, then the nearest band's curve and restart, then one
   ring run of 160 ns (Loop bench, above). The ring moved by at most 0.003% between windows of 20 to
   30 ns anywhere from 30 ns on in the CI run begun on 6407109 (its own ring runs at the three corners,
   against the count over 160 to 190 ns), so the settled windows moved forward. The pole fitted to the
   same data read 2.77 ns at typical with 90 ns after the step and 2.61 to 2.70 ns with 45 to 60 ns, and a
   ring pole 2.5% longer or shorter moves the model agreement by 0.02 points. The tuning bench runs its
   end bands in two decks, measures the centres at vmid beside the grid from the end bands' law (one
   more phase only where that misses), and takes the nominal supply's frequency and the ring power from
   the control step's settled window, so pushing needs two runs. The runs below also counted pushing
   from 30 ns and read the control step's settled window over 70 to 120 ns with the step at 120 ns. At
   fast that moved pushing from 0.212 to 0.186 %/% and the control time constant from 2.39 to 2.72 ns
   (the same fit over the same 50 ns before and 45 ns after the step, so the ring itself still moves
   there), so both are back at 50 ns and 100 to 150 ns, and the tuning bench as it stands was not run.

   The transistor run's figures move with its start voltage by more than their printed digits. At
   typical the deck of the first run below and the CI run's deck differed only in the .ic of vctrl and
   C1 (0.912242 against 0.912266 V), and the tenth phase error read 207.5 against 211.6 ps, the spur
   -54.3 against -52.46 dBc, the spur after the wake -56.4 against -60.0 dBc, and the model agreement
   15.9 and 7.98% against 15.49 and 7.19% with the same ring pole. At slow the .ic differed by 8 uV and
   the spur read -59.48 against -60.03 dBc, and at fast, where the lock moved by 50 uV and the pole by
   5%, the phase-step agreement read 4.48 against 5.17%. The lock voltage from one ring and the gain of
   its step differs from the parabola through three rings by these few tens of microvolts.

   The divider's restart latency depends on the clock's phase at the release, which the restart run puts
   27.37 guessed periods after run. The first typical run below released it from the measured centre and
   read 1664 ps against 811 ps from the law's guess in the CI run, and the settling run's initial phase
   error rose from 1470 to 2318 ps while its lock figures stayed within 0.4 ppm and 0.01 ps. The bench
   now releases it from the law's guess, as the CI run did.

   Before is the CI run begun on 6407109 (four workers, three benches at a time). After is `signoff sim
   signoff/pll.toml BENCH --corner NAME` with SPICE_WORKERS=2 (schematic), one bench at a time beside
   other designers' runs (load average 8 to 12). The typical loop run had the first cut of the band
   rounds (the law's nearest band measured whole, then band 7 in a second round) and the restart from
   the measured centre, and the tuning run at typical measured the centres from one band below to one
   band above the law's nearest, so it needed one more centre (band 6) in a phase of its own. The slow
   and fast loop runs had the bench as it stands but for the end bands' step (below). With two workers
   the runs phase of the loop bench runs the settling deck after the two transistor decks, so its wall
   time is not comparable with four workers. CPU seconds grow with the load, and the time points do
   not.

   ===========================================  ============  ============  ============  ============  ============  ============
   Figure                                       typical       typical       slow          slow          fast          fast
                                                before        after         before        after         before        after
   ===========================================  ============  ============  ============  ============  ============  ============
   loop: lock_error_ppm                         61.94         62.34         63.43         63.90         56.48         56.51
   loop: phase_error_ps                         47.03         47.04         77.96         78.03         35.87         35.93
   loop: spur_dbc                               -52.46        -54.30        -60.03        -59.48        -48.32        -48.44
   loop: power_mw                               5.601         5.601         5.193         5.193         6.244         6.244
   loop: phase_step_error_pct                   15.49         15.90         3.402         3.368         5.166         4.476
   loop: frequency_step_error_pct               7.206         7.970         25.54         25.46         4.414         4.490
   loop: lock_vctrl_v                           0.91227       0.91224       0.76262       0.76262       0.87612       0.87617
   loop: ring_pole_ns                           2.770         2.835         3.628         3.850         2.395         2.281
   loop: block measurements, CPU s              930           711           1014          466           1424          623
   loop: wall_s (block measurements)            840 (358)     1393 (511)    767 (374)     1218 (350)    1020 (516)    972 (462)
   tuning: low_mhz, high_mhz                    171.5, 1243   171.5, 1243                               174.4, 1552   174.4, 1552
   tuning: overlap_pct                          48.88         48.88                                     56.80         56.80
   tuning: pushing_pct_per_pct                  0.4676        0.4679                                    0.2122        0.1856
   tuning: control_tau_ns                       3.123         3.059                                     2.394         2.721
   tuning: settle_error_pct                     0.0064        0.0089                                    0.0052        0.0071
   tuning: transient time points                80,990        76,088                                    88,621        83,302
   tuning: cpu_s, wall_s                        1607, 484     1554, 803                                 2083, 670     2242, 1162
   ===========================================  ============  ============  ============  ============  ============  ============

   The ring runs took 6,323 time points at typical against 26,646 for the three before. The loop
   bench's fewest steps a cycle at fast stayed 48.45, on band 15 at vmid (1418 MHz) stepped for
   1000 MHz as in the CI run. Its end bands are now stepped for 1300 MHz, which gives about 62 steps a
   cycle there (computed from the step, not run). The tuning bench was not run at slow.

   Dealt over four workers from the decks' CPU times above, the loop bench would take about 670, 585 and
   660 s at typical, slow and fast at this load (computed, not run with four workers), against 840, 767
   and 1020 s. With pushing and the control step back at their old timing, the tuning bench saves about
   2% of its time points (the centres' phase and the nominal pushing run) and one phase of wall time.

   Neither bench reaches the time aimed at. In the loop bench the two transistor decks (52 reference
   cycles at 50 steps a ring cycle, 705 to 876 s of CPU in the CI run) set the runs phase, and they wait
   for the lock voltage, which needs the ring run, which needs the band's curve. The tuning bench's grid
   of 32 band ends, each its own run from the parked ring with a 15 ns settle, is about half its time
   points and is unchanged, because a shorter settle reads the band ends high (the table in the bench)
   and a run that changes band or control settles more slowly than a start (above).

   The loop bench's band runs and the band hold's runs at the extremes stopped two spare cycles after
   their counts, each the margin of 1.35 over the guess. In the CI run of b7fcb8a every such count
   ended at least 3.36 (loop) and 2.20 (band hold) ring cycles before its stop, so both now keep one
   spare cycle, which leaves at least 2.09 and 0.97 ring cycles in that run. The tuning bench's own
   runs keep two, because at a margin of 1.15 its latest count ended 1.17 ring cycles before the stop
   (band 2 at 0.45 V, fast). The loop bench's band runs take KLU with the model bench's ring decks
   (block measurements longer than the rows read, below). Its own ring run at the target keeps the
   default solver: with KLU that run's settled frequency moved by 7 ppm and its gain by 0.2%, the lock
   voltage by 20 uV, and the transistor run's phase-step and frequency-step agreement by 0.1 and 0.2
   points, so it was taken out.

   Before is a worktree of 9fa07cf and after the benches as they stand, each run by `signoff sim
   signoff/pll.toml BENCH --corner typical` with SPICE_WORKERS=3 (schematic), one after the other on
   the shared machine. The loop's settling and transistor decks did not change, and their CPU seconds
   (203 and 609 s before, 220 and 676 s after) show how far the load moved between runs. The loop's
   transistor figures repeated to the digits printed. The settling run's stand-in ring follows the
   band curve, whose points moved by a few ppm with KLU, and its lock error read 62.16 against
   61.55 ppm and its phase error 47.21 against 47.20 ps, inside the 61.55 to 62.34 ppm of the runs
   in the table above.

   =========================================  ============  ============  ============  ============
   Figure                                     loop          loop          tuning_hold   tuning_hold
                                              before        after         before        after
   =========================================  ============  ============  ============  ============
   lock_error_ppm                             61.55         62.16
   phase_error_ps                             47.2          47.21
   spur_dbc                                   -46.05        -46.05
   wake_spur_dbc                              -52.06        -52.06
   power_mw                                   5.652         5.652
   phase_step_error_pct                       8.993         8.993
   frequency_step_error_pct                   11.84         11.84
   lock_vctrl_v                               0.91224       0.91224
   restart latency                            831.8 ps      831.8 ps
   band-hold margin at 700 MHz                                            -8.424%       -8.424%
   band-hold margin at 350 MHz                                            10.52%        10.52%
   centre drift, cold to hot                                              6.083%        6.083%
   fewest steps a cycle                       56.48         56.48         61.27         61.31
   ring time points, block measurements       21,348        20,424
   transient time points                                                  34,014        31,660
   CPU, block measurements                    436 s         320 s
   cpu_s                                                                  423 s         369 s
   wall time                                  549 s         526 s         219 s         198 s
   =========================================  ============  ============  ============  ============

Model bench run time
--------------------

The model bench runs its decks in phases, each phase's decks side by side with one single-threaded
ngspice each. measure_blocks has four: the operating point for vmid, then the end bands beside the
pump, in_window, unit-current, standby and filter decks, then rounds of band curves, then the control
steps of the rings nearest 700 and 350 MHz beside the ring's restart in the band nearest 700 MHz. The 700 MHz control step runs 170 ns and the 350 MHz
one 280 ns. A round's runs are dealt over as many decks as run at once (six, or fewer where
SPICE_WORKERS caps them) by their time steps, longest first, so the decks end together. The restart
run resets the circuit from its deck, and its printed names carry its band. The jitter estimate at typical follows with its trim, kick and noise phases (four
workers): the two trims beside the PFD's edges run, then the kicked and reference runs with the three
gate-line runs, then the ring, bias, pump and edge .noise decks. Every deck goes through run_timed_jobs in benches/lib/spice.tcl, which reads each deck's CPU
time from the shell that starts it, and the bench prints the wall and CPU seconds of every phase and
deck (measure_*_s and jitter_*_s), its total wall_s, and its fewest steps a cycle (steps_per_cycle for
the band runs, jitter_steps_per_cycle for the kick runs).

The relock row is judged at 125 C only. When the run's temperature is not its corner's own (from the
corner table of the limits file), the bench serves that row alone. It measures the band pair around
700 MHz and none around 350 MHz, prints relock_us and not the loop figures, n_step_us or jitter_ps, and
says so in its output. The slow corner is itself at 125 C, so its run for the relock row has the same
environment as the slow run and repeats it in full.

Every reading of a running ring waits for it to settle, and the bench prints the wait and the settle
error:

- A band run counts three cycles from 15 ns after the ring starts. A second count of three cycles from
  10 ns gives the run's settle error, and the bench prints the worst of its band runs
  (band_settle_ns, band_early_ns, band_settle_error_pct).
- A control step at 700 MHz reads the ring over 50 to 80 ns and 80 to 110 ns (control_drift_n14_pct
  compares the two), steps vctrl at 110 ns and fits the pole to the 60 ns after it. Below 500 MHz the
  windows start at 130 and 160 ns, the step comes at 190 ns and the fit takes 90 ns, because a ring in
  a low band wanders by a few hundred ppm for about 100 ns after it starts (band 1 at fast). The bench
  prints both times (control_settle_n7_ns, control_step_n7_ns and the same for n14).
- The kick runs settle for 20 ns, and the trims and the gate-line runs for 30 ns (jitter_settle_ns and
  the jitter_*_settle_error_ppm figures).
- Three kicked runs beside the reference take 411 ns of transient in all. Two would take 385 ns (6%
  less) in runs a quarter longer, and four would take 425 ns.
- Each .noise and each capacitance point solves its own operating point, which takes about 1 s of the
  2 s that a pair costs (ring_noise_0 cut to its first analyses, by hand, typical).

Jitter estimate run time
   The gate-line runs, the PFD's edges run and the edge .noise decks add about 180 s of CPU to the
   estimate. In the typical run above (SPICE_WORKERS=2, beside other work at a load average near 11) the
   bench took 1182 s: 598 s of block measurement, 14 s of model runs and 571 s of jitter estimate, whose
   decks took 908 s of CPU (trims and the PFD's edges 82 s, kicked, reference and line runs 568 s, .noise
   258 s). Dealt over four workers in the bench's order, the same decks take 34, 152 and 70 s for the
   three phases of the estimate and about 217 s for the block measurements, so with the 50 s of model
   runs and Python that load cost, the bench at typical comes to about 520 s against the 600 s that a
   third of its time-out allows. That figure is computed from the decks' CPU times and was not run with
   four workers. The longest single path is still a kicked run (105 to 126 s of CPU here).

Restart runs waited for the band decks
   In the last CI run the first band round at typical ran four band decks of five runs each, and then
   the two restart decks, on four workers. The round lasted a band deck and a restart (245 s of the
   bench's 729 s). The runs are now dealt over six decks by their time steps. In the run at typical on
   the schematic (SPICE_WORKERS=2, beside other work) the six decks held 5716 to 5836 time points and
   took 84 to 94 s of CPU each, and every figure of the bench matched the CI run's to the last digit
   printed.

Runs at 125 C measured what no row reads
   The relock row's runs at 125 C measured both band pairs, and at typical both pairs moved, so the
   run took three rounds and six band decks (503 s in the last CI run). Now such a run measures
   only the pair around 700 MHz. At typical and 125 C on the schematic it measured bands 7, 8 and 9
   and the restart in band 7, each to the same digits as before, and relock_us stayed 0.79 us. Its
   decks held 40,574 time points against 58,397 in the CI run, whose decks of bands 1, 2 and 3 for
   the 350 MHz pair are the difference, and took 702 s of CPU (SPICE_WORKERS=2). At fast and
   125 C the run measured bands 6 and 7 alone, its decks held 28,802 time points against 40,536 in the
   CI run, and relock_us stayed 0.79 us.

   At typical and 125 C the move of the pair still costs a third round for the restart of band 7 alone
   (42 s of CPU on one worker). Running a moved pair's new band's restart in the same round was tried and taken out.
   At slow it ran the restart of band 8 (3307 time points, about 45 s of CPU) that the fit did not use,
   because band 9 stayed the nearest, and such a restart takes its step from the band law's guess and
   not from the measured centre, so its figures could differ from a restart run a round later.

Block measurements longer than the rows read
   In the CI run begun on 6407109 the model bench spent 481 to 583 s of wall time and 1086 to 1451 s of
   CPU on block measurements at typical, slow and fast, and the typical run 1019 s more of CPU on the
   jitter estimate. By hand with SPICE_WORKERS=2 on the shared machine the same bench at typical did not
   finish within its 30 minutes (the block measurements took 1015 s). Five things cost more than the
   rows need: every band run counted five cycles from 20 ns, the first band round ran the ring's restart
   in both bands around 700 MHz while the fit reads one, the 700 MHz control step ran 280 ns, a round's
   runs were dealt over six decks whatever the workers (three waves on two workers), and the jitter
   estimate's kick runs settled for 40 ns and its trims for 50 ns.

   The waveforms of that CI run show the room. The 700 MHz ring read within 70 ppm of its settled
   frequency from 30 ns after a start at all six corners and temperatures, the restart's periods
   settled within about 100 ppm 10 ns after run rises, and the jitter estimate's reference run at
   typical stayed within 40 ppm of its settled period from 10 ns. Refitted to the first 60 ns after its
   step, the 700 MHz pole moved by at most 2.6% from the fit to 90 ns.

   Band runs now count three cycles from 15 ns, with a second count from 10 ns for their settle error.
   The end bands take their step from 1300 and 300 MHz and their length from 900 and 200 MHz, so band
   15 at fast gets 62 steps a cycle where it had 48, under the 50 that frequency needs. One restart run,
   in the band nearest 700 MHz, runs beside the control steps, where that band is known. The 700 MHz
   step comes at 110 ns and is followed for 60 ns. A round is dealt over as many decks as run at once.
   The kick runs settle for 20 ns and the trims and gate-line runs for 30 ns.

   Three moves were taken back. A restart timed from the measured band centre, in place of the band
   law's guess, read the divider's restart latency as 1.66 ns at typical against 0.81 ns, and relock_us
   rose from 0.79 to 1.21 us, because the latency hangs on where the release falls in the clock's
   cycle. The restart takes the guess again. The guess itself moves with the end bands' counts, so at
   fast and 125 C the release came 39 ps earlier than before, the latency read 0.36 ns against 1.73 ns
   and relock_us 0.79 us against 1.45 us. That relock_us moves by half with the release's phase is a
   weakness of the measurement, and it is left open. The 350 MHz step keeps its 280 ns run, because band
   1 at fast wanders by a few hundred ppm for about 100 ns after a start, and beside the 700 MHz run at
   twice the frequency it costs no wall time. The 700 MHz step comes at 110 ns, a whole number of fb
   cycles before 190 ns.

   The pole read at 350 MHz does not repeat. At typical the 280 ns run read 3.13 ns in the CI run and
   3.72 ns by hand, from controls 23 uV apart (0.866712 and 0.866689 V, the band curve having moved by
   up to 280 ppm with the shorter counts). The same run read 3.75 ns against 4.01 ns at slow and 2.69 ns
   against 2.38 ns at fast. The 700 MHz pole repeats within 5% (2.77 and 2.79 ns at typical). The model carries the longer of the two
   poles, so the 350 MHz reading sets control_tau_ns, and ref_over_bw_n7 and peaking_n7_db move with it
   by up to 0.6% and 0.02 dB. The cause of the scatter is not found.

   Runs by hand (`signoff sim signoff/pll.toml model --corner NAME`, SPICE_WORKERS=2, schematic, on the
   shared machine at a load average near 9). Each command also runs the corner at 125 C, beside it, for
   the relock row, so four ngspice ran at once. Before is the CI run begun on 6407109, whose figures the
   run by hand at typical repeated to the last digit printed; its wall times had up to six workers.

   ====================================  ==========  ==========  ==========  ==========  ==========  ==========
   Figure                                typical     typical     slow        slow        fast        fast
                                         before      after       before      after       before      after
   ====================================  ==========  ==========  ==========  ==========  ==========  ==========
   fref/BW at N = 7                      17.47       17.37       17.34       17.37       14.69       14.65
   fref/BW at N = 14                     26.01       26.01       35.43       35.39       17.90       17.92
   peaking at N = 7                      0.861 dB    0.874 dB    1.188 dB    1.169 dB    0.947 dB    0.952 dB
   peaking at N = 14                     0.996 dB    0.996 dB    0.973 dB    0.974 dB    1.032 dB    1.032 dB
   control pole at 350 MHz               3.13 ns     3.72 ns     4.01 ns     3.75 ns     2.38 ns     2.69 ns
   control pole at 700 MHz               2.77 ns     2.79 ns     3.63 ns     3.80 ns     2.40 ns     2.43 ns
   relock after standby, at 125 C        0.79 us     0.79 us     1.03 us     1.05 us     1.45 us     0.79 us
   N step 10 to 14                       6.65 us     6.65 us     6.79 us     6.79 us     5.23 us     5.23 us
   standby supply current                1224 uA     1224 uA     1204 uA     1204 uA     1314 uA     1314 uA
   jitter at 700 MHz                     13.88 ps    13.73 ps
   fewest steps a cycle                  56          56          55          55          48          59
   worst band settle error                           0.019%                  -0.022%                 0.037%
   largest move of a band point                      280 ppm                 151 ppm                 257 ppm
   ring time steps, block measurements   52,683      37,901      59,567      42,953      60,142      43,375
   CPU, block measurements               1086 s      706 s       1107 s      909 s       1451 s      1313 s
   CPU, jitter estimate                  1019 s      735 s
   wall time by hand                     1800 s+     1013 s                  756 s                   896 s
   ====================================  ==========  ==========  ==========  ==========  ==========  ==========

   By hand before the change, the run at typical stopped at its 30 minute time-out in the jitter
   estimate, and slow and fast were not run. CPU seconds depend on the machine's load, so the ring's
   time steps (each transient's length over its step) are the firmer measure: about 28% fewer. The kick
   runs, with their breakpoints at every kick, fell by less than their length. The aim of about 200 s at
   typical and 120 s elsewhere is not met. The 700 MHz control step and one band deck are now the
   longest paths of the block measurements, and the kicked runs of the jitter estimate.

   Every band run stopped two spare cycles (each the margin of 1.35 over the guess) after its count
   should end. In the CI run of b7fcb8a every count of the model bench ended at least 1.92 ring cycles
   before its stop, so the band runs now keep one spare cycle, which leaves at least 0.74 ring cycles
   in that run. The ring decks, the control steps and the jitter estimate's transients also take KLU,
   while the .noise decks keep the default solver. The 700 MHz control-step deck of the typical run
   below (7083 time points), run twice side by side, took 84.6 s of CPU with the default solver and
   78.1 s with KLU, and its 118 rising edges agreed within 0.65 ps.

   A step margin of 1.15 for the band runs, which would still have given 51.2 steps a cycle in the CI
   run, was tried at typical and taken out. The coarser step read the band curves about 0.1% low, so
   the control for 700 MHz moved from 0.91255 to 0.91472 V and the settled ring there read 700.65 MHz,
   and the restart's release, timed from the end bands' law, moved its latency from 832 to 809 ps.

   Before is a worktree of 9fa07cf and after the bench as it stands, each run by `signoff sim
   signoff/pll.toml model --corner typical` with SPICE_WORKERS=3 (schematic), one after the other on
   the shared machine. Each command also runs the corner at 125 C beside it. The before run met a
   heavier load, so its CPU seconds are high: its .noise decks, which did not change, took 199 s
   against 143 s. The time points are the firmer measure.

   ====================================  ==========  ==========  ==========  ==========
   Figure                                typical     typical     125 C       125 C
                                         before      after       before      after
   ====================================  ==========  ==========  ==========  ==========
   fref/BW at N = 7                      17.365      17.414
   fref/BW at N = 14                     26.006      26.004
   peaking at N = 7                      0.8736 dB   0.8665 dB
   peaking at N = 14                     0.9957 dB   0.9957 dB
   control pole at 350 MHz               3.722 ns    3.386 ns
   control pole at 700 MHz               2.786 ns    2.796 ns    3.42 ns     3.42 ns
   control for 700 MHz                   0.91255 V   0.91255 V   0.79786 V   0.79786 V
   relock after standby                  0.79 us     0.79 us     0.79 us     0.79 us
   N step 10 to 14                       6.65 us     6.65 us
   standby supply current                1224 uA     1224 uA
   jitter at 700 MHz                     13.73 ps    13.73 ps
   worst band settle error               0.0190%     0.0190%     0.0108%     0.0108%
   fewest steps a cycle                  56          56          56          56
   ring time points, block measurements  36,597      34,462      26,774      25,127
   CPU, block measurements               762 s       663 s       542 s       416 s
   CPU, jitter estimate                  805 s       678 s
   wall time                             706 s       605 s       303 s       267 s
   ====================================  ==========  ==========  ==========  ==========

   Every band point and both controls repeated to the digits printed. With KLU the control steps'
   settled frequencies moved by 26 ppm (350 MHz) and 10 ppm (700 MHz), and the 350 MHz pole, whose fit
   does not repeat (above), moved by 9%, and with it fref/BW at N = 7 and the peaking there, by less
   than the 0.6% and 0.02 dB noted above. At slow (same command, 289 s) the bench as it stands read
   fref/BW of 17.36 and 35.37 at N = 7 and 14 against 17.37 and 35.39 in the CI run of b7fcb8a, the
   350 MHz pole 3.93 against 3.80 ns, relock 1.05 us and the N step 6.79 us as there, and its block
   measurements took 38,571 time points against 41,188. From the CI run's decks the changes
   save about 500 s of CPU over the model bench's six runs, about 3% of the benches' CPU.

Pump fault reran the model bench at every corner
   The planted pump_half_legs fault named bandwidth_n14, a row at all three corners, and a fault reruns
   its row at each of them, so in the CI run of b7fcb8a it ran the model bench at typical with the
   jitter estimate (531 s), at slow (183 s) and at fast (388 s) one after another, 1102 of the 1105 s
   that the planted faults took. The faulted pump read fref/BW at N = 14 of 78.39, 75.31 and 50.07
   there, against 26.01, 35.39 and 17.92 clean and a bound of 40. The fault now names
   bandwidth_n14_slow, a row of the project's own on the same figure and bounds at the slow corner
   alone, where the fault's margin is nearly that at typical and the run has no jitter estimate.
   `signoff sim signoff/pll.toml model --corner slow` (SPICE_WORKERS=3, schematic) on a copy of 9fa07cf
   with the new row and the patch applied read 75.31 and missed the row (peaking at N = 14 missed too,
   at 1.549 dB), and on the benches as they stand, without the patch, read 35.37 and met it.

CI sized to the machine
   make check takes the cores from nproc, which honours taskset, and sets SIGNOFF_BENCHES (benches at a
   time) and SPICE_WORKERS (ngspice processes a bench, at most four) so that their product is about a
   quarter more than the cores: three benches of four on eight cores, as before, and one of two on two.
   A split of two of four on eight would leave the cores idle between a bench's phases. The slow
   corner's run at 125 C, which repeated the slow run's block measurements (402 s of CPU) although 125 C
   is the slow corner's own temperature, now serves the relock row alone, and the loop bench's
   calibration rounds follow SPICE_WORKERS. On a shared machine, single benches pinned to two cores took
   at most 651 s (loop at fast), 36% of their time-out (signoff sim by hand, schematic).

Logic bench
-----------

The logic bench (tclsh benches/logic/run.tcl) runs pll_control in Icarus under cocotb and closes its
loops around the time-domain model. The model is stepped in half cycles, each from just after a clock
edge to just after the next, and every output of pll_control that drives the analog side is taken from
the instant it changed. The cases below were added for the design review of the calibrating loop.

=====================================  =======  =========================================================
Case                                   Finding  Checks
=====================================  =======  =========================================================
write_at_ring_start_cycle_*            T6       write of 14 taken at each ring start cycle of a cold start
                                                at N = 10: lock in the nearest band, never failed
standby_in_search_window_*_then_write  T6       standby in a counting window, write of 14, wake: lock in
                                                the nearest band, loop closed only in that band
second_write_around_close_*            T7       second write up to two cycles either side of the edge
                                                where the close holds the divider: no window on a held
                                                divider, nearest band, settled within 10 us
fb_stopped_in_*                        T8       fb stops in lock, search or acquisition: failed, loop
                                                open, filter preset, band not climbing, clock at the
                                                kept band's vmid
rewrite_same_n_in_lock                 T10      write of the N in use: lock, band and loop unchanged
no_lock_in_failed                      T10      fb stops in acquisition until failed, then returns: lock
                                                never flagged with failed or error set
n_changes_with_divider_held            T10      writes in lock, automatic and in manual band mode: n
                                                changes only while the divider is held or the ring stops
loss_of_lock                           T3       vctrl at ground for 50 cycles after the loss: no search,
                                                band kept, lock back
supply_step_*_n14                      T3       ring stepped by supply_drop_step_pct and back in lock:
                                                band kept, no search, lock back within 5 us, ring at
                                                most 5% above its target
cold_start_target_*_band_*             T9       target 6% below band 0 or above band 15 at vmid
=====================================  =======  =========================================================

The supply-step cases read tests/cases/supply_steps.json, which `make supply-steps` generates from the
tuning bench's runs at the three corners (python3 -m benches.logic.supply_steps on the logs it keeps in
build/supply_runs, because signoff sim empties its folder at every run). The ring's whole table is scaled by the figure, so the step is
taken at every vctrl and band alike. Where the file is missing, those three cases fail.

Edge order was not seen
   The coupling sampled every output once a cycle, 100 ps after the falling edge, and took a divider
   restart to have happened on the rising edge before. A copy of pll_control with divider_reset_b on the
   falling edge passed every case (design review T9). With each output taken from its own edge, the
   planted bug tests/faults/logic_divider_falling_edge.patch fails standby_100us_125c, whose first
   comparison after wake reads 11.71 ns against 1.74 ns on the design.

End bands never read a count off 64
   The end-band cases put the target exactly at band 0's or band 15's vmid, so the window counted 64 and
   the branch for an end band read on the wrong side never ran. The cases with the target 6% beyond the
   end band stay beside them. The planted bug tests/faults/logic_band_15_fails.patch (band 15 read too
   slow ends in failed) passes cold_start_target_at_band_15_n7 and fails
   cold_start_target_above_band_15_n7. tests/test_logic_bench_faults.py runs the bench on a copy with
   each patch applied, and checks that the case fails there and passes on a copy without it.

Ring rate held over a whole cycle
   The model holds the ring's rate over each step, and the filter's ripple after a pump pulse decays in
   about one reference cycle (R * C1 * C2 / (C1 + C2) is 21.5 ns), so the step length moved the loop's
   settling. The relock run of benches/logic/model_runs.tcl on tests/cases/model_typical.json read
   0.87 us with one step a cycle, 1.45 us with one step a half cycle, and 1.31 us with four or sixteen
   steps a half cycle (n_step 6.35, 6.61 and 6.53 us, pll_control of 73f72e0). The coupling takes four
   steps a half cycle. The model bench's relock_us and n_step_us come from the same coupling, so they
   move by about as much at each corner. With four steps a half cycle, loss_of_lock on the mended
   pll_control relocks 4.02 us after vctrl is released, within the acquisition time-out and without a
   search.
