v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 200 0 0 {name=p6 lab=INN}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, 1 ua} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT
W=8
L=4
nf=4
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {tail, 4 ua} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1
W=10
L=4
nf=2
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
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=STAGE1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {lvt for input range down to 0.7 v at ss; 40 um2 for flicker noise} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2
W=10
L=4
nf=2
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=MIRROR}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {lvt for input range down to 0.7 v at ss; 40 um2 for flicker noise} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3
W=48
L=4
nf=12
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=MIRROR}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {lvt, low vsg for cm 1.5 v} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4
W=48
L=4
nf=12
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=MIRROR}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=STAGE1}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {lvt, low vsg for cm 1.5 v} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6
W=84
L=2
nf=21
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
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=STAGE1}
C {lab_pin.sym} 20 290 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {vsg of m4 at 7 ua} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M7
W=12
L=4
nf=6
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
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 320 290 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l32 lab=VSS}
T {sink, 6 ua} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l33 lab=STAGE1}
C {lab_pin.sym} 600 290 0 0 {name=l34 lab=ZERO}
T {miller, 1.5 pf} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 520 0 0 {name=RZ
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 490 0 0 {name=l55 lab=ZERO}
C {lab_pin.sym} 600 550 0 0 {name=l56 lab=OUT}
C {lab_pin.sym} 580 520 0 0 {name=l57 lab=VSS}
T {about 43 kohm, left-half-plane zero near the output pole, 2 pf load} 640 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNI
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
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=SLEEP}
C {lab_pin.sym} 880 260 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 920 290 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 920 260 0 0 {name=l38 lab=VSS}
T {enable inverter, long for leakage} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPI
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
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1180 260 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 1220 290 0 0 {name=l41 lab=SLEEP}
C {lab_pin.sym} 1220 260 0 0 {name=l42 lab=VDD}
T {enable inverter, long for leakage} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MSB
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
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 1480 260 0 0 {name=l44 lab=SLEEP}
C {lab_pin.sym} 1520 290 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 260 0 0 {name=l46 lab=VSS}
T {bias off in sleep} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSS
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
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=STAGE1}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VDD}
T {output pfet off in sleep} 40 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MSM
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
C {lab_pin.sym} 320 490 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 280 520 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 320 550 0 0 {name=l53 lab=MIRROR}
C {lab_pin.sym} 320 520 0 0 {name=l54 lab=VDD}
T {mirror parked in sleep} 340 570 0 0 0.2 0.2 {}
