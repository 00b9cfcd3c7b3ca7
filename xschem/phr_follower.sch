v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=G}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {opin.sym} -400 240 0 0 {name=p7 lab=SHD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 30 2 0 {name=l4 lab=D1}
T {44 ff gate, short for low vsg at the gate floor} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=M2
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
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=LS}
C {lab_pin.sym} 340 0 2 0 {name=l6 lab=OUT}
C {lab_pin.sym} 340 -30 2 0 {name=l7 lab=D1}
C {lab_pin.sym} 340 30 2 0 {name=l8 lab=Y}
T {cascode holds m1 vsd} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M3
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
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=X}
C {lab_pin.sym} 660 0 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 660 -30 2 0 {name=l11 lab=OUT}
C {lab_pin.sym} 660 30 2 0 {name=l12 lab=SH}
T {shunt, wide for low gate drive at the window bottom} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4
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
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=LS}
C {lab_pin.sym} 980 0 2 0 {name=l14 lab=OUT}
C {lab_pin.sym} 980 -30 2 0 {name=l15 lab=OUT}
C {lab_pin.sym} 980 30 2 0 {name=l16 lab=LS}
T {level shift for cascode, wide for a small m1 vsd at the window bottom} 900 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5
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
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1300 0 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 -30 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1300 30 2 0 {name=l20 lab=IB}
T {diode for 1 ua input} 1220 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6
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
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 20 200 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 230 2 0 {name=l24 lab=OUT}
T {top source 6 ua, so the shunt keeps current at the window top; short: its noise goes to the shunt, and a small gate lets ib settle fast} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=M7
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
C {lab_pin.sym} 300 200 0 0 {name=l25 lab=IB}
C {lab_pin.sym} 340 200 2 0 {name=l26 lab=VDD}
C {lab_pin.sym} 340 170 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 340 230 2 0 {name=l28 lab=NB}
T {feeds nfet mirror} 260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M8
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
C {lab_pin.sym} 620 200 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 660 200 2 0 {name=l30 lab=VSS}
C {lab_pin.sym} 660 170 2 0 {name=l31 lab=NB}
C {lab_pin.sym} 660 230 2 0 {name=l32 lab=VSS}
T {nfet mirror diode} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M9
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
C {lab_pin.sym} 940 200 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 980 200 2 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 170 2 0 {name=l35 lab=X}
C {lab_pin.sym} 980 230 2 0 {name=l36 lab=VSS}
T {m1 drain current} 900 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M10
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
C {lab_pin.sym} 1260 200 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 1300 200 2 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1300 170 2 0 {name=l39 lab=LS}
C {lab_pin.sym} 1300 230 2 0 {name=l40 lab=VSS}
T {level shift current} 1220 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M11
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
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=EN}
C {lab_pin.sym} 20 400 2 0 {name=l42 lab=VDD}
C {lab_pin.sym} 20 370 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 430 2 0 {name=l44 lab=OUT}
T {parks output at vdd} -60 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=M12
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
C {lab_pin.sym} 300 400 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 340 400 2 0 {name=l46 lab=VDD}
C {lab_pin.sym} 340 370 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 340 430 2 0 {name=l48 lab=IB}
T {pfet mirror off} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 400 0 0 {name=M13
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
C {lab_pin.sym} 620 400 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 660 400 2 0 {name=l50 lab=VDD}
C {lab_pin.sym} 660 370 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 660 430 2 0 {name=l52 lab=LS}
T {cascode off} 580 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M14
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
C {lab_pin.sym} 940 400 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 980 400 2 0 {name=l54 lab=VSS}
C {lab_pin.sym} 980 370 2 0 {name=l55 lab=NB}
C {lab_pin.sym} 980 430 2 0 {name=l56 lab=VSS}
T {nfet mirror off} 900 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 400 0 0 {name=M15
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
C {lab_pin.sym} 1260 400 0 0 {name=l161 lab=ENB}
C {lab_pin.sym} 1300 400 2 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1300 370 2 0 {name=l163 lab=X}
C {lab_pin.sym} 1300 430 2 0 {name=l164 lab=VSS}
T {shunt off} 1220 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1000 0 0 {name=M19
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
C {lab_pin.sym} 1260 1000 0 0 {name=l165 lab=EN}
C {lab_pin.sym} 1300 1000 2 0 {name=l166 lab=VSS}
C {lab_pin.sym} 1300 970 2 0 {name=l167 lab=Y}
C {lab_pin.sym} 1300 1030 2 0 {name=l168 lab=X}
T {opens cascode path in sleep} 1220 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=M18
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
C {lab_pin.sym} 1260 800 0 0 {name=l145 lab=NB}
C {lab_pin.sym} 1300 800 2 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1300 770 2 0 {name=l147 lab=SH}
C {lab_pin.sym} 1300 830 2 0 {name=l148 lab=VSS}
T {shunt foot, off until bias is up; narrow so the wake slews without undershoot, sinks 2.8 ua extra at ss} 1220 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16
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
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=EN}
C {lab_pin.sym} 20 600 2 0 {name=l62 lab=VDD}
C {lab_pin.sym} 20 570 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 630 2 0 {name=l64 lab=ENB}
T {enable inverter} -60 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M17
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
C {lab_pin.sym} 300 600 0 0 {name=l65 lab=EN}
C {lab_pin.sym} 340 600 2 0 {name=l66 lab=VSS}
C {lab_pin.sym} 340 570 2 0 {name=l67 lab=ENB}
C {lab_pin.sym} 340 630 2 0 {name=l68 lab=VSS}
T {enable inverter} 260 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l69 lab=X}
C {lab_pin.sym} 640 630 0 0 {name=l70 lab=VSS}
T {loop phase margin 60 deg} 580 645 0 0 0.2 0.2 {}
C {capa.sym} 960 600 0 0 {name=C1
m=1
value=10f}
C {lab_pin.sym} 960 570 0 0 {name=l71 lab=G}
C {lab_pin.sym} 960 630 0 0 {name=l72 lab=OUT}
T {estimated wire load, shielded gate route} 900 645 0 0 0.2 0.2 {}
C {capa.sym} 1280 600 0 0 {name=C2
m=1
value=0.5f}
C {lab_pin.sym} 1280 570 0 0 {name=l73 lab=G}
C {lab_pin.sym} 1280 630 0 0 {name=l74 lab=VSS}
T {estimated wire load, gate route} 1220 645 0 0 0.2 0.2 {}
C {capa.sym} 1600 600 0 0 {name=C4
m=1
value=20f}
C {lab_pin.sym} 1600 570 0 0 {name=l200 lab=OUT}
C {lab_pin.sym} 1600 630 0 0 {name=l201 lab=VSS}
T {estimated wire load, output route to array and shield feed} 1540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M20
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
C {lab_pin.sym} -20 1200 0 0 {name=l300 lab=SHD}
C {lab_pin.sym} 20 1200 2 0 {name=l301 lab=OUT}
C {lab_pin.sym} 20 1170 2 0 {name=l302 lab=OUT}
C {lab_pin.sym} 20 1230 2 0 {name=l303 lab=SHD}
T {replica of m1 at its density,
0.5 ua in 7.25 um: shd sits
one vsg below out} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1200 0 0 {name=M21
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
C {lab_pin.sym} 300 1200 0 0 {name=l304 lab=NB}
C {lab_pin.sym} 340 1200 2 0 {name=l305 lab=VSS}
C {lab_pin.sym} 340 1170 2 0 {name=l306 lab=SHD}
C {lab_pin.sym} 340 1230 2 0 {name=l307 lab=VSS}
T {shield drive sink 0.5 ua, as m10} 260 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1200 0 0 {name=M22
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
C {lab_pin.sym} 620 1200 0 0 {name=l308 lab=EN}
C {lab_pin.sym} 660 1200 2 0 {name=l309 lab=VDD}
C {lab_pin.sym} 660 1170 2 0 {name=l310 lab=VDD}
C {lab_pin.sym} 660 1230 2 0 {name=l311 lab=SHD}
T {parks shield drive at vdd} 580 1245 0 0 0.2 0.2 {}
