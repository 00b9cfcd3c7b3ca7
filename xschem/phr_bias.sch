v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {opin.sym} -400 160 0 0 {name=p5 lab=VRST}
C {opin.sym} -400 200 0 0 {name=p6 lab=IBS}
C {opin.sym} -400 240 0 0 {name=p7 lab=IBR}
C {opin.sym} -400 280 0 0 {name=p8 lab=IBA}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNREF
W=5
L=4
nf=5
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=CASREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {reference diode 1 ua, self-cascode lower} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCREF
W=20
L=1
nf=5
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=CASREF}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {self-cascode upper, wide} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNS
W=5
L=4
nf=5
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=CASS}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {sink 1 ua, self-cascode lower} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MCS
W=20
L=1
nf=5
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=IBS}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=CASS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {self-cascode upper, wide} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNR
W=5
L=4
nf=5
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=CASR}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {sink 1 ua, self-cascode lower} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MCR
W=20
L=1
nf=5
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=IBR}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=CASR}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {self-cascode upper, wide} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNP
W=5
L=4
nf=5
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
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=CASP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VSS}
T {pfet branch 1 ua, self-cascode lower} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MCP
W=20
L=1
nf=5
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
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=PGATE}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=IREF}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=CASP}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=VSS}
T {self-cascode upper, wide} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MNV
W=1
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
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=CASV}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=VSS}
T {replica sink 0.2 ua, self-cascode lower} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MCV
W=4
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
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=REPLICA}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 920 290 0 0 {name=l39 lab=CASV}
C {lab_pin.sym} 920 260 0 0 {name=l40 lab=VSS}
T {self-cascode upper, wide} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=MPP
W=2
L=2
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
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=PGATE}
C {lab_pin.sym} 1220 290 0 0 {name=l43 lab=PCASP}
C {lab_pin.sym} 1220 260 0 0 {name=l44 lab=VDD}
T {pfet diode 1 ua, lower} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 260 0 0 {name=MQP
W=8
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
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=PCASP}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=PGATE}
C {lab_pin.sym} 1520 290 0 0 {name=l47 lab=PGATE}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=VDD}
T {self-cascode upper} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPA
W=2
L=2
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
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=PGATE}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=PCASA}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VDD}
T {source 1 ua, lower} 40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=MQA
W=8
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
C {lab_pin.sym} 320 490 0 0 {name=l53 lab=PCASA}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=PGATE}
C {lab_pin.sym} 320 550 0 0 {name=l55 lab=IBA}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=VDD}
T {self-cascode upper} 340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=MPM
W=1
L=2
nf=1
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
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=PGATE}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=PCASM}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=VDD}
T {mid level 0.5 ua, lower} 640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=MQM
W=4
L=0.5
nf=1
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
C {lab_pin.sym} 920 490 0 0 {name=l61 lab=PCASM}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=PGATE}
C {lab_pin.sym} 920 550 0 0 {name=l63 lab=MID}
C {lab_pin.sym} 920 520 0 0 {name=l64 lab=VDD}
T {self-cascode upper} 940 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MD1
W=2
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
C {lab_pin.sym} 1220 490 0 0 {name=l65 lab=MID}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=MID}
C {lab_pin.sym} 1220 550 0 0 {name=l67 lab=MIDLOW}
C {lab_pin.sym} 1220 520 0 0 {name=l68 lab=VSS}
T {two vgs, mid level} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MD2
W=2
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
C {lab_pin.sym} 1520 490 0 0 {name=l69 lab=MIDLOW}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=MIDLOW}
C {lab_pin.sym} 1520 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l72 lab=VSS}
T {two vgs, mid level} 1540 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MREP
W=10
L=0.2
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
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=MID}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=REPLICA}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=REPLICA}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=MID}
T {follower m1 density, 0.2 ua} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MSW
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
C {lab_pin.sym} 320 750 0 0 {name=l77 lab=VRST}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 320 810 0 0 {name=l79 lab=REPLICA}
C {lab_pin.sym} 320 780 0 0 {name=l80 lab=VSS}
T {replica off vrst in sleep} 340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNI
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
C {lab_pin.sym} 620 750 0 0 {name=l81 lab=SLEEP}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 620 810 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l84 lab=VSS}
T {enable inverter, long for leakage} 640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 750 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 920 810 0 0 {name=l87 lab=SLEEP}
C {lab_pin.sym} 920 780 0 0 {name=l88 lab=VDD}
T {enable inverter, long for leakage} 940 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MSN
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
C {lab_pin.sym} 1220 750 0 0 {name=l89 lab=IREF}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=SLEEP}
C {lab_pin.sym} 1220 810 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l92 lab=VSS}
T {sinks off in sleep} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 780 0 0 {name=MSP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 750 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1520 810 0 0 {name=l95 lab=PGATE}
C {lab_pin.sym} 1520 780 0 0 {name=l96 lab=VDD}
T {sources off in sleep} 1540 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSM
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
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=MID}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=SLEEP}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=VSS}
T {mid level off in sleep} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MK1
W=0.42
L=10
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
C {lab_pin.sym} 320 1010 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=KPG}
C {lab_pin.sym} 320 1070 0 0 {name=l103 lab=KPG}
C {lab_pin.sym} 320 1040 0 0 {name=l104 lab=VDD}
T {keeper mirror diode} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MK2
W=0.42
L=10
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
C {lab_pin.sym} 620 1010 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=KPG}
C {lab_pin.sym} 620 1070 0 0 {name=l107 lab=KN}
C {lab_pin.sym} 620 1040 0 0 {name=l108 lab=VDD}
T {keeper mirror} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MK3
W=0.84
L=10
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
C {lab_pin.sym} 920 1010 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=KPG}
C {lab_pin.sym} 920 1070 0 0 {name=l111 lab=MIDK}
C {lab_pin.sym} 920 1040 0 0 {name=l112 lab=VDD}
T {keeper mid level source, 2x} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MK4
W=0.42
L=10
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
C {lab_pin.sym} 1220 1010 0 0 {name=l113 lab=KN}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=KN}
C {lab_pin.sym} 1220 1070 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1040 0 0 {name=l116 lab=VSS}
T {keeper diode} 1240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MK5
W=3.36
L=10
nf=8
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
C {lab_pin.sym} 1520 1010 0 0 {name=l117 lab=KPG}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=KN}
C {lab_pin.sym} 1520 1070 0 0 {name=l119 lab=KS}
C {lab_pin.sym} 1520 1040 0 0 {name=l120 lab=VSS}
T {keeper, k times wider} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MK6
W=0.42
L=6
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
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=KS}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=KN}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=KSTACK}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {sets keeper current, few na} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MK13
W=0.42
L=6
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
C {lab_pin.sym} 320 1270 0 0 {name=l125 lab=KSTACK}
C {lab_pin.sym} 280 1300 0 0 {name=l126 lab=KN}
C {lab_pin.sym} 320 1330 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 320 1300 0 0 {name=l128 lab=VSS}
T {sets keeper current, few na} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=MK7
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 580 1300 0 0 {name=l130 lab=START}
C {lab_pin.sym} 620 1330 0 0 {name=l131 lab=START}
C {lab_pin.sym} 620 1300 0 0 {name=l132 lab=VDD}
T {start-up, nearly off once running} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1300 0 0 {name=MK8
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 1270 0 0 {name=l133 lab=START}
C {lab_pin.sym} 880 1300 0 0 {name=l134 lab=START2}
C {lab_pin.sym} 920 1330 0 0 {name=l135 lab=START2}
C {lab_pin.sym} 920 1300 0 0 {name=l136 lab=VDD}
T {start-up, nearly off once running} 940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MK14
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 0 {name=l137 lab=START2}
C {lab_pin.sym} 1180 1300 0 0 {name=l138 lab=KN}
C {lab_pin.sym} 1220 1330 0 0 {name=l139 lab=KN}
C {lab_pin.sym} 1220 1300 0 0 {name=l140 lab=VDD}
T {start-up, nearly off once running} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MK9
W=0.42
L=20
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
C {lab_pin.sym} 1520 1270 0 0 {name=l141 lab=MIDK}
C {lab_pin.sym} 1480 1300 0 0 {name=l142 lab=MIDK}
C {lab_pin.sym} 1520 1330 0 0 {name=l143 lab=MIDKLOW}
C {lab_pin.sym} 1520 1300 0 0 {name=l144 lab=VSS}
T {keeper mid level} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MK10
W=0.42
L=20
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
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=MIDKLOW}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=MIDKLOW}
C {lab_pin.sym} 20 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=VSS}
T {keeper mid level} 40 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MK11
W=0.42
L=0.2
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
C {lab_pin.sym} 320 1530 0 0 {name=l149 lab=MIDK}
C {lab_pin.sym} 280 1560 0 0 {name=l150 lab=VRST}
C {lab_pin.sym} 320 1590 0 0 {name=l151 lab=VRST}
C {lab_pin.sym} 320 1560 0 0 {name=l152 lab=MIDK}
T {keeper replica of m1} 340 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MK12
W=0.42
L=20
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
C {lab_pin.sym} 620 1530 0 0 {name=l153 lab=VRST}
C {lab_pin.sym} 580 1560 0 0 {name=l154 lab=KN}
C {lab_pin.sym} 620 1590 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 620 1560 0 0 {name=l156 lab=VSS}
T {keeper replica sink, half} 640 1610 0 0 0.2 0.2 {}
