foreach {direction net} {inout vdd inout vss in clk in n3 in n2 in n1 in n0 in reset_b out fb} {
    port $direction $net
}

# clock input buffer
why {small input stage keeps the load on the ring's tap low}
fet mi1n nfet_01v8_lvt 0.42 0.15 clk_b clk vss vss
fet mi1p pfet_01v8 0.84 0.15 clk_b clk vdd vdd
why {drives the prescaler, restart and output flip-flops and the clock wire}
fet mi2n nfet_01v8_lvt 1.68 0.15 clock clk_b vss vss
why {two 1.68 um devices, as one 3.36 um device falls in a model bin that is weak at ff}
fet mi2p pfet_01v8 1.68 0.15 clock clk_b vdd vdd 1 2
wire_load cw1 clock 20f

# prescaler flip-flop one, a+ = nand(a, b, release)
new_row
why {clock pfet next to the latch node, so that no charge from the gate's pfets reaches it while the clock is high}
fet m1pa pfet_01v8 1.26 0.15 p1_top a vdd vdd
fet m1pb pfet_01v8 1.26 0.15 p1_top b vdd vdd
fet m1pr pfet_01v8 1.26 0.15 p1_top release vdd vdd
fet m1pc pfet_01v8 1.68 0.15 p1_n1 clock p1_top vdd
why {lvt because only the prescaler runs at the full clock rate, and the three-high stack is sized up against its resistance}
fet m1na nfet_01v8_lvt 1.26 0.15 p1_n1 a p1_s1 vss
fet m1nb nfet_01v8_lvt 1.26 0.15 p1_s1 b p1_s2 vss
fet m1nr nfet_01v8_lvt 1.26 0.15 p1_s2 release vss vss
fet m1pp pfet_01v8 0.84 0.15 p1_n2 clock vdd vdd
why {standard threshold where a precharged node must hold through a hot, fast half period}
fet m1ne nfet_01v8 0.84 0.15 p1_n2 p1_n1 p1_s3 vss
fet m1nc nfet_01v8_lvt 0.84 0.15 p1_s3 clock vss vss
fet m1po pfet_01v8 1.68 0.15 a p1_n2 vdd vdd
fet m1no nfet_01v8_lvt 1.26 0.15 a clock p1_s4 vss
fet m1nd nfet_01v8_lvt 1.26 0.15 p1_s4 p1_n2 vss vss
why {holds a high while restarting, also with the clock stopped}
fet m1ph pfet_01v8 0.42 0.15 a release vdd vdd

# prescaler flip-flop two, b+ = not((q1 or restarting) and terminal and n0)
new_row
why {the cycle that starts as the counter leaves its last state takes three clocks when n0 is high. While restarting, b already holds that choice, so the first cycle after the restart is stretched as well}
fet m2pq pfet_01v8 1.26 0.15 p2_mid q1 vdd vdd
fet m2pr pfet_01v8 1.26 0.15 p2_top release_b p2_mid vdd
fet m2pt pfet_01v8 0.84 0.15 p2_top terminal vdd vdd
fet m2pn pfet_01v8 0.84 0.15 p2_top n0 vdd vdd
fet m2pc pfet_01v8 1.26 0.15 p2_n1 clock p2_top vdd
why {q1 at the top of the stack, where only it switches near the clock edge}
fet m2nq nfet_01v8_lvt 0.84 0.15 p2_n1 q1 p2_s1 vss
fet m2nr nfet_01v8 0.42 0.15 p2_n1 release_b p2_s1 vss
fet m2nt nfet_01v8 1.26 0.15 p2_s1 terminal p2_s2 vss
fet m2nn nfet_01v8 1.26 0.15 p2_s2 n0 vss vss
fet m2pp pfet_01v8 0.84 0.15 p2_n2 clock vdd vdd
fet m2ne nfet_01v8 0.84 0.15 p2_n2 p2_n1 p2_s3 vss
fet m2nc nfet_01v8_lvt 0.84 0.15 p2_s3 clock vss vss
fet m2po pfet_01v8 1.26 0.15 b p2_n2 vdd vdd
fet m2no nfet_01v8_lvt 0.84 0.15 b clock p2_s4 vss
fet m2nd nfet_01v8_lvt 0.84 0.15 p2_s4 p2_n2 vss vss

# prescaler output and counter clock, held low while restarting
new_row
fet mqn nfet_01v8_lvt 0.84 0.15 q1 a vss vss
fet mqp pfet_01v8 1.68 0.15 q1 a vdd vdd
why {the counter clock rises with release, which loads the counter from its last state}
fet mkna nfet_01v8 0.84 0.15 count_clock_b a mk_s vss
fet mknr nfet_01v8 0.84 0.15 mk_s release vss vss
fet mkpa pfet_01v8 0.84 0.15 count_clock_b a vdd vdd
fet mkpr pfet_01v8 0.84 0.15 count_clock_b release vdd vdd
why {drives sixteen clock gates of the counter and its wire}
fet mkn nfet_01v8 1.26 0.15 count_clock count_clock_b vss vss
fet mkp pfet_01v8 1.68 0.15 count_clock count_clock_b vdd vdd 1 2
wire_load cw2 count_clock 20f

# restart flip-flop, release rises on the first clock edge after reset_b rises and then stays high
new_row
fet mrin nfet_01v8 0.42 0.15 reset reset_b vss vss
fet mrip pfet_01v8 0.84 0.15 reset reset_b vdd vdd
why {long clock pfet, so that with the clock stopped high its leakage cannot raise r_n1 against the reset nfet}
fet mrpa pfet_01v8 0.84 0.5 r_top reset vdd vdd
fet mrpc pfet_01v8 0.84 0.5 r_n1 clock r_top vdd
fet mrna nfet_01v8 0.42 0.15 r_n1 reset vss vss
why {weak keeper holds r_n2 until the first clock edge after the restart, also with the clock stopped}
fet mrkp pfet_01v8 0.42 1.0 r_n2 release vdd vdd
fet mrne nfet_01v8 0.84 0.15 r_n2 r_n1 r_s3 vss
fet mrnc nfet_01v8 0.84 0.15 r_s3 clock vss vss
why {no precharge once released, so release is static and never glitches with the clock}
fet mrph pfet_01v8 0.42 0.15 r_n2 reset_b vdd vdd
fet mron nfet_01v8 0.84 0.15 release r_n2 vss vss
fet mrop pfet_01v8 1.68 0.15 release r_n2 vdd vdd
wire_load cw3 release 20f
fet mbn nfet_01v8 0.42 0.15 release_b release vss vss
fet mbp pfet_01v8 0.84 0.15 release_b release vdd vdd

# counter, a shift register c2 c1 c0 with feedback c0+ = c2 xor c1 through seven states
# a cycle of m = n[3:1] states starts from the state m - 1 steps before 001, loaded as the counter
# leaves 001, so m = 3 starts at 110, 4 at 111, 5 at 011, 6 at 101 and 7 at 010. state 000 lies
# outside the cycle and is left only through a restart, which every start-up gives.
new_row
why {c2+ = c1 or (terminal and nand(n3, n1)), as c1 is low in the last state}
fet mc2pc pfet_01v8 0.84 0.15 c2_top c1_b vdd vdd
fet mc2pt pfet_01v8 0.84 0.15 c2_mid terminal_b vdd vdd
fet mc2pa pfet_01v8 0.84 0.15 c2_top n3 c2_mid vdd
fet mc2pb pfet_01v8 0.84 0.15 c2_top n1 c2_mid vdd
fet mc2pk pfet_01v8 0.84 0.15 c2_n1 count_clock c2_top vdd
fet mc2nc nfet_01v8 0.84 0.15 c2_n1 c1_b c2_s1 vss
fet mc2nt nfet_01v8 0.84 0.15 c2_s1 terminal_b vss vss
fet mc2na nfet_01v8 0.84 0.15 c2_s1 n3 c2_s2 vss
fet mc2nb nfet_01v8 0.84 0.15 c2_s2 n1 vss vss
fet mc2pp pfet_01v8 0.42 0.15 c2_n2 count_clock vdd vdd
fet mc2ne nfet_01v8 0.42 0.15 c2_n2 c2_n1 c2_s3 vss
fet mc2nk nfet_01v8 0.42 0.15 c2_s3 count_clock vss vss
fet mc2po pfet_01v8 0.84 0.15 c2 c2_n2 vdd vdd
fet mc2no nfet_01v8 0.42 0.15 c2 count_clock c2_s4 vss
fet mc2nd nfet_01v8 0.42 0.15 c2_s4 c2_n2 vss vss
why {while restarting the counter clock is low, so one device holds the last state 001}
fet mc2h nfet_01v8 0.42 0.15 c2 release_b vss vss

new_row
why {c1_b+ = not(c1+), c1+ = c0 and (not terminal or n1 or not n2), as c0 is high in the last state}
fet mc1pc pfet_01v8 0.84 0.15 c1_top c0 vdd vdd
fet mc1pt pfet_01v8 1.26 0.15 c1_m1 terminal_b vdd vdd
fet mc1pa pfet_01v8 1.26 0.15 c1_m2 n2_b c1_m1 vdd
fet mc1pb pfet_01v8 1.26 0.15 c1_top n1 c1_m2 vdd
fet mc1pk pfet_01v8 0.84 0.15 c1_n1 count_clock c1_top vdd
fet mc1nc nfet_01v8 0.84 0.15 c1_n1 c0 c1_s1 vss
fet mc1nt nfet_01v8 0.42 0.15 c1_s1 terminal_b vss vss
fet mc1na nfet_01v8 0.42 0.15 c1_s1 n2_b vss vss
fet mc1nb nfet_01v8 0.42 0.15 c1_s1 n1 vss vss
fet mc1pp pfet_01v8 0.42 0.15 c1_n2 count_clock vdd vdd
fet mc1ne nfet_01v8 0.42 0.15 c1_n2 c1_n1 c1_s3 vss
fet mc1nk nfet_01v8 0.42 0.15 c1_s3 count_clock vss vss
fet mc1po pfet_01v8 0.84 0.15 c1_b c1_n2 vdd vdd
fet mc1no nfet_01v8 0.42 0.15 c1_b count_clock c1_s4 vss
fet mc1nd nfet_01v8 0.42 0.15 c1_s4 c1_n2 vss vss
fet mc1h pfet_01v8 0.42 0.15 c1_b release vdd vdd

new_row
why {c0+ = (c2 xor c1) or (terminal and n3 and nand(n2, n1)), as c2 xor c1 is low in the last state}
fet mc0p1 pfet_01v8 1.26 0.15 c0_x c2 vdd vdd
fet mc0p2 pfet_01v8 1.26 0.15 c0_x c1 vdd vdd
fet mc0p3 pfet_01v8 1.26 0.15 c0_top c2_b c0_x vdd
fet mc0p4 pfet_01v8 1.26 0.15 c0_top c1_b c0_x vdd
fet mc0pt pfet_01v8 1.26 0.15 c0_m1 terminal_b vdd vdd
fet mc0pn pfet_01v8 1.26 0.15 c0_m2 n3_b c0_m1 vdd
fet mc0pa pfet_01v8 1.26 0.15 c0_top n2 c0_m2 vdd
fet mc0pb pfet_01v8 1.26 0.15 c0_top n1 c0_m2 vdd
fet mc0pk pfet_01v8 1.26 0.15 c0_n1 count_clock c0_top vdd
fet mc0n1 nfet_01v8 0.84 0.15 c0_n1 c2 c0_s1 vss
fet mc0n2 nfet_01v8 0.84 0.15 c0_s1 c1 c0_s2 vss
fet mc0n3 nfet_01v8 0.84 0.15 c0_n1 c2_b c0_s5 vss
fet mc0n4 nfet_01v8 0.84 0.15 c0_s5 c1_b c0_s2 vss
fet mc0nt nfet_01v8 0.84 0.15 c0_s2 terminal_b vss vss
fet mc0nn nfet_01v8 0.84 0.15 c0_s2 n3_b vss vss
fet mc0na nfet_01v8 0.84 0.15 c0_s2 n2 c0_s6 vss
fet mc0nb nfet_01v8 0.84 0.15 c0_s6 n1 vss vss
fet mc0pp pfet_01v8 0.42 0.15 c0_n2 count_clock vdd vdd
fet mc0ne nfet_01v8 0.42 0.15 c0_n2 c0_n1 c0_s3 vss
fet mc0nk nfet_01v8 0.42 0.15 c0_s3 count_clock vss vss
fet mc0po pfet_01v8 0.84 0.15 c0 c0_n2 vdd vdd
fet mc0no nfet_01v8 0.42 0.15 c0 count_clock c0_s4 vss
fet mc0nd nfet_01v8 0.42 0.15 c0_s4 c0_n2 vss vss
fet mc0h pfet_01v8 0.42 0.15 c0 release vdd vdd

# counter inverters and inverted n bits
new_row
fet mv1n nfet_01v8 0.42 0.15 c1 c1_b vss vss
fet mv1p pfet_01v8 0.84 0.15 c1 c1_b vdd vdd
fet mv2n nfet_01v8 0.42 0.15 c2_b c2 vss vss
fet mv2p pfet_01v8 0.84 0.15 c2_b c2 vdd vdd
fet mvtn nfet_01v8 0.84 0.15 terminal_b terminal vss vss
fet mvtp pfet_01v8 1.26 0.15 terminal_b terminal vdd vdd
fet mv3n nfet_01v8 0.42 0.15 n3_b n3 vss vss
fet mv3p pfet_01v8 0.42 0.15 n3_b n3 vdd vdd
fet mv4n nfet_01v8 0.42 0.15 n2_b n2 vss vss
fet mv4p pfet_01v8 0.42 0.15 n2_b n2 vdd vdd

# terminal flag, high for the last state 001, registered from state 100 = nor(c1, c0)
new_row
fet mtp1 pfet_01v8 1.26 0.15 t_mid c1 vdd vdd
fet mtp0 pfet_01v8 1.26 0.15 t_top c0 t_mid vdd
fet mtpk pfet_01v8 1.26 0.15 t_n1 count_clock t_top vdd
fet mtn1 nfet_01v8 0.42 0.15 t_n1 c1 vss vss
fet mtn0 nfet_01v8 0.42 0.15 t_n1 c0 vss vss
fet mtpp pfet_01v8 0.42 0.15 t_n2 count_clock vdd vdd
fet mtne nfet_01v8 0.42 0.15 t_n2 t_n1 t_s3 vss
fet mtnk nfet_01v8 0.42 0.15 t_s3 count_clock vss vss
why {drives the prescaler, the output flip-flop and their wire}
fet mtpo pfet_01v8 1.68 0.15 terminal t_n2 vdd vdd
fet mtno nfet_01v8 0.84 0.15 terminal count_clock t_s4 vss
fet mtnd nfet_01v8 0.84 0.15 t_s4 t_n2 vss vss
fet mth pfet_01v8 0.42 0.15 terminal release vdd vdd
wire_load cw4 terminal 20f

# output flip-flop, fb+ = q1 and terminal, high for one clock as the counter leaves its last state
new_row
why {low between pulses, where the last stage of a TSPC flip-flop cannot glitch at a clock edge}
fet mfpt pfet_01v8 1.26 0.15 f_mid terminal_b vdd vdd
fet mfpa pfet_01v8 1.26 0.15 f_top a f_mid vdd
fet mfpk pfet_01v8 1.26 0.15 f_n1 clock f_top vdd
fet mfna nfet_01v8_lvt 0.42 0.15 f_n1 a vss vss
fet mfnt nfet_01v8 0.42 0.15 f_n1 terminal_b vss vss
fet mfpp pfet_01v8 0.84 0.15 f_n2 clock vdd vdd
fet mfne nfet_01v8 0.84 0.15 f_n2 f_n1 f_s3 vss
fet mfnc nfet_01v8_lvt 0.84 0.15 f_s3 clock vss vss
fet mfpo pfet_01v8 1.26 0.15 fb_early f_n2 vdd vdd
fet mfno nfet_01v8_lvt 0.84 0.15 fb_early clock f_s4 vss
fet mfnd nfet_01v8_lvt 0.84 0.15 f_s4 f_n2 vss vss
fet mfh nfet_01v8 0.42 0.15 fb_early release_b vss vss
why {drives the phase detector, the control logic and their wire}
fet mon1 nfet_01v8 1.68 0.15 fb_mid fb_early vss vss
fet mop1 pfet_01v8 1.26 0.15 fb_mid fb_early vdd vdd
fet mon2 nfet_01v8 1.68 0.15 fb fb_mid vss vss
fet mop2 pfet_01v8 1.68 0.15 fb fb_mid vdd vdd 1 2
