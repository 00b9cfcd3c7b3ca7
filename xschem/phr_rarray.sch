v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=S}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=R}
C {opin.sym} -400 0 0 0 {name=p6 lab=P}
C {opin.sym} -400 40 0 0 {name=p7 lab=N}
C {ipin.sym} -400 80 0 0 {name=p8 lab=OUT}
T {units 0.69 x 435 um, 300 um2 for 0.12% sigma} -400 -300 0 0 0.2 0.2 {}
T {input unit} -60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=S}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {upper leg, 8 units} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 200 0 0 {name=R2
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l4 lab=P}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=UP1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 200 0 0 {name=R3
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l7 lab=UP1}
C {lab_pin.sym} 100 230 0 0 {name=l8 lab=UP2}
C {lab_pin.sym} 80 200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 200 0 0 {name=R4
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l10 lab=UP2}
C {lab_pin.sym} 200 230 0 0 {name=l11 lab=UP3}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=R5
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l13 lab=UP3}
C {lab_pin.sym} 300 230 0 0 {name=l14 lab=UP4}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=R6
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l16 lab=UP4}
C {lab_pin.sym} 400 230 0 0 {name=l17 lab=UP5}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 200 0 0 {name=R7
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l19 lab=UP5}
C {lab_pin.sym} 500 230 0 0 {name=l20 lab=UP6}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=R8
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l22 lab=UP6}
C {lab_pin.sym} 600 230 0 0 {name=l23 lab=UP7}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 200 0 0 {name=R9
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 170 0 0 {name=l25 lab=UP7}
C {lab_pin.sym} 700 230 0 0 {name=l26 lab=LEGH}
C {lab_pin.sym} 680 200 0 0 {name=l27 lab=VSS}
T {lower leg, 8 units} -60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=R10
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l28 lab=P}
C {lab_pin.sym} 0 430 0 0 {name=l29 lab=DN1}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 400 0 0 {name=R11
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l31 lab=DN1}
C {lab_pin.sym} 100 430 0 0 {name=l32 lab=DN2}
C {lab_pin.sym} 80 400 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 0 0 {name=R12
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l34 lab=DN2}
C {lab_pin.sym} 200 430 0 0 {name=l35 lab=DN3}
C {lab_pin.sym} 180 400 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 400 0 0 {name=R13
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l37 lab=DN3}
C {lab_pin.sym} 300 430 0 0 {name=l38 lab=DN4}
C {lab_pin.sym} 280 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 400 0 0 {name=R14
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l40 lab=DN4}
C {lab_pin.sym} 400 430 0 0 {name=l41 lab=DN5}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 400 0 0 {name=R15
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l43 lab=DN5}
C {lab_pin.sym} 500 430 0 0 {name=l44 lab=DN6}
C {lab_pin.sym} 480 400 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 400 0 0 {name=R16
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l46 lab=DN6}
C {lab_pin.sym} 600 430 0 0 {name=l47 lab=DN7}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 400 0 0 {name=R17
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 370 0 0 {name=l49 lab=DN7}
C {lab_pin.sym} 700 430 0 0 {name=l50 lab=LEGL}
C {lab_pin.sym} 680 400 0 0 {name=l51 lab=VSS}
T {input unit} -60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R18
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l52 lab=R}
C {lab_pin.sym} 0 630 0 0 {name=l53 lab=N}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=VSS}
T {feedback, 4 units} -60 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=R19
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l55 lab=N}
C {lab_pin.sym} 0 830 0 0 {name=l56 lab=FB1}
C {lab_pin.sym} -20 800 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 800 0 0 {name=R20
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 770 0 0 {name=l58 lab=FB1}
C {lab_pin.sym} 100 830 0 0 {name=l59 lab=FB2}
C {lab_pin.sym} 80 800 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 800 0 0 {name=R21
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l61 lab=FB2}
C {lab_pin.sym} 200 830 0 0 {name=l62 lab=FB3}
C {lab_pin.sym} 180 800 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 800 0 0 {name=R22
L=435
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 770 0 0 {name=l64 lab=FB3}
C {lab_pin.sym} 300 830 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M1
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
C {lab_pin.sym} 980 200 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1020 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l70 lab=LEGH}
T {about 600 ohm at ss, 0 c} 1050 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M2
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
C {lab_pin.sym} 980 400 0 0 {name=l71 lab=EN}
C {lab_pin.sym} 1020 400 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 1020 370 0 0 {name=l73 lab=LEGL}
C {lab_pin.sym} 1020 430 0 0 {name=l74 lab=VSS}
T {about 600 ohm at ss, 0 c} 1050 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M3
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
C {lab_pin.sym} 980 700 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1020 700 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1020 670 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1020 730 0 0 {name=l78 lab=ENB}
T {enable inverter} 1050 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M4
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
C {lab_pin.sym} 980 800 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1020 800 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 770 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1020 830 0 0 {name=l82 lab=VSS}
T {long for low leakage} 1050 780 0 0 0.2 0.2 {}
