v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current-starved delay with a slow falling edge} -160 -280 0 0 0.3 0.3 {}
T {The pull-down is a copy of the vbn diode, switched on by the boosted gate node of the line
whose turn-off starts the delay. The delay so counts from the line itself, and the switch
passes the copy's current with no drop at ss_cold.} -160 -250 0 0 0.2 0.2 {}
N -160 -180 20 -180 {lab=vdd}
N 20 -130 20 -180 {lab=vdd}
N -160 240 140 240 {lab=vss}
N 20 190 20 240 {lab=vss}
N 140 50 140 240 {lab=vss}
N -160 -100 -20 -100 {lab=in}
N -160 40 -20 40 {lab=trigger}
N -160 160 -20 160 {lab=vbn}
N 20 -70 20 -30 {lab=out}
N 20 -30 20 10 {lab=out}
N 20 -30 140 -30 {lab=out}
N 140 -30 140 -10 {lab=out}
N 140 -30 260 -30 {lab=out}
N 20 70 20 130 {lab=source}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -160 40 0 0 {name=p2 lab=trigger}
C {opin.sym} 260 -30 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -180 0 1 {name=p4 lab=vdd}
C {ipin.sym} -160 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -160 240 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1
L=0.5
W=1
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
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
T {leaks far less than the
pull-down at ff_hot} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=M2
L=0.5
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
C {lab_pin.sym} 20 40 0 1 {name=l2 lab=vss}
T {gate at 2 VDD} -100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M3
L=copy_l
W=5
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
C {lab_pin.sym} 20 160 0 1 {name=l3 lab=vss}
T {W=5 copies the W=5 L=1 vbn diode;
copy_l is 1 for its 100 nA, or 4 for
30% more current at ss_cold than at ff_hot,
which offsets the slow sense there} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 20 0 0 {name=C1 W=cap L=cap MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cap x cap um sets the delay} 160 10 0 0 0.2 0.2 {}
