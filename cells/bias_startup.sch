v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=enable}
C {devices/opin.sym} 0 -110 0 0 {name=p4 lab=floor_bias}
C {devices/opin.sym} 0 -80 0 0 {name=p5 lab=bias_ok}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 230 0 1 {name=l2 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {core_bias is this gate, referred to vdd; floor_bias is it filtered, and the vco mirrors it with the same W=2 L=1 unit, 32 units for each unit current into the unit diode and 14 for each unit current of the converter tail} 310 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPR
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 230 0 1 {name=l6 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 600 200 0 0 {name=l7 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 640 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MP2
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l11 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1460 200 0 0 {name=R1
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l14 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {I = (Vgs(M1) - Vgs(MB)) / R1, about 6 uA in each core branch at 27 C, rising by 37% from -40 to 125 C} 1550 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=M1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l16 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l18 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1900 200 0 1 {name=l19 sig_type=std_logic lab=vss}
T {M1 near its zero temperature coefficient point, about 0.79 V of Vgs} 1990 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MB
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 470 0 1 {name=l80 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 2320 530 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l82 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 2320 500 0 1 {name=l83 sig_type=std_logic lab=vss}
T {wide diode in weak inversion: its Vgs falls with temperature faster than that of M1, so the core current is near PTAT} 2410 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M3
L=4
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l20 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {error amplifier closes the loop with no device stacked on the 1 V pmos threshold; narrow and long, so it cannot pull the core into a second, high-current state} 2410 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l24 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 200 530 0 1 {name=l25 sig_type=std_logic lab=vss}
T {4 pF dominant pole: with 0.2 pF the two-stage core loop rings near 20 MHz} 290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MPEN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 830 0 1 {name=l27 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 180 800 0 0 {name=l28 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 220 800 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {minimum logic} 310 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=MNEN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 770 0 1 {name=l30 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 640 830 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 800 0 0 {name=l32 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 640 800 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 800 0 0 {name=MPD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l35 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l36 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {enable low parks the core at zero current} 1150 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MND
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 770 0 1 {name=l38 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l40 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1480 800 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MP3
L=1
W=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l43 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l44 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {copy of about 6 uA against the weak sink, 4 units so it still trips at ss, -40 C} 310 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 620 1100 0 0 {name=RW
W=0.35
L=60
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l46 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1100 0 0 {name=l48 sig_type=std_logic lab=vss}
T {about 350 kOhm, so det passes the inverter threshold only once about half the copy flows} 710 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MPDI
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l50 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l51 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1060 1100 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1100 0 0 {name=MNDI
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 1070 0 1 {name=l53 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 1480 1130 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1100 0 0 {name=l55 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1480 1100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1100 0 0 {name=MPOK
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 1070 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 1130 0 1 {name=l58 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 1860 1100 0 0 {name=l59 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 1900 1100 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MNOK
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1070 0 1 {name=l61 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 2320 1130 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l63 sig_type=std_logic lab=det_b}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1700 0 0 {name=RF
W=0.35
L=350
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l84 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l85 sig_type=std_logic lab=floor_bias}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l86 sig_type=std_logic lab=vss}
T {floor filter outside the loop, about 1.8 MOhm; no dc current flows, so the temperature coefficient that res_xhigh_po lacks in simulation does not matter. Its 1.8 pF (CF) sits in the vco on floor_g, beside the mirror gates, behind the standby switch, so the switch's thermal noise does not reach the gates} 290 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1700 0 0 {name=MFB
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l89 sig_type=std_logic lab=floor_bias}
C {devices/lab_pin.sym} 1060 1730 0 1 {name=l90 sig_type=std_logic lab=core_bias}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=l91 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1060 1700 0 1 {name=l92 sig_type=std_logic lab=vss}
T {shorts the filter while the core starts, which rings for about 1.5 us after enable; the filter would hold that error for tens of us} 1130 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1460 1700 0 0 {name=RD
W=0.35
L=350
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l93 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l94 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 1440 1700 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 1700 0 0 {name=CD model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1670 0 1 {name=l96 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 1880 1730 0 1 {name=l97 sig_type=std_logic lab=vss}
T {about 6 us with RD: the bypass opens about 4 us after enable rises (typical)} 1970 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1700 0 0 {name=MNRD
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1670 0 1 {name=l98 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 2320 1730 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l100 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 2320 1700 0 1 {name=l101 sig_type=std_logic lab=vss}
T {clears the delay at once when enable falls} 2390 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MPTK
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l103 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l104 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {long and narrow, so the slow input draws little current through the pair} 290 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2000 0 0 {name=MNTK
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1970 0 1 {name=l106 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 640 2030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 2000 0 0 {name=l108 sig_type=std_logic lab=settle}
C {devices/lab_pin.sym} 640 2000 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MS1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l66 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l67 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {start-up charges the compensation node until det rises} 310 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1400 0 0 {name=MS2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 1370 0 1 {name=l69 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 640 1430 0 1 {name=l70 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 600 1400 0 0 {name=l71 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 640 1400 0 1 {name=l72 sig_type=std_logic lab=vdd}
