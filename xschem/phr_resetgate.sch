v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=RST}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VRST}
C {iopin.sym} -400 160 0 0 {name=p5 lab=FG}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.42
L=2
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=RST}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=FG}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=VRST}
T {long channel, low off leakage} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M2
W=0.42
L=8
nf=1
mult=1
ad="'1.058 * W * 0.29'"
pd="'1.058 * 2 * (W + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=RSTB}
C {lab_pin.sym} 340 0 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 340 -30 2 0 {name=l7 lab=VRST}
C {lab_pin.sym} 340 30 2 0 {name=l8 lab=FG}
T {fg drain 5.8% larger, its leakage cancels the nfet drain at ff, 70 C; long, so its channel leaks little with its gate at vrst} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M3
W=0.42
L=8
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
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=VRST}
C {lab_pin.sym} 660 0 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 660 -30 2 0 {name=l11 lab=VRST}
C {lab_pin.sym} 660 30 2 0 {name=l12 lab=RSTB}
T {pull-up to vrst, not vdd: the off pfet's gate then sits near its drain and its gidl vanishes; long, since it draws from vrst during reset} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4
W=0.42
L=0.5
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
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=RST}
C {lab_pin.sym} 980 0 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 980 -30 2 0 {name=l15 lab=RSTB}
C {lab_pin.sym} 980 30 2 0 {name=l16 lab=VSS}
T {own inverter} 900 45 0 0 0.2 0.2 {}
