v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=out}
T {four inverters tapering by about three to the tile clock load} -60 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=m1p
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {smallest stage, as it
loads the ring's tap} -60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=m1n
L=0.15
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
C {devices/lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 320 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=m2p
L=0.15
W=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {two 2 um devices: one 4 um device
falls in a bin that is weak at ff} 380 -120 0 0 0.2 0.2 {}
T {each finger a device of its own,
so its width picks its own bin} 380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 320 0 0 {name=m2n
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 290 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 460 350 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 460 320 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=m3p
L=0.15
W=16
nf=2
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
C {devices/lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 320 0 0 {name=m3n
L=0.15
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 290 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 900 350 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 320 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 900 320 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 0 0 0 {name=m4p
L=0.15
W=45
nf=6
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
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l26 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {sized for 20-80% edges near 100 ps into 0.5 pF.
Fingers near 8 um: the stock library bins by total
width, and 2 um fingers of a 16 um nfet got negative u0} 1260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 320 0 0 {name=m4n
L=0.15
W=15.5
nf=2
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
C {devices/lab_pin.sym} 1340 290 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1340 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l31 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1340 320 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1760 320 0 0 {name=cw1
m=1
value=5f
footprint=1206
device="wire load estimate"}
C {devices/lab_pin.sym} 1760 290 0 1 {name=l33 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1760 350 0 1 {name=l34 sig_type=std_logic lab=vss}
T {gate line across
the output stage} 1850 280 0 0 0.2 0.2 {}
