v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock-boosted NMOS switch for Cs2 and the adder} -160 -200 0 0 0.3 0.3 {}
N -140 0 -20 0 {lab=gate}
N 20 -100 20 -30 {lab=a}
N 20 -100 140 -100 {lab=a}
N 20 30 20 100 {lab=b}
N 20 100 140 100 {lab=b}
N 20 0 140 0 {lab=vss}
C {ipin.sym} -140 0 0 0 {name=p1 lab=gate}
C {iopin.sym} 140 -100 0 0 {name=p2 lab=a}
C {iopin.sym} 140 100 0 0 {name=p3 lab=b}
C {iopin.sym} 140 0 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.42
W=1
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
T {W=1: Ron C far under 100 ns on 0.4 pF; L=0.42 is the shortest lvt length the models take} 40 40 0 0 0.2 0.2 {}
