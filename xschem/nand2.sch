v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NAND for the line selects} -160 -300 0 0 0.3 0.3 {}
N -160 -220 160 -220 {lab=vdd}
N 20 -150 20 -220 {lab=vdd}
N 160 -150 160 -220 {lab=vdd}
N -160 220 20 220 {lab=vss}
N 20 170 20 220 {lab=vss}
N -160 -40 -60 -40 {lab=a}
N -20 -120 -60 -120 {lab=a}
N -60 -120 -60 -40 {lab=a}
N -60 -40 -60 40 {lab=a}
N -60 40 -20 40 {lab=a}
N -160 140 -20 140 {lab=b}
N 200 -120 240 -120 {lab=b}
N 20 -90 20 -60 {lab=out}
N 20 -60 160 -60 {lab=out}
N 160 -60 160 -90 {lab=out}
N 160 -60 300 -60 {lab=out}
N 20 -60 20 10 {lab=out}
N 20 70 20 110 {lab=stack}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -160 140 0 0 {name=p2 lab=b}
C {opin.sym} 300 -60 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -220 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 220 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 240 -120 0 1 {name=l1 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M1
L=0.5
W=6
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
C {lab_pin.sym} 20 40 0 1 {name=l2 lab=vss}
T {stacked pair, twice
the inverter width} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 140 0 0 {name=M2
L=0.5
W=6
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
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=vss}
T {stacked pair, twice
the inverter width} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M3
L=0.42
W=2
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
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=vdd}
T {L=0.42 trades ff_hot leakage
for speed at ss_cold} -140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -120 0 1 {name=M4
L=0.42
W=2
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
C {lab_pin.sym} 160 -120 0 0 {name=l5 lab=vdd}
T {L=0.42 trades ff_hot leakage
for speed at ss_cold} 120 -200 0 0 0.2 0.2 {}
