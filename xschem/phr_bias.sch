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
W=10
L=8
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
T {reference diode 1 ua, self-cascode lower, long for flicker noise} 40 50 0 0 0.2 0.2 {}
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
W=10
L=8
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
T {sink 1 ua, self-cascode lower, long: its flicker sets the sensing follower current} 640 50 0 0 0.2 0.2 {}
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
W=10
L=8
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
T {sink 1 ua, self-cascode lower, long: its flicker sets the reference follower current} 1240 50 0 0 0.2 0.2 {}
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
W=10
L=8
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
T {pfet branch 1 ua, self-cascode lower, long as the other sinks} 40 310 0 0 0.2 0.2 {}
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
W=4
L=8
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
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=CASV}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l36 lab=VSS}
T {replica sink 0.4 ua, self-cascode lower, fingers as mns} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MCV
W=8
L=1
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
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=VRST}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MREP
W=5.8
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
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=MID}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=VRST}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=VRST}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=MID}
T {follower m1 at its density (0.4 ua in 5.8 um), same l, well at source} 40 830 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MDB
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
C {lab_pin.sym} 20 1530 0 0 {name=l249 lab=DBOT}
C {lab_pin.sym} -20 1560 0 0 {name=l250 lab=EN}
C {lab_pin.sym} 20 1590 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MPV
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
C {lab_pin.sym} 20 1010 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l301 lab=PGATE}
C {lab_pin.sym} 20 1070 0 0 {name=l302 lab=PCASV}
C {lab_pin.sym} 20 1040 0 0 {name=l303 lab=VDD}
T {stack and replica source 1 ua, lower, as mpa} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1040 0 0 {name=MQV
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
C {lab_pin.sym} 320 1010 0 0 {name=l304 lab=PCASV}
C {lab_pin.sym} 280 1040 0 0 {name=l305 lab=PGATE}
C {lab_pin.sym} 320 1070 0 0 {name=l306 lab=MID}
C {lab_pin.sym} 320 1040 0 0 {name=l307 lab=VDD}
T {self-cascode upper} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MDU
W=24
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
C {lab_pin.sym} 620 1010 0 0 {name=l308 lab=MID}
C {lab_pin.sym} 580 1040 0 0 {name=l309 lab=MID}
C {lab_pin.sym} 620 1070 0 0 {name=l310 lab=DL}
C {lab_pin.sym} 620 1040 0 0 {name=l311 lab=VSS}
T {stack upper diode, 0.6 ua; the stack cancels half of the replica tempco} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MDL
W=6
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
C {lab_pin.sym} 920 1010 0 0 {name=l312 lab=DL}
C {lab_pin.sym} 880 1040 0 0 {name=l313 lab=DL}
C {lab_pin.sym} 920 1070 0 0 {name=l314 lab=DBOT}
C {lab_pin.sym} 920 1040 0 0 {name=l315 lab=VSS}
T {stack lower diode, 0.6 ua} 940 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MKS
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
C {lab_pin.sym} 20 1850 0 0 {name=l253 lab=KS}
C {lab_pin.sym} -20 1820 0 0 {name=l254 lab=EN}
C {lab_pin.sym} 20 1790 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 20 1820 0 0 {name=l256 lab=VDD}
T {keeper on in sleep only, off awake so it never loads the replica} 40 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=MKP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 1850 0 0 {name=l257 lab=KP}
C {lab_pin.sym} 280 1820 0 0 {name=l258 lab=KP}
C {lab_pin.sym} 320 1790 0 0 {name=l259 lab=KS}
C {lab_pin.sym} 320 1820 0 0 {name=l260 lab=KS}
T {keeper pfet diode, subthreshold, wide to lift vrst to the gates' sleep level} 340 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MKP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1850 0 0 {name=l261 lab=VRST}
C {lab_pin.sym} 580 1820 0 0 {name=l262 lab=VRST}
C {lab_pin.sym} 620 1790 0 0 {name=l263 lab=KP}
C {lab_pin.sym} 620 1820 0 0 {name=l264 lab=KP}
T {keeper pfet diode, subthreshold, wide as mkp1} 640 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MKN1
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
C {lab_pin.sym} 920 1790 0 0 {name=l265 lab=VRST}
C {lab_pin.sym} 880 1820 0 0 {name=l266 lab=VRST}
C {lab_pin.sym} 920 1850 0 0 {name=l267 lab=KN}
C {lab_pin.sym} 920 1820 0 0 {name=l268 lab=VSS}
T {keeper nfet diode, long; holds vrst near the gates' sleep level, 0.65 to 0.98 v} 940 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MKN2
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
C {lab_pin.sym} 1220 1790 0 0 {name=l269 lab=KN}
C {lab_pin.sym} 1180 1820 0 0 {name=l270 lab=KN}
C {lab_pin.sym} 1220 1850 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1220 1820 0 0 {name=l272 lab=VSS}
T {keeper nfet diode, long; under 5 na at ff, 70 c} 1240 1870 0 0 0.2 0.2 {}
