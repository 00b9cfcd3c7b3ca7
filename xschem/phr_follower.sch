v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 -700 -880 -700 {lab=VDD}
N -880 -700 -560 -700 {lab=VDD}
N -560 -700 -360 -700 {lab=VDD}
N -360 -700 -200 -700 {lab=VDD}
N -200 -700 0 -700 {lab=VDD}
N 0 -700 360 -700 {lab=VDD}
N 360 -700 640 -700 {lab=VDD}
N -1000 340 -880 340 {lab=VSS}
N -880 340 -700 340 {lab=VSS}
N -700 340 -560 340 {lab=VSS}
N -560 340 -320 340 {lab=VSS}
N -320 340 -120 340 {lab=VSS}
N -120 340 0 340 {lab=VSS}
N 0 340 240 340 {lab=VSS}
N 240 340 480 340 {lab=VSS}
N 480 340 720 340 {lab=VSS}
N -880 -130 -880 -700 {lab=VDD}
N -560 -630 -560 -700 {lab=VDD}
N -360 -630 -360 -700 {lab=VDD}
N -200 -630 -200 -700 {lab=VDD}
N 0 -630 0 -700 {lab=VDD}
N 360 -630 360 -700 {lab=VDD}
N 640 -630 640 -700 {lab=VDD}
N -880 90 -880 340 {lab=VSS}
N -700 270 -700 340 {lab=VSS}
N -560 270 -560 340 {lab=VSS}
N -320 70 -320 340 {lab=VSS}
N 0 270 0 340 {lab=VSS}
N 240 270 240 340 {lab=VSS}
N 480 270 480 340 {lab=VSS}
N -120 70 -120 340 {lab=VSS}
N 720 -410 720 340 {lab=VSS}
N -1000 -20 -940 -20 {lab=EN}
N -920 -100 -940 -100 {lab=EN}
N -940 -100 -940 -20 {lab=EN}
N -940 -20 -940 60 {lab=EN}
N -940 60 -920 60 {lab=EN}
N -880 -70 -880 -20 {lab=ENB}
N -880 -20 -880 30 {lab=ENB}
N -880 -20 -800 -20 {lab=ENB}
N -800 -20 -800 40 {lab=ENB}
N -800 40 -800 240 {lab=ENB}
N -800 240 -740 240 {lab=ENB}
N -800 40 -360 40 {lab=ENB}
N -520 -600 -440 -600 {lab=IB}
N -440 -600 -400 -600 {lab=IB}
N -360 -570 -360 -540 {lab=IB}
N -360 -540 -440 -540 {lab=IB}
N -440 -540 -440 -600 {lab=IB}
N -360 -540 -300 -540 {lab=IB}
N -300 -540 -200 -540 {lab=IB}
N -200 -540 -60 -540 {lab=IB}
N -60 -540 -60 -600 {lab=IB}
N -60 -600 -40 -600 {lab=IB}
N -200 -570 -200 -540 {lab=IB}
N -300 -540 -300 -480 {lab=IB}
N -560 -570 -560 -200 {lab=NB}
N -560 -200 -560 100 {lab=NB}
N -560 100 -560 180 {lab=NB}
N -560 180 -560 210 {lab=NB}
N -700 210 -700 100 {lab=NB}
N -700 100 -560 100 {lab=NB}
N -560 180 -500 180 {lab=NB}
N -500 180 -60 180 {lab=NB}
N -60 180 180 180 {lab=NB}
N 180 180 420 180 {lab=NB}
N -520 240 -500 240 {lab=NB}
N -500 240 -500 180 {lab=NB}
N -40 240 -60 240 {lab=NB}
N -60 240 -60 180 {lab=NB}
N 200 240 180 240 {lab=NB}
N 180 240 180 180 {lab=NB}
N 440 240 420 240 {lab=NB}
N 420 240 420 180 {lab=NB}
N 0 -570 0 -500 {lab=OUT}
N 0 -500 0 -480 {lab=OUT}
N 0 -480 0 -430 {lab=OUT}
N 0 -500 240 -500 {lab=OUT}
N 240 -500 480 -500 {lab=OUT}
N 480 -500 640 -500 {lab=OUT}
N 640 -500 720 -500 {lab=OUT}
N 720 -500 820 -500 {lab=OUT}
N 0 -480 -120 -480 {lab=OUT}
N -300 -400 -220 -400 {lab=G}
N -220 -400 -120 -400 {lab=G}
N -120 -400 -40 -400 {lab=G}
N -120 -420 -120 -400 {lab=G}
N -220 -370 -220 -400 {lab=G}
N 0 -370 0 -340 {lab=D1}
N 0 -340 0 -310 {lab=D1}
N 0 -250 0 -190 {lab=Y}
N 0 -130 0 -80 {lab=X}
N 0 -80 0 -40 {lab=X}
N 0 -40 0 60 {lab=X}
N 0 60 0 210 {lab=X}
N 0 -80 -120 -80 {lab=X}
N -120 -80 -320 -80 {lab=X}
N -320 -80 -320 10 {lab=X}
N -120 10 -120 -80 {lab=X}
N 0 -40 440 -40 {lab=X}
N 240 -450 240 -500 {lab=OUT}
N 240 -390 240 -360 {lab=LS}
N 240 -360 240 -320 {lab=LS}
N 240 -320 240 -280 {lab=LS}
N 240 -280 240 210 {lab=LS}
N 200 -420 180 -420 {lab=LS}
N 180 -420 180 -360 {lab=LS}
N 180 -360 240 -360 {lab=LS}
N 240 -280 40 -280 {lab=LS}
N 360 -570 360 -320 {lab=LS}
N 360 -320 240 -320 {lab=LS}
N 480 -70 480 -500 {lab=OUT}
N 480 -10 480 210 {lab=SH}
N 640 -570 640 -500 {lab=OUT}
N 720 -470 720 -500 {lab=OUT}
N 820 -500 990 -500 {lab=OUT}
N 960 -500 960 -450 {lab=OUT}
N 960 -420 990 -420 {lab=OUT}
N 990 -500 990 -420 {lab=OUT}
N 920 -420 900 -420 {lab=SHD}
N 900 -420 900 -360 {lab=SHD}
N 900 -360 960 -360 {lab=SHD}
N 960 -390 960 -360 {lab=SHD}
N 960 -360 960 -300 {lab=SHD}
N 960 -300 960 210 {lab=SHD}
N 960 -300 1060 -300 {lab=SHD}
N 1060 -300 1150 -300 {lab=SHD}
N 1060 -570 1060 -300 {lab=SHD}
N 640 -700 1090 -700 {lab=VDD}
N 1060 -630 1060 -700 {lab=VDD}
N 1060 -600 1090 -600 {lab=VDD}
N 1090 -600 1090 -700 {lab=VDD}
N 720 340 990 340 {lab=VSS}
N 960 270 960 340 {lab=VSS}
N 960 240 990 240 {lab=VSS}
N 990 240 990 340 {lab=VSS}
N 420 180 900 180 {lab=NB}
N 900 180 900 240 {lab=NB}
N 900 240 920 240 {lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} -900 -100 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -900 60 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -540 -600 0 1 {name=M7
W=8
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} -380 -600 0 0 {name=M5
W=16
L=16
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
C {sky130_fd_pr/pfet_01v8.sym} -180 -600 0 1 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -720 240 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -540 240 0 1 {name=M8
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} -20 -600 0 0 {name=M6
W=24
L=4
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
C {sky130_fd_pr/pfet_01v8.sym} -20 -400 0 0 {name=M1
W=29
L=0.18
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -280 0 1 {name=M2
W=20
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 -160 0 0 {name=M19
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=M9
W=32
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
C {sky130_fd_pr/nfet_01v8.sym} -340 40 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 40 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {capa.sym} -120 -450 2 0 {name=C1
m=1
value=10f}
C {capa.sym} -220 -340 0 0 {name=C2
m=1
value=0.5f}
C {sky130_fd_pr/pfet_01v8.sym} 220 -420 0 0 {name=M4
W=24
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -600 0 0 {name=M13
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 220 240 0 0 {name=M10
W=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -40 0 0 {name=M3
W=32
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
C {sky130_fd_pr/nfet_01v8.sym} 460 240 0 0 {name=M18
W=12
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
C {sky130_fd_pr/pfet_01v8.sym} 620 -600 0 0 {name=M11
W=2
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
C {capa.sym} 720 -440 0 0 {name=C4
m=1
value=20f}
C {iopin.sym} -1000 -700 2 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 340 2 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -20 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=G}
C {opin.sym} 820 -500 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -480 0 0 {name=p6 lab=IB}
C {lab_pin.sym} -220 -310 3 0 {name=l1 lab=VSS}
C {lab_wire.sym} 0 60 0 1 {name=l2 lab=X}
C {lab_wire.sym} 0 -340 0 0 {name=l3 lab=D1}
C {lab_wire.sym} -560 -200 0 0 {name=l4 lab=NB}
C {lab_pin.sym} -880 60 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} -700 240 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} -320 40 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 0 240 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 240 240 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 480 240 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 480 -40 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 0 -160 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} -560 240 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} -880 -100 2 0 {name=l14 lab=VDD}
C {lab_pin.sym} -360 -600 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 0 -600 2 0 {name=l16 lab=VDD}
C {lab_pin.sym} 640 -600 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 360 -600 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} -560 -600 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -200 -600 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 0 -400 2 0 {name=l21 lab=OUT}
C {lab_pin.sym} 240 -420 2 0 {name=l22 lab=OUT}
C {lab_pin.sym} 0 -280 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} -160 -600 2 0 {name=l24 lab=EN}
C {lab_pin.sym} 320 -600 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 600 -600 0 0 {name=l26 lab=EN}
C {lab_pin.sym} -40 -160 0 0 {name=l27 lab=EN}
T {enable inverter} -860 110 0 0 0.2 0.2 {}
T {feeds nfet
mirror} -660 -560 0 0 0.2 0.2 {}
T {diode for
1 ua input} -340 -680 0 0 0.2 0.2 {}
T {pfet mirror off} -190 -680 0 0 0.2 0.2 {}
T {nfet mirror off} -760 290 0 0 0.2 0.2 {}
T {nfet mirror diode} -640 300 0 0 0.2 0.2 {}
T {top source 6 ua, so the shunt keeps current at the
window top; short: its noise goes to the shunt,
and a small gate lets ib settle fast} 30 -690 0 0 0.2 0.2 {}
T {44 ff gate, short for
low vsg at the gate floor} 30 -360 0 0 0.2 0.2 {}
T {cascode holds m1 vsd} 50 -260 0 0 0.2 0.2 {}
T {opens cascode path
in sleep} 30 -130 0 0 0.2 0.2 {}
T {m1 drain current} 20 300 0 0 0.2 0.2 {}
T {shunt off} -380 90 0 0 0.2 0.2 {}
T {loop phase
margin 60 deg} -100 80 0 0 0.2 0.2 {}
T {estimated wire load,
shielded gate route} -290 -455 0 0 0.2 0.2 {}
T {estimated wire load,
gate route} -360 -320 0 0 0.2 0.2 {}
T {level shift for cascode, wide for
a small m1 vsd at the window bottom} 260 -380 0 0 0.2 0.2 {}
T {cascode off} 380 -560 0 0 0.2 0.2 {}
T {level shift current} 260 300 0 0 0.2 0.2 {}
T {shunt, wide for low gate drive
at the window bottom} 500 -10 0 0 0.2 0.2 {}
T {shunt foot, off until
bias is up; narrow so
the wake slews without
undershoot, sinks 2.8 ua
extra at ss} 500 115 0 0 0.2 0.2 {}
T {parks output
at vdd} 660 -560 0 0 0.2 0.2 {}
T {estimated wire load,
output route to array
and shield feed} 740 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -420 0 0 {name=M20
W=7.25
L=0.18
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
C {sky130_fd_pr/nfet_01v8.sym} 940 240 0 0 {name=M21
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 -600 0 0 {name=M22
W=2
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
C {lab_pin.sym} 1020 -600 0 0 {name=l20 lab=EN}
C {opin.sym} 1150 -300 0 0 {name=p7 lab=SHD}
T {replica of m1 at its density,
0.5 ua in 7.25 um: shd sits
one vsg below out} 1075 -480 0 0 0.2 0.2 {}
T {shield drive sink
0.5 ua, as m10} 1010 230 0 0 0.2 0.2 {}
T {parks shield
drive at vdd} 1110 -640 0 0 0.2 0.2 {}
