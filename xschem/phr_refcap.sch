v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=REFE}
C {iopin.sym} -400 40 0 0 {name=p2 lab=FGR}
C {ipin.sym} -400 80 0 0 {name=p3 lab=OUTR}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=FGR}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=REFE}
T {200 ff, matches the passivation} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=FGR}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=OUTR}
T {dummy of plate to met1 shield, 74.4 ff} 260 45 0 0 0.2 0.2 {}
C {capa.sym} 640 0 0 0 {name=C3
m=1
value=2f}
C {lab_pin.sym} 640 -30 0 0 {name=l5 lab=FGR}
C {lab_pin.sym} 640 30 0 0 {name=l6 lab=VSS}
T {estimated load, plate residual to substrate} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C4 model=cap_mim_m3_1 W=11.1 L=11.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 lab=OUTR}
C {lab_pin.sym} 960 30 0 0 {name=l8 lab=VSS}
T {load of met1 shield to substrate, 253 ff} 900 45 0 0 0.2 0.2 {}
