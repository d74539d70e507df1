v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR for the clock logic} -160 -340 0 0 0.3 0.3 {}
N -160 -260 20 -260 {lab=vdd}
N 20 -210 20 -260 {lab=vdd}
N -160 240 140 240 {lab=vss}
N 20 110 20 240 {lab=vss}
N 140 110 140 240 {lab=vss}
N -160 -180 -60 -180 {lab=a}
N -60 -180 -20 -180 {lab=a}
N -60 -180 -60 80 {lab=a}
N -60 80 -20 80 {lab=a}
N -160 -60 -20 -60 {lab=b}
N 180 80 220 80 {lab=b}
N 20 -150 20 -90 {lab=stack}
N 20 -30 20 0 {lab=out}
N 20 0 20 50 {lab=out}
N 20 0 140 0 {lab=out}
N 140 0 140 50 {lab=out}
N 140 0 280 0 {lab=out}
C {ipin.sym} -160 -180 0 0 {name=p1 lab=a}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=b}
C {opin.sym} 280 0 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -260 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 220 80 0 1 {name=l1 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=M1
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
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} -40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 80 0 1 {name=M2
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
C {lab_pin.sym} 140 80 0 0 {name=l3 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} 120 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M3
L=0.42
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
C {lab_pin.sym} 20 -180 0 1 {name=l4 lab=vdd}
T {stacked pair, twice the inverter width} 60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -60 0 0 {name=M4
L=0.42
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
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=vdd}
T {stacked pair, twice the inverter width} 60 -80 0 0 0.2 0.2 {}
