v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 -320 -480 -320 {lab=VDD}
N -480 -320 -480 -250 {lab=VDD}
N -600 260 -200 260 {lab=VSS}
N -480 190 -480 260 {lab=VSS}
N -200 70 -200 260 {lab=VSS}
N -480 -190 -480 -170 {lab=VHOLD}
N -480 -170 -480 -150 {lab=VHOLD}
N -480 -150 -480 -130 {lab=VHOLD}
N -520 -220 -520 -170 {lab=VHOLD}
N -520 -170 -480 -170 {lab=VHOLD}
N -480 -100 -450 -100 {lab=VHOLD}
N -450 -100 -450 -130 {lab=VHOLD}
N -450 -130 -480 -130 {lab=VHOLD}
N -480 -70 -480 -50 {lab=KN}
N -480 -50 -480 -10 {lab=KN}
N -480 -10 -480 10 {lab=KN}
N -520 -100 -520 -50 {lab=KN}
N -520 -50 -480 -50 {lab=KN}
N -520 40 -520 -10 {lab=KN}
N -520 -10 -480 -10 {lab=KN}
N -480 70 -480 110 {lab=KS}
N -480 110 -480 130 {lab=KS}
N -520 160 -520 110 {lab=KS}
N -520 110 -480 110 {lab=KS}
N -480 -150 -240 -150 {lab=VHOLD}
N -240 -150 -200 -150 {lab=VHOLD}
N -200 -150 -200 -130 {lab=VHOLD}
N -200 -70 -200 -30 {lab=RSTB}
N -200 -30 -200 10 {lab=RSTB}
N -340 -30 -240 -30 {lab=RST}
N -240 -30 -240 40 {lab=RST}
N -240 -100 -240 -150 {lab=VHOLD}
N -280 -30 -280 200 {lab=RST}
N -280 200 200 200 {lab=RST}
N 200 120 200 200 {lab=RST}
N -200 -30 -60 -30 {lab=RSTB}
N -60 -30 -60 -200 {lab=RSTB}
N -60 -200 200 -200 {lab=RSTB}
N 200 -200 200 -120 {lab=RSTB}
N -340 -260 100 -260 {lab=VRST}
N 100 -260 100 0 {lab=VRST}
N 100 0 170 0 {lab=VRST}
N 170 -80 170 80 {lab=VRST}
N 230 -80 230 80 {lab=FG}
N 230 0 420 0 {lab=FG}
C {iopin.sym} -600 -320 2 0 {name=p1 lab=VDD}
C {iopin.sym} -600 260 2 0 {name=p2 lab=VSS}
C {ipin.sym} -340 -30 0 0 {name=p3 lab=RST}
C {ipin.sym} -340 -260 0 0 {name=p4 lab=VRST}
C {iopin.sym} 420 0 0 0 {name=p5 lab=FG}
C {sky130_fd_pr/pfet_01v8.sym} -500 -220 0 0 {name=MH1
W=16
L=0.5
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
C {lab_pin.sym} -480 -220 2 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MH2
W=16
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} -500 40 0 0 {name=MH3
W=0.42
L=16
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
C {lab_pin.sym} -480 40 2 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=MH4
W=0.42
L=16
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
C {lab_pin.sym} -480 160 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -100 0 0 {name=M3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -200 -100 2 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -220 40 0 0 {name=M4
W=0.42
L=1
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
C {lab_pin.sym} -200 40 2 0 {name=l4 lab=VSS}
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
C {lab_pin.sym} 200 -80 3 0 {name=l5 lab=VDD}
C {lab_wire.sym} -100 -30 0 0 {name=l6 lab=RSTB}
C {lab_wire.sym} -380 -150 0 0 {name=l7 lab=VHOLD}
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
C {lab_pin.sym} 200 80 1 0 {name=l8 lab=VSS}
T {hold level: a replica of the bias
keeper at half its current, one pfet
diode above the keeper's vrst, so the
off pfet's gate sits above its drain
and source and below its gidl bound} -760 -420 0 0 0.2 0.2 {}
T {fg drain 5.8% larger, its leakage
cancels the nfet drain at ff, 70 C;
long, so its channel leaks little} 250 -170 0 0 0.2 0.2 {}
T {long channel, low off leakage} 250 150 0 0 0.2 0.2 {}
T {lvt diode from the hold level; rstb
sits where it passes the pull-down's
leakage, 0.26 to 0.42 V over vrst} -330 -400 0 0 0.2 0.2 {}
