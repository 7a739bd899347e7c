foreach {direction net} {inout vdd inout vss in clk in n3 in n2 in n1 in n0 in reset_b out fb} {
    port $direction $net
}

# clock input buffer
why {small input stage keeps the load on the ring's tap low}
fet mi1n nfet_01v8_lvt 0.42 0.15 clk_b clk vss vss
fet mi1p pfet_01v8 0.84 0.15 clk_b clk vdd vdd
why {drives both prescaler flip-flops, the restart flip-flop and the clock wire}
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

# prescaler flip-flop two, b+ = nand(q1, mc)
new_row
fet m2pa pfet_01v8 1.26 0.15 p2_top q1 vdd vdd
fet m2pm pfet_01v8 1.26 0.15 p2_top mc vdd vdd
fet m2pc pfet_01v8 1.26 0.15 p2_n1 clock p2_top vdd
fet m2na nfet_01v8_lvt 0.84 0.15 p2_n1 q1 p2_s1 vss
fet m2nm nfet_01v8_lvt 0.84 0.15 p2_s1 mc vss vss
fet m2pp pfet_01v8 0.84 0.15 p2_n2 clock vdd vdd
fet m2ne nfet_01v8 0.84 0.15 p2_n2 p2_n1 p2_s3 vss
fet m2nc nfet_01v8_lvt 0.84 0.15 p2_s3 clock vss vss
fet m2po pfet_01v8 1.26 0.15 b p2_n2 vdd vdd
fet m2no nfet_01v8_lvt 0.84 0.15 b clock p2_s4 vss
fet m2nd nfet_01v8_lvt 0.84 0.15 p2_s4 p2_n2 vss vss

# prescaler output
new_row
fet mqn nfet_01v8_lvt 0.84 0.15 q1 a vss vss
fet mqp pfet_01v8 1.68 0.15 q1 a vdd vdd
why {counter clock, rises as q1 falls}
cell xpc clkinv_2 {A q1 Y count_clock}
wire_load cw2 count_clock 20f

# restart flip-flop, released on the first clock edge after reset_b rises
cell xrs dfrtp_1 {CLK clock D vdd RESET_B reset_b Q release}
wire_load cw3 release 20f

# counter, a three-bit shift register with feedback that steps through seven states; a cycle of m
# states starts from the state that lies m - 1 steps before 001
new_row
why {set and reset pins hold the start state while restarting}
cell xc2 dfbbp_1 {CLK count_clock D next2 RESET_B clear2 SET_B set2 Q count2 Q_N count2_b}
cell xc1 dfbbp_1 {CLK count_clock D next1 RESET_B clear1 SET_B set1 Q count1 Q_N count1_b}
cell xc0 dfbbp_1 {CLK count_clock D next0 RESET_B clear0 SET_B set0 Q count0 Q_N count0_b}
cell xco dfbbp_1 {CLK count_clock D next_odd RESET_B clear_odd SET_B set_odd Q odd Q_N odd_b}
cell xfeedback xor2_1 {A count2 B count1 X shifted}
why {leaves 000, where a feedback shift register would stay, after a start without reset}
cell xzero nor3_1 {A count2 B count1 C count0 Y zero}
cell xescape or2_1 {A shifted B zero X feedback}

# start state for m = n[3:1]: 3 gives 110, 4 gives 111, 5 gives 011, 6 gives 101, 7 gives 010
new_row
cell xl2 nand2_1 {A n3 B n1 Y start2}
cell xl1 nand3b_1 {A_N n1 B n3 C n2 Y start1}
cell xl0a nand2_1 {A n2 B n1 Y start0_b}
cell xl0 and2_1 {A n3 B start0_b X start0}

# state 100 comes just before the last state 001
why {decoded a state early and registered, so the load select is ready early in the last state}
cell xs nor3b_1 {A count1 B count0 C_N count2 Y second}
cell xt dfrtp_4 {CLK count_clock D second RESET_B release Q terminal}
wire_load cw4 terminal 20f
why {the swallow must reach the prescaler within two clock periods}
cell xm and2_2 {A second B odd X mc}
wire_load cw5 mc 20f

# load of the new n at the end of a cycle
new_row
cell xn2 mux2_1 {A0 count1 A1 start2 S terminal X next2}
cell xn1 mux2_1 {A0 count0 A1 start1 S terminal X next1}
cell xn0 mux2_1 {A0 feedback A1 start0 S terminal X next0}
cell xno mux2_1 {A0 odd A1 n0 S terminal X next_odd}

# while restarting, the counter holds the start state
new_row
cell xs2 or2b_1 {A release B_N start2 X set2}
cell xr2 or2_1 {A release B start2 X clear2}
cell xs1 or2b_1 {A release B_N start1 X set1}
cell xr1 or2_1 {A release B start1 X clear1}
cell xs0 or2b_1 {A release B_N start0 X set0}
cell xr0 or2_1 {A release B start0 X clear0}
new_row
cell xso or2b_1 {A release B_N n0 X set_odd}
cell xro or2_1 {A release B n0 X clear_odd}

# output, high for the first count of each cycle
cell xf dfrtp_1 {CLK count_clock D terminal RESET_B release Q fb_early}
why {drives the phase detector, the control logic and their wire}
cell xb buf_4 {A fb_early X fb}
