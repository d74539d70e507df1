v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter for the 0.5 V clock logic} -120 -200 0 0 0.3 0.3 {}
N -120 -120 20 -120 {lab=vdd}
N 20 -120 20 -90 {lab=vdd}
N -120 120 20 120 {lab=vss}
N 20 90 20 120 {lab=vss}
N -120 0 -40 0 {lab=in}
N -20 -60 -40 -60 {lab=in}
N -40 -60 -40 0 {lab=in}
N -40 0 -40 60 {lab=in}
N -40 60 -20 60 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 120 0 {lab=out}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 120 0 0 0 {name=p2 lab=out}
C {iopin.sym} -120 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -120 120 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1
L=0.5
W=wn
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
C {lab_pin.sym} 20 60 0 1 {name=l1 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} 130 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M2
L=lp
W=wp
nf=1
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
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
T {lp is 0.35 for the edge that matters at ss_cold,
0.42 to trade ff_hot leakage for speed at ss_cold,
0.5 to keep PMOS leakage low at ff_hot} 130 -80 0 0 0.2 0.2 {}
