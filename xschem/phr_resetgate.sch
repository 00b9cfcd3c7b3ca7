v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -220 -200 -220 {lab=VDD}
N -300 220 420 220 {lab=VSS}
N -300 -180 100 -180 {lab=VRST}
N 100 -180 100 0 {lab=VRST}
N 100 0 170 0 {lab=VRST}
N -140 -180 -140 -130 {lab=VRST}
N -180 -180 -180 -100 {lab=VRST}
N -140 -70 -140 10 {lab=RSTB}
N -140 70 -140 220 {lab=VSS}
N -140 40 -110 40 {lab=VSS}
N -110 40 -110 220 {lab=VSS}
N -300 -30 -180 -30 {lab=RST}
N -180 -30 -180 40 {lab=RST}
N -220 -30 -220 140 {lab=RST}
N -220 140 200 140 {lab=RST}
N 200 120 200 140 {lab=RST}
N -140 -30 -60 -30 {lab=RSTB}
N -60 -140 -60 -30 {lab=RSTB}
N -60 -140 200 -140 {lab=RSTB}
N 200 -140 200 -120 {lab=RSTB}
N 170 -80 170 80 {lab=VRST}
N 230 -80 230 80 {lab=FG}
N 230 0 420 0 {lab=FG}
C {iopin.sym} -300 -220 2 0 {name=p1 lab=VDD}
C {iopin.sym} -300 220 2 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -30 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=VRST}
C {iopin.sym} 420 0 0 0 {name=p5 lab=FG}
C {sky130_fd_pr/nfet_01v8.sym} -160 -100 0 0 {name=M3
W=0.42
L=4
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
C {lab_pin.sym} -140 -100 2 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 40 0 0 {name=M4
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
T {pull-up to vrst, not vdd, so the off pfet's
gate sits near its drain and shows no gidl;
long, it draws from vrst during reset; m4 longer
still, so in sleep rstb sits near vrst and the
pfet stays off with the gates above vrst} -100 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 3 1 {name=M2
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
C {lab_pin.sym} 200 -80 3 0 {name=l1 lab=VDD}
C {lab_wire.sym} -80 -30 0 0 {name=l3 lab=RSTB}
T {fg drain 5.8% larger, its leakage
cancels the nfet drain at ff, 70 C;
long, so its channel leaks little
with its gate near vrst} 250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 1 1 {name=M1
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
C {lab_pin.sym} 200 80 1 0 {name=l2 lab=VSS}
T {long channel, low off leakage} 250 150 0 0 0.2 0.2 {}
