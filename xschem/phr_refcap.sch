v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -100 -280 -100 {lab=FGR}
N -280 -100 0 -100 {lab=FGR}
N 0 -100 260 -100 {lab=FGR}
N -280 -30 -280 -100 {lab=FGR}
N 0 -30 0 -100 {lab=FGR}
N 260 -30 260 -100 {lab=FGR}
N -140 80 0 80 {lab=REFE}
N 0 80 0 30 {lab=REFE}
N 260 30 260 100 {lab=OUTR}
N 260 100 520 100 {lab=OUTR}
N 520 100 680 100 {lab=OUTR}
N 520 140 520 100 {lab=OUTR}
N -400 240 -280 240 {lab=VSS}
N -280 240 520 240 {lab=VSS}
N -280 30 -280 240 {lab=VSS}
N 520 200 520 240 {lab=VSS}
C {capa.sym} -280 0 0 0 {name=C3
m=1
value=2f}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.95 L=5.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 170 0 0 {name=C4 model=cap_mim_m3_1 W=11.1 L=11.1 MF=1 spiceprefix=X}
C {ipin.sym} -140 80 0 0 {name=p1 lab=REFE}
C {iopin.sym} -400 -100 2 0 {name=p2 lab=FGR}
C {ipin.sym} 680 100 2 0 {name=p3 lab=OUTR}
C {iopin.sym} -400 240 2 0 {name=p4 lab=VSS}
T {estimated load, plate
residual to substrate} -270 -80 0 0 0.2 0.2 {}
T {200 ff, matches
the passivation} 20 -80 0 0 0.2 0.2 {}
T {dummy of plate to
met1 shield, 74.4 ff} 280 -80 0 0 0.2 0.2 {}
T {load of met1 shield
to substrate, 253 ff} 630 150 0 0 0.2 0.2 {}
