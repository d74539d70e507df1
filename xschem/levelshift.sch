v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=in}
C {opin.sym} -300 -470 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -440 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=vdd_test}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=vss}
T {0.5 V to 1.8 V level shifter with a self-cutting Wilson mirror} -300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=in_bar}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {0.5 V logic length, p wider for the weak lvt pfet} -150 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=in_bar}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {0.5 V logic length} -150 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M3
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
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {about 0.1 uA at 0.45 V ss 0 C sets the rising edge} 150 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4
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
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=shifted}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=in_bar}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {matches M3, pulls shifted down} 450 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M5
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
C {lab_pin.sym} 320 -430 0 1 {name=l17 lab=vdd_test}
C {lab_pin.sym} 280 -400 0 0 {name=l18 lab=mirror_gate}
C {lab_pin.sym} 320 -370 0 1 {name=l19 lab=mirror_gate}
C {lab_pin.sym} 320 -400 0 1 {name=l20 lab=vdd_test}
T {diode, lvt so that two pfets stack under 1.62 V} 150 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -250 0 0 {name=M6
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
C {lab_pin.sym} 170 -280 0 1 {name=l21 lab=vdd_test}
C {lab_pin.sym} 130 -250 0 0 {name=l22 lab=mirror_gate}
C {lab_pin.sym} 170 -220 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 170 -250 0 1 {name=l24 lab=vdd_test}
T {copies M5 into mirror, cuts M7 once shifted falls} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M7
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
C {lab_pin.sym} 620 -280 0 1 {name=l25 lab=mirror_gate}
C {lab_pin.sym} 580 -250 0 0 {name=l26 lab=mirror}
C {lab_pin.sym} 620 -220 0 1 {name=l27 lab=shifted}
C {lab_pin.sym} 620 -250 0 1 {name=l28 lab=vdd_test}
T {regular vt, so it blocks leakage once mirror is high} 450 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M9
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
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=vdd_test}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=shifted}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=shifted_bar}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=vdd_test}
T {long, because shifted rests a little below vdd_test} 750 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M8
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
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=shifted_bar}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=shifted}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {only drives M10 and M11} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M11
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
C {lab_pin.sym} 1220 -230 0 1 {name=l37 lab=vdd_test}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=shifted_bar}
C {lab_pin.sym} 1220 -170 0 1 {name=l39 lab=out}
C {lab_pin.sym} 1220 -200 0 1 {name=l40 lab=vdd_test}
T {L 0.5 to keep leakage low at ff 70 C} 1050 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M10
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
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=shifted_bar}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=vss}
T {drives one controller input} 1050 50 0 0 0.2 0.2 {}
