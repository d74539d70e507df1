v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.5 V to 1.8 V level shifter with a self-cutting Wilson mirror} -600 -500 0 0 0.3 0.3 {}
N -600 -400 1120 -400 {lab=vdd_test}
N -600 100 1120 100 {lab=vss}
N -600 -170 -380 -170 {lab=vdd}
N -380 -170 -380 -130 {lab=vdd}
N -600 -50 -460 -50 {lab=in}
N -420 -100 -460 -100 {lab=in}
N -460 -100 -460 -50 {lab=in}
N -460 -50 -460 0 {lab=in}
N -460 0 -420 0 {lab=in}
N -380 -70 -380 -50 {lab=in_bar}
N -380 -50 -380 -30 {lab=in_bar}
N -380 -50 240 -50 {lab=in_bar}
N 240 -50 240 0 {lab=in_bar}
N 240 0 280 0 {lab=in_bar}
N -380 30 -380 100 {lab=vss}
N 0 0 40 0 {lab=in}
N 80 -330 80 -400 {lab=vdd_test}
N 80 -270 80 -160 {lab=mirror}
N 80 -160 80 -30 {lab=mirror}
N 80 -160 280 -160 {lab=mirror}
N 80 30 80 100 {lab=vss}
N 120 -300 200 -300 {lab=mirror_gate}
N 200 -300 280 -300 {lab=mirror_gate}
N 200 -240 200 -300 {lab=mirror_gate}
N 320 -240 200 -240 {lab=mirror_gate}
N 320 -270 320 -240 {lab=mirror_gate}
N 320 -240 320 -190 {lab=mirror_gate}
N 320 -330 320 -400 {lab=vdd_test}
N 320 -130 320 -80 {lab=shifted}
N 320 -80 320 -30 {lab=shifted}
N 320 -80 660 -80 {lab=shifted}
N 320 30 320 100 {lab=vss}
N 680 -100 660 -100 {lab=shifted}
N 660 -100 660 -80 {lab=shifted}
N 660 -80 660 0 {lab=shifted}
N 660 0 680 0 {lab=shifted}
N 720 -130 720 -400 {lab=vdd_test}
N 720 -70 720 -50 {lab=shifted_bar}
N 720 -50 720 -30 {lab=shifted_bar}
N 720 -50 1060 -50 {lab=shifted_bar}
N 720 30 720 100 {lab=vss}
N 1080 -100 1060 -100 {lab=shifted_bar}
N 1060 -100 1060 -50 {lab=shifted_bar}
N 1060 -50 1060 0 {lab=shifted_bar}
N 1060 0 1080 0 {lab=shifted_bar}
N 1120 -130 1120 -400 {lab=vdd_test}
N 1120 -70 1120 -50 {lab=out}
N 1120 -50 1120 -30 {lab=out}
N 1120 -50 1260 -50 {lab=out}
N 1120 30 1120 100 {lab=vss}
C {ipin.sym} -600 -50 0 0 {name=p1 lab=in}
C {opin.sym} 1260 -50 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -170 0 1 {name=p3 lab=vdd}
C {iopin.sym} -600 -400 0 1 {name=p4 lab=vdd_test}
C {iopin.sym} -600 100 0 1 {name=p5 lab=vss}
C {lab_wire.sym} -200 -50 0 0 {name=l13 lab=in_bar}
C {lab_wire.sym} 180 -160 0 0 {name=l14 lab=mirror}
C {lab_wire.sym} 260 -240 0 0 {name=l15 lab=mirror_gate}
C {lab_wire.sym} 500 -80 0 0 {name=l16 lab=shifted}
C {lab_wire.sym} 880 -50 0 0 {name=l17 lab=shifted_bar}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -100 0 0 {name=M2
L=0.5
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
C {lab_pin.sym} -380 -100 0 1 {name=l1 lab=vdd}
T {0.5 V logic length, p wider
for the weak lvt pfet} -270 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M1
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
C {lab_pin.sym} -380 0 0 1 {name=l2 lab=vss}
T {0.5 V logic length} -270 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 0 0 0 {name=M3
L=0.5
W=4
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
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 0 0 0 0 {name=l4 lab=in}
T {about 0.1 uA at 0.45 V ss 0 C
sets the rising edge} 100 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4
L=0.5
W=4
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
C {lab_pin.sym} 320 0 0 1 {name=l5 lab=vss}
T {matches M3, pulls shifted down} 340 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M5
L=1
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
C {lab_pin.sym} 320 -300 0 1 {name=l6 lab=vdd_test}
T {diode, lvt so that two pfets
stack under 1.62 V} 430 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -300 0 1 {name=M6
L=1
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
C {lab_pin.sym} 80 -300 0 0 {name=l7 lab=vdd_test}
T {copies M5 into mirror,
cuts M7 once shifted falls} -120 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=vdd_test}
T {regular vt, so it blocks
leakage once mirror is high} 430 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M9
L=2
W=0.42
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
C {lab_pin.sym} 720 -100 0 1 {name=l9 lab=vdd_test}
T {long, because shifted rests
a little below vdd_test} 830 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M8
L=0.5
W=0.42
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
C {lab_pin.sym} 720 0 0 1 {name=l10 lab=vss}
T {only drives M10 and M11} 830 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M11
L=0.5
W=0.84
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
C {lab_pin.sym} 1120 -100 0 1 {name=l11 lab=vdd_test}
T {L 0.5 to keep leakage
low at ff 70 C} 1230 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M10
L=0.5
W=0.42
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
C {lab_pin.sym} 1120 0 0 1 {name=l12 lab=vss}
T {drives one controller input} 1230 10 0 0 0.2 0.2 {}
