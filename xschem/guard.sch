v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlap guard: a starved ramp with its own sense inverter} -160 -300 0 0 0.3 0.3 {}
T {The ramp falls from vdd through a copy of the vbn diode once the boosted gate node of the line turns the switch on.
The copy sits on the ramp and the switch below it, so the switch's node no longer shares its charge onto the ramp.
The sense inverter trips near vdd/2 plus an offset that grows at ff_hot, and drives the NAND4 input itself.} -160 -270 0 0 0.2 0.2 {}
N -160 -180 20 -180 {lab=vdd}
N 20 -130 20 -180 {lab=vdd}
N -160 240 140 240 {lab=vss}
N 20 190 20 240 {lab=vss}
N 140 50 140 240 {lab=vss}
N -160 -100 -20 -100 {lab=in}
N -160 40 -20 40 {lab=vbn}
N -160 160 -20 160 {lab=trigger}
N 20 -70 20 -30 {lab=ramp}
N 20 -30 20 10 {lab=ramp}
N 20 -30 140 -30 {lab=ramp}
N 140 -30 140 -10 {lab=ramp}
N 140 -30 320 -30 {lab=ramp}
N 320 -30 440 -30 {lab=ramp}
N 320 -30 320 10 {lab=ramp}
N 20 70 20 100 {lab=source}
N 20 100 20 130 {lab=source}
N 20 100 320 100 {lab=source}
N 320 70 320 100 {lab=source}
N 520 -30 640 -30 {lab=out}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=in}
C {ipin.sym} -160 160 0 0 {name=p2 lab=trigger}
C {opin.sym} 640 -30 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -180 0 1 {name=p4 lab=vdd}
C {ipin.sym} -160 40 0 0 {name=p5 lab=vbn}
C {iopin.sym} -160 240 0 1 {name=p6 lab=vss}
C {lab_wire.sym} 230 -30 0 0 {name=l1 lab=ramp}
C {lab_wire.sym} 170 100 0 0 {name=l2 lab=source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=Mprecharge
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
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
T {precharges the ramp while the line is high;
leaks far less than the copy at ff_hot} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=Mcopy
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
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=vss}
T {W=5 copies the W=5 L=1 vbn diode;
L=copy_l sets the ramp current} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=Mswitch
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
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=vss}
T {gate at 2 VDD; below the copy,
so its kick stays off the ramp} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 40 0 0 {name=Mfeedback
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
C {lab_pin.sym} 320 40 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l7 lab=out}
T {as wide as the switch: snaps the
ramp through the trip point once out
rises, and lets go with the switch} 340 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 20 0 0 {name=C1 W=cap L=cap MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cap x cap um sets the delay} 160 10 0 0 0.2 0.2 {}
C {inverter.sym} 480 -30 0 0 {name=xsense wn=2 wp=8 lp=0.42}
C {lab_pin.sym} 480 -70 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 480 10 0 0 {name=l9 lab=vss}
T {wp=8 drives the NAND4 input
fast at ss_cold, where the
PMOS is weak near the trip point} 440 40 0 0 0.2 0.2 {}
