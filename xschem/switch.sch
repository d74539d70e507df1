v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=gate}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=a}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=b}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
T {Switch} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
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
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=b}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
T {W=1: Ron C well under 100 ns on 0.4 pF} -40 -50 0 0 0.2 0.2 {}
