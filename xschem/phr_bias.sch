v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -940 -720 -800 -720 {lab=VDD}
N -800 -720 320 -720 {lab=VDD}
N 320 -720 500 -720 {lab=VDD}
N 500 -720 1020 -720 {lab=VDD}
N 1020 -720 1260 -720 {lab=VDD}
N 1260 -720 1540 -720 {lab=VDD}
N -940 300 -800 300 {lab=VSS}
N -800 -150 -800 -720 {lab=VDD}
N 320 -510 320 -720 {lab=VDD}
N 500 -650 500 -720 {lab=VDD}
N 1020 -650 1020 -720 {lab=VDD}
N 1260 -650 1260 -720 {lab=VDD}
N 1540 -630 1540 -720 {lab=VDD}
N -800 70 -800 300 {lab=VSS}
N 500 130 500 300 {lab=VSS}
N 1020 130 1020 300 {lab=VSS}
N 800 210 800 300 {lab=VSS}
N 1640 70 1640 300 {lab=VSS}
N -940 -40 -860 -40 {lab=EN}
N -840 -120 -860 -120 {lab=EN}
N -860 -120 -860 -40 {lab=EN}
N -860 -40 -860 40 {lab=EN}
N -860 40 -840 40 {lab=EN}
N -800 -90 -800 -40 {lab=SLEEP}
N -800 -40 -800 10 {lab=SLEEP}
N -800 -40 -680 -40 {lab=SLEEP}
N 500 -30 500 70 {lab=CASP}
N 1020 -30 1020 70 {lab=CASV}
N 500 -90 500 -360 {lab=PGATE}
N 500 -360 500 -400 {lab=PGATE}
N 500 -400 500 -450 {lab=PGATE}
N 500 -400 560 -400 {lab=PGATE}
N 560 -400 560 -480 {lab=PGATE}
N 560 -480 560 -550 {lab=PGATE}
N 560 -550 560 -620 {lab=PGATE}
N 560 -620 540 -620 {lab=PGATE}
N 540 -480 560 -480 {lab=PGATE}
N 320 -450 320 -360 {lab=PGATE}
N 320 -360 500 -360 {lab=PGATE}
N 500 -590 500 -510 {lab=PCASP}
N 1020 -590 1020 -510 {lab=PCASV}
N 980 -620 960 -620 {lab=PGATE}
N 960 -620 960 -550 {lab=PGATE}
N 960 -550 960 -480 {lab=PGATE}
N 960 -480 980 -480 {lab=PGATE}
N 1260 -590 1260 -510 {lab=PCASA}
N 1220 -620 1200 -620 {lab=PGATE}
N 1200 -620 1200 -550 {lab=PGATE}
N 1200 -550 1200 -480 {lab=PGATE}
N 1200 -480 1220 -480 {lab=PGATE}
N 560 -550 960 -550 {lab=PGATE}
N 960 -550 1200 -550 {lab=PGATE}
N 1260 -450 1260 -400 {lab=IBA}
N 1260 -400 1340 -400 {lab=IBA}
N 1020 -450 1020 -400 {lab=MID}
N 1020 -400 1020 -380 {lab=MID}
N 1020 -380 1020 -350 {lab=MID}
N 1020 -320 1050 -320 {lab=MID}
N 1050 -320 1050 -380 {lab=MID}
N 1050 -380 1020 -380 {lab=MID}
N 1020 -400 900 -400 {lab=MID}
N 900 -400 800 -400 {lab=MID}
N 800 -400 800 -320 {lab=MID}
N 800 -320 800 -290 {lab=MID}
N 760 -260 740 -260 {lab=MID}
N 740 -260 740 -320 {lab=MID}
N 740 -320 800 -320 {lab=MID}
N 800 -230 800 -160 {lab=DL}
N 800 -160 800 -130 {lab=DL}
N 760 -100 740 -100 {lab=DL}
N 740 -100 740 -160 {lab=DL}
N 740 -160 800 -160 {lab=DL}
N 800 -70 800 150 {lab=DBOT}
N 1020 -290 1020 -260 {lab=VRST}
N 1020 -260 1020 -200 {lab=VRST}
N 1020 -200 1020 -90 {lab=VRST}
N 980 -320 960 -320 {lab=VRST}
N 960 -320 960 -260 {lab=VRST}
N 960 -260 1020 -260 {lab=VRST}
N 1020 -200 1540 -200 {lab=VRST}
N 1540 -200 1640 -200 {lab=VRST}
N 1640 -200 1760 -200 {lab=VRST}
N 1540 -570 1540 -510 {lab=KS}
N 1540 -510 1540 -490 {lab=KS}
N 1540 -460 1570 -460 {lab=KS}
N 1570 -460 1570 -510 {lab=KS}
N 1570 -510 1540 -510 {lab=KS}
N 1540 -430 1540 -410 {lab=KP}
N 1540 -410 1540 -370 {lab=KP}
N 1540 -370 1540 -350 {lab=KP}
N 1500 -460 1480 -460 {lab=KP}
N 1480 -460 1480 -410 {lab=KP}
N 1480 -410 1540 -410 {lab=KP}
N 1540 -320 1570 -320 {lab=KP}
N 1570 -320 1570 -370 {lab=KP}
N 1570 -370 1540 -370 {lab=KP}
N 1540 -290 1540 -260 {lab=VRST}
N 1540 -260 1540 -200 {lab=VRST}
N 1500 -320 1480 -320 {lab=VRST}
N 1480 -320 1480 -260 {lab=VRST}
N 1480 -260 1540 -260 {lab=VRST}
N 1640 -150 1640 -170 {lab=VRST}
N 1640 -170 1640 -200 {lab=VRST}
N 1600 -120 1580 -120 {lab=VRST}
N 1580 -120 1580 -170 {lab=VRST}
N 1580 -170 1640 -170 {lab=VRST}
N 1640 -90 1640 -20 {lab=KN}
N 1640 -20 1640 10 {lab=KN}
N 1600 40 1580 40 {lab=KN}
N 1580 40 1580 -20 {lab=KN}
N 1580 -20 1640 -20 {lab=KN}
N -940 300 -800 300 {lab=VSS}
N -800 300 -520 300 {lab=VSS}
N -520 300 -440 300 {lab=VSS}
N -440 300 -320 300 {lab=VSS}
N -320 300 500 300 {lab=VSS}
N 500 300 800 300 {lab=VSS}
N 800 300 1020 300 {lab=VSS}
N 1020 300 1640 300 {lab=VSS}
N -520 -300 -520 300 {lab=VSS}
N -440 -90 -440 300 {lab=VSS}
N -320 130 -320 300 {lab=VSS}
N -680 -40 -680 -120 {lab=SLEEP}
N -680 -120 -680 -330 {lab=SLEEP}
N -680 -120 -480 -120 {lab=SLEEP}
N -680 -330 -560 -330 {lab=SLEEP}
N -600 -400 -520 -400 {lab=IREF}
N -520 -400 -320 -400 {lab=IREF}
N -520 -400 -520 -360 {lab=IREF}
N -320 -400 -320 -350 {lab=IREF}
N -320 -290 -320 -260 {lab=NCAS}
N -320 -260 -320 -230 {lab=NCAS}
N -320 -260 -200 -260 {lab=NCAS}
N -200 -260 -200 -60 {lab=NCAS}
N -200 -60 -200 0 {lab=NCAS}
N -280 -60 -200 -60 {lab=NCAS}
N -200 0 100 0 {lab=NCAS}
N 100 0 440 0 {lab=NCAS}
N 100 0 100 -200 {lab=NCAS}
N 100 -200 160 -200 {lab=NCAS}
N 440 0 960 0 {lab=NCAS}
N 440 0 440 -60 {lab=NCAS}
N 440 -60 460 -60 {lab=NCAS}
N 960 0 960 -60 {lab=NCAS}
N 960 -60 980 -60 {lab=NCAS}
N -320 -170 -320 -150 {lab=NBIAS}
N -320 -150 -320 -130 {lab=NBIAS}
N -320 -130 -320 -90 {lab=NBIAS}
N -440 -150 -320 -150 {lab=NBIAS}
N -320 -130 -240 -130 {lab=NBIAS}
N -240 -130 -240 40 {lab=NBIAS}
N -240 40 -240 100 {lab=NBIAS}
N -280 100 -240 100 {lab=NBIAS}
N -240 40 160 40 {lab=NBIAS}
N 160 40 440 40 {lab=NBIAS}
N 160 40 160 200 {lab=NBIAS}
N 160 200 220 200 {lab=NBIAS}
N 440 40 960 40 {lab=NBIAS}
N 440 40 440 100 {lab=NBIAS}
N 440 100 460 100 {lab=NBIAS}
N 960 40 960 100 {lab=NBIAS}
N 960 100 980 100 {lab=NBIAS}
N -320 -30 -320 70 {lab=CASREF}
C {sky130_fd_pr/pfet_01v8.sym} -820 -120 0 0 {name=MPI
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
C {sky130_fd_pr/nfet_01v8.sym} -820 40 0 0 {name=MNI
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
C {sky130_fd_pr/nfet_01v8.sym} -540 -330 0 0 {name=MSN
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
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 1 {name=MCREF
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
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 1 {name=MNREF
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MCP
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
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=MNP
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MCV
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNV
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MSP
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -620 0 1 {name=MPP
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -480 0 1 {name=MQP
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -620 0 0 {name=MPV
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -480 0 0 {name=MQV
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -620 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -480 0 0 {name=MQA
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MREP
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -260 0 0 {name=MDU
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=MDL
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
C {sky130_fd_pr/nfet_01v8.sym} 780 180 0 0 {name=MDB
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -600 0 0 {name=MKS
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -460 0 0 {name=MKP1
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
C {sky130_fd_pr/pfet_01v8.sym} 1520 -320 0 0 {name=MKP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 -120 0 0 {name=MKN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 40 0 0 {name=MKN2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -320 0 1 {name=MEN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} -320 -200 0 0 {name=RC
L=130
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -460 -120 0 0 {name=MSB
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
C {iopin.sym} -940 -720 2 0 {name=p1 lab=VDD}
C {iopin.sym} -940 300 2 0 {name=p2 lab=VSS}
C {ipin.sym} -940 -40 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -400 0 0 {name=p4 lab=IREF}
C {opin.sym} 1760 -200 0 0 {name=p5 lab=VRST}
C {opin.sym} 220 200 0 0 {name=p6 lab=NBIAS}
C {opin.sym} 160 -200 0 0 {name=p7 lab=NCAS}
C {opin.sym} 1340 -400 0 0 {name=p8 lab=IBA}
C {lab_wire.sym} 900 -400 0 0 {name=l1 lab=MID}
C {lab_pin.sym} -800 40 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} -520 -330 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} -320 -320 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -280 -320 2 0 {name=l5 lab=EN}
C {lab_pin.sym} -340 -200 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -440 -120 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 500 -60 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 500 100 2 0 {name=l9 lab=VSS}
C {lab_pin.sym} 1020 -60 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1020 100 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 800 -260 2 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -100 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 800 180 2 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1640 -120 2 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1640 40 2 0 {name=l16 lab=VSS}
C {lab_pin.sym} -320 -60 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -320 100 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -800 -120 2 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -480 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1020 -620 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1020 -480 2 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1260 -620 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1260 -480 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1540 -600 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 500 -620 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 500 -480 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 280 -480 0 0 {name=l28 lab=EN}
C {lab_pin.sym} 760 180 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 1500 -600 0 0 {name=l30 lab=EN}
T {enable inverter,
long for leakage} -780 90 0 0 0.2 0.2 {}
T {pfet branch 1 ua,
long as the
other sinks} 480 150 0 0 0.2 0.2 {}
T {replica sink 0.4 ua,
fingers as mnref} 1000 150 0 0 0.2 0.2 {}
T {sources off
in sleep} 260 -430 0 0 0.2 0.2 {}
T {pfet diode 1 ua,
lower} 560 -690 0 0 0.2 0.2 {}
T {mqp, mqv, mqa:
self-cascode upper} 580 -530 0 0 0.2 0.2 {}
T {stack and replica
source 1 ua, as mpa} 1040 -690 0 0 0.2 0.2 {}
T {source 1 ua} 1280 -690 0 0 0.2 0.2 {}
T {follower m1 at its density
(0.4 ua in 5.8 um), same l,
well at source} 1120 -340 0 0 0.2 0.2 {}
T {stack upper diode, 0.6 ua;
the stack cancels half
of the replica tempco} 570 -320 0 0 0.2 0.2 {}
T {stack lower diode,
0.6 ua} 600 -150 0 0 0.2 0.2 {}
T {keeper on in sleep only,
off awake so it never
loads the replica} 1660 -630 0 0 0.2 0.2 {}
T {keeper pfet diodes, subthreshold,
wide to lift vrst to the
gates' sleep level} 1660 -400 0 0 0.2 0.2 {}
T {keeper nfet diode, long, holds
vrst near the gates' sleep
level, 0.65 to 0.98 v} 1760 -140 0 0 0.2 0.2 {}
T {keeper nfet diode, long,
under 5 na at ff, 70 c} 1760 30 0 0 0.2 0.2 {}
T {reference switch, lvt so that
it passes 1 ua near 0.8 v
at ss, 0 c, 1.62 v} -260 -380 0 0 0.2 0.2 {}
T {reference input
to vss in sleep} -760 -420 0 0 0.2 0.2 {}
T {ncas 130 mv over nbias:
mn at 0.16 to 0.2 v, in
saturation with mc above it} -440 -240 0 1 0.2 0.2 {}
T {gate lines to vss
in sleep} -640 -190 0 0 0.2 0.2 {}
T {reference 1 ua,
long for flicker noise} -420 150 0 0 0.2 0.2 {}
T {mcref, mcp, mcv: cascodes
on ncas, wide} -180 -110 0 0 0.2 0.2 {}
