v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 -240 -540 -240 {lab=VDD}
N -540 -240 80 -240 {lab=VDD}
N 80 -240 260 -240 {lab=VDD}
N 260 -240 540 -240 {lab=VDD}
N 540 -240 740 -240 {lab=VDD}
N 740 -240 1160 -240 {lab=VDD}
N -720 400 -540 400 {lab=VSS}
N -540 400 -240 400 {lab=VSS}
N -240 400 -20 400 {lab=VSS}
N -20 400 400 400 {lab=VSS}
N 400 400 1160 400 {lab=VSS}
N -540 -110 -540 -240 {lab=VDD}
N 80 -180 80 -240 {lab=VDD}
N 260 -180 260 -240 {lab=VDD}
N 540 -180 540 -240 {lab=VDD}
N 740 -180 740 -240 {lab=VDD}
N 1160 -180 1160 -240 {lab=VDD}
N -540 110 -540 400 {lab=VSS}
N -240 330 -240 400 {lab=VSS}
N -20 330 -20 400 {lab=VSS}
N 400 330 400 400 {lab=VSS}
N 1160 330 1160 400 {lab=VSS}
N -720 0 -600 0 {lab=EN}
N -580 -80 -600 -80 {lab=EN}
N -600 -80 -600 0 {lab=EN}
N -600 0 -600 80 {lab=EN}
N -600 80 -580 80 {lab=EN}
N -540 -50 -540 0 {lab=SLEEP}
N -540 0 -540 50 {lab=SLEEP}
N -540 0 -460 0 {lab=SLEEP}
N -460 0 -460 300 {lab=SLEEP}
N -460 300 -280 300 {lab=SLEEP}
N -320 220 -240 220 {lab=IB}
N -240 220 -20 220 {lab=IB}
N -20 220 -20 240 {lab=IB}
N -20 240 -20 270 {lab=IB}
N -240 270 -240 220 {lab=IB}
N -20 240 60 240 {lab=IB}
N 60 240 60 300 {lab=IB}
N 20 300 60 300 {lab=IB}
N 60 300 340 300 {lab=IB}
N 340 300 360 300 {lab=IB}
N 340 300 340 240 {lab=IB}
N 340 240 1100 240 {lab=IB}
N 1100 240 1100 300 {lab=IB}
N 1100 300 1120 300 {lab=IB}
N 260 130 260 160 {lab=TAIL}
N 260 160 400 160 {lab=TAIL}
N 400 160 540 160 {lab=TAIL}
N 540 160 540 130 {lab=TAIL}
N 400 160 400 200 {lab=TAIL}
N 400 200 400 270 {lab=TAIL}
N 260 -120 260 -100 {lab=MIRROR}
N 260 -100 260 -80 {lab=MIRROR}
N 260 -80 260 10 {lab=MIRROR}
N 260 10 260 70 {lab=MIRROR}
N 260 -100 400 -100 {lab=MIRROR}
N 400 -100 400 -150 {lab=MIRROR}
N 300 -150 400 -150 {lab=MIRROR}
N 400 -150 500 -150 {lab=MIRROR}
N 80 -120 80 -80 {lab=MIRROR}
N 80 -80 260 -80 {lab=MIRROR}
N 540 -120 540 -20 {lab=STAGE1}
N 540 -20 540 10 {lab=STAGE1}
N 540 10 540 70 {lab=STAGE1}
N 540 -20 740 -20 {lab=STAGE1}
N 740 -20 860 -20 {lab=STAGE1}
N 860 -20 1080 -20 {lab=STAGE1}
N 1080 -20 1080 -150 {lab=STAGE1}
N 1080 -150 1120 -150 {lab=STAGE1}
N 740 -120 740 -20 {lab=STAGE1}
N 860 -20 860 10 {lab=STAGE1}
N 140 100 220 100 {lab=INN}
N 580 100 660 100 {lab=INP}
N 860 70 860 100 {lab=ZERO}
N 860 100 1010 100 {lab=ZERO}
N 1160 -120 1160 0 {lab=OUT}
N 1160 0 1160 100 {lab=OUT}
N 1160 100 1160 270 {lab=OUT}
N 1070 100 1160 100 {lab=OUT}
N 1160 0 1240 0 {lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} -560 -80 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8.sym} -560 80 0 0 {name=MNI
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
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=MSB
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
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 1 {name=MB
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
C {sky130_fd_pr/nfet_01v8.sym} 380 300 0 0 {name=MT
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 100 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 1 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -150 0 1 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -150 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 60 -150 0 0 {name=MSM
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -150 0 1 {name=MSS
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -150 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=M7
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 40 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 100 3 0 {name=RZ
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {iopin.sym} -720 -240 2 0 {name=p1 lab=VDD}
C {iopin.sym} -720 400 2 0 {name=p2 lab=VSS}
C {ipin.sym} -720 0 0 0 {name=p3 lab=EN}
C {ipin.sym} -320 220 0 0 {name=p4 lab=IB}
C {ipin.sym} 660 100 2 0 {name=p5 lab=INP}
C {ipin.sym} 140 100 0 0 {name=p6 lab=INN}
C {opin.sym} 1240 0 0 0 {name=p7 lab=OUT}
C {lab_wire.sym} 400 200 0 1 {name=l1 lab=TAIL}
C {lab_wire.sym} 260 10 0 0 {name=l2 lab=MIRROR}
C {lab_wire.sym} 540 10 0 1 {name=l3 lab=STAGE1}
C {lab_pin.sym} -540 -80 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} -540 80 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} -240 300 2 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 300 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 100 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 540 -150 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -150 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 1160 -150 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 1160 300 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 540 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 260 -150 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 740 -150 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1040 120 3 0 {name=l17 lab=VSS}
C {lab_pin.sym} 40 -150 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 780 -150 2 0 {name=l19 lab=EN}
T {enable inverter,
long for leakage} -520 130 0 0 0.2 0.2 {}
T {bias off in sleep} -300 350 0 0 0.2 0.2 {}
T {bias diode, 1 ua} -90 350 0 0 0.2 0.2 {}
T {tail, 4 ua} 420 350 0 0 0.2 0.2 {}
T {m1, m2: lvt for input range down
to 0.7 v at ss, 40 um2 for flicker noise} 285 -10 0 0 0.2 0.2 {}
T {m3, m4: lvt, low vsg for cm 1.5 v} 300 -230 0 0 0.2 0.2 {}
T {mirror parked
in sleep} 20 -110 0 0 0.2 0.2 {}
T {output pfet
off in sleep} 760 -110 0 0 0.2 0.2 {}
T {vsg of m4 at 7 ua} 1180 -100 0 0 0.2 0.2 {}
T {sink, 6 ua} 1180 350 0 0 0.2 0.2 {}
T {miller, 1.5 pf} 760 30 0 0 0.2 0.2 {}
T {about 43 kohm, left-half-plane zero
near the output pole, 2 pf load} 690 140 0 0 0.2 0.2 {}
