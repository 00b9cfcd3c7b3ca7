v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -230 20 -300 {lab=OUT}
N 20 -300 180 -300 {lab=OUT}
N -160 -200 -20 -200 {lab=ENP}
N 20 -170 20 -90 {lab=SW}
N -160 -60 -20 -60 {lab=NCAS}
N 20 -30 20 70 {lab=CAS}
N -160 100 -20 100 {lab=NBIAS}
N 20 130 20 240 {lab=VSS}
N -160 240 20 240 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MSW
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MC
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN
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
C {iopin.sym} 180 -300 0 0 {name=p1 lab=OUT}
C {ipin.sym} -160 -200 0 0 {name=p2 lab=ENP}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=NCAS}
C {ipin.sym} -160 100 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -160 240 2 0 {name=p5 lab=VSS}
C {lab_pin.sym} 20 -200 2 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 -60 2 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 100 2 0 {name=l3 lab=VSS}
T {drain switch, so a waking
pair never kicks the gate lines;
short, drops a few mv at 1 ua} 60 -250 0 0 0.2 0.2 {}
T {cascode, wide, as the
bias reference's} 60 -110 0 0 0.2 0.2 {}
T {sink 1 ua, long:
its flicker sets the
follower current} 60 50 0 0 0.2 0.2 {}
