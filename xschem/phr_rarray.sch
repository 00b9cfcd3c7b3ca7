v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 0 -130 0 {}
N -70 0 0 0 {}
N 0 -200 0 200 {}
N 0 0 900 0 {}
N 0 -200 30 -200 {}
N 90 -200 110 -200 {}
N 170 -200 190 -200 {}
N 250 -200 270 -200 {}
N 330 -200 350 -200 {}
N 410 -200 430 -200 {}
N 490 -200 510 -200 {}
N 570 -200 590 -200 {}
N 60 -180 140 -180 {}
N 140 -180 220 -180 {}
N 220 -180 300 -180 {}
N 300 -180 380 -180 {}
N 380 -180 460 -180 {}
N 460 -180 540 -180 {}
N 540 -180 620 -180 {}
N 650 -200 1020 -200 {}
N 0 200 30 200 {}
N 90 200 110 200 {}
N 170 200 190 200 {}
N 250 200 270 200 {}
N 330 200 350 200 {}
N 410 200 430 200 {}
N 490 200 510 200 {}
N 570 200 590 200 {}
N 60 220 140 220 {}
N 140 220 220 220 {}
N 220 220 300 220 {}
N 300 220 380 220 {}
N 380 220 460 220 {}
N 460 220 540 220 {}
N 540 220 620 220 {}
N 650 200 1020 200 {}
N 1020 -200 1020 -230 {}
N 1020 -290 1020 -500 {}
N 1020 -260 1050 -260 {}
N 1050 -260 1050 -500 {}
N 1020 200 1020 230 {}
N 1020 290 1020 700 {}
N 1020 260 1050 260 {}
N 1050 260 1050 700 {}
N 500 -450 500 -500 {}
N 500 -390 500 -360 {}
N 460 -420 460 -330 {}
N -200 -375 460 -375 {}
N 500 -420 530 -420 {}
N 530 -420 530 -500 {}
N 500 -375 960 -375 {}
N 960 -375 960 -260 {}
N 960 -260 980 -260 {}
N -200 450 -130 450 {}
N -70 450 0 450 {}
N 0 450 900 450 {}
N 0 450 0 600 {}
N 0 600 30 600 {}
N 90 600 110 600 {}
N 170 600 190 600 {}
N 250 600 270 600 {}
N 60 620 140 620 {}
N 140 620 220 620 {}
N 220 620 300 620 {}
N 330 600 900 600 {}
N -200 -500 1100 -500 {}
N -200 700 1100 700 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -100 0 3 0 {name=R1
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 20 0 0 {name=b1 lab=VSS}
T {input unit} -140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 -200 3 0 {name=R2
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 -200 3 0 {name=R3
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 -200 3 0 {name=R4
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 3 0 {name=R5
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 -200 3 0 {name=R6
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 -200 3 0 {name=R7
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 -200 3 0 {name=R8
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 -200 3 0 {name=R9
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 -180 0 0 {name=b2 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 200 3 0 {name=R10
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 200 3 0 {name=R11
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 200 3 0 {name=R12
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 3 0 {name=R13
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 200 3 0 {name=R14
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 200 3 0 {name=R15
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 200 3 0 {name=R16
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 200 3 0 {name=R17
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 220 0 0 {name=b3 lab=VSS}
T {upper leg, 8 units} 260 -160 0 0 0.2 0.2 {}
T {lower leg, 8 units} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=M1
W=8
L=0.15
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
T {about 600 ohm at ss, 0 c} 1070 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 260 0 0 {name=l1 lab=EN}
T {about 600 ohm at ss, 0 c} 1070 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -420 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -330 0 0 {name=M4
W=0.5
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
C {lab_pin.sym} 500 -300 3 0 {name=l2 lab=VSS}
C {lab_pin.sym} 500 -330 2 0 {name=l3 lab=VSS}
C {lab_wire.sym} 800 -375 0 0 {name=l4 lab=ENB}
T {enable inverter} 330 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -100 450 3 0 {name=R18
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 470 0 0 {name=b4 lab=VSS}
T {input unit} -140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 60 600 3 0 {name=R19
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 600 3 0 {name=R20
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 600 3 0 {name=R21
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 600 3 0 {name=R22
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 620 0 0 {name=b5 lab=VSS}
T {feedback, 4 units} 120 640 0 0 0.2 0.2 {}
C {iopin.sym} -200 -500 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 700 2 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -375 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 0 0 0 {name=p4 lab=S}
C {ipin.sym} -200 450 0 0 {name=p5 lab=R}
C {opin.sym} 900 0 0 0 {name=p6 lab=P}
C {opin.sym} 900 450 0 0 {name=p7 lab=N}
C {ipin.sym} 900 600 2 0 {name=p8 lab=OUT}
T {units 0.69 x 435 um, 300 um2 for 0.12% sigma} -200 -600 0 0 0.2 0.2 {}
T {long for low leakage} 330 -440 0 0 0.2 0.2 {}
