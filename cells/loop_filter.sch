v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p23 lab=vctrl}
C {devices/iopin.sym} -200 40 0 0 {name=p24 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p25 lab=c1top}
T {loop filter} 120 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R
W=1
L=63.0
model=res_high_po
spiceprefix=X
mult=1}
N 200 170 200 140 {lab=vctrl}
C {devices/lab_pin.sym} 200 140 0 1 {name=l739 sig_type=std_logic lab=vctrl}
N 200 230 200 260 {lab=c1top}
C {devices/lab_pin.sym} 200 260 0 1 {name=l740 sig_type=std_logic lab=c1top}
N 180 200 140 200 {lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l741 sig_type=std_logic lab=vss}
T {20.9 kOhm at 325 Ohm per um at W = 1, sized on the pump's gain at lock so that fref/BW at N = 7 stays above 12 at fast} 260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 380 0 0 {name=C1 model=cap_mim_m3_1 W=29.85 L=29.85 MF=25 spiceprefix=X}
N 200 350 200 320 {lab=c1top}
C {devices/lab_pin.sym} 200 320 0 1 {name=l742 sig_type=std_logic lab=c1top}
N 200 410 200 440 {lab=vss}
C {devices/lab_pin.sym} 200 440 0 1 {name=l743 sig_type=std_logic lab=vss}
T {44.5 pF at 2 fF/um2, R * C1 = 0.98 us keeps peaking near 1 dB with the N step under 7 us} 260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 560 0 0 {name=C2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
N 200 530 200 500 {lab=vctrl}
C {devices/lab_pin.sym} 200 500 0 1 {name=l744 sig_type=std_logic lab=vctrl}
N 200 590 200 620 {lab=vss}
C {devices/lab_pin.sym} 200 620 0 1 {name=l745 sig_type=std_logic lab=vss}
T {1.7 pF ripple capacitor, C1/26, so the pump kick charge makes little ripple at the lower pump current} 260 610 0 0 0.2 0.2 {}
