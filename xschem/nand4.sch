v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input NAND that starts each early phase} -160 -380 0 0 0.3 0.3 {}
T {Input a sits nearest the output.} -160 -350 0 0 0.2 0.2 {}
N -160 -300 440 -300 {lab=vdd}
N 20 -250 20 -300 {lab=vdd}
N 160 -250 160 -300 {lab=vdd}
N 300 -250 300 -300 {lab=vdd}
N 440 -250 440 -300 {lab=vdd}
N -160 360 20 360 {lab=vss}
N 20 290 20 360 {lab=vss}
N 20 -190 20 -140 {lab=out}
N 160 -190 160 -140 {lab=out}
N 300 -190 300 -140 {lab=out}
N 440 -190 440 -140 {lab=out}
N 20 -140 160 -140 {lab=out}
N 160 -140 300 -140 {lab=out}
N 300 -140 440 -140 {lab=out}
N 440 -140 560 -140 {lab=out}
N 20 -140 20 -70 {lab=out}
N 20 -10 20 30 {lab=stack1}
N 20 90 20 130 {lab=stack2}
N 20 190 20 230 {lab=stack3}
N -160 -40 -20 -40 {lab=a}
N -160 60 -20 60 {lab=b}
N -160 160 -20 160 {lab=c}
N -160 260 -20 260 {lab=d}
N -20 -220 -50 -220 {lab=a}
N 120 -220 90 -220 {lab=b}
N 260 -220 230 -220 {lab=c}
N 400 -220 370 -220 {lab=d}
C {ipin.sym} -160 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -160 60 0 0 {name=p2 lab=b}
C {ipin.sym} -160 160 0 0 {name=p3 lab=c}
C {ipin.sym} -160 260 0 0 {name=p4 lab=d}
C {opin.sym} 560 -140 0 0 {name=p5 lab=out}
C {iopin.sym} -160 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 360 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -50 -220 0 0 {name=l1 lab=a}
C {lab_pin.sym} 90 -220 0 0 {name=l2 lab=b}
C {lab_pin.sym} 230 -220 0 0 {name=l3 lab=c}
C {lab_pin.sym} 370 -220 0 0 {name=l4 lab=d}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=M1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -40 0 1 {name=l5 lab=vss}
T {series stack} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M2
L=0.5
W=12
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
C {lab_pin.sym} 20 60 0 1 {name=l6 lab=vss}
T {series stack} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=M3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=vss}
T {series stack} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=M4
L=0.5
W=12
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
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {series stack} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=M5
L=0.42
W=0.84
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
C {lab_pin.sym} 20 -220 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -220 0 0 {name=M6
L=0.42
W=0.84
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
C {lab_pin.sym} 160 -220 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -220 0 0 {name=M7
L=0.42
W=0.84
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
C {lab_pin.sym} 300 -220 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -220 0 0 {name=M8
L=0.42
W=0.84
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
C {lab_pin.sym} 440 -220 0 1 {name=l12 lab=vdd}
T {pull-ups: L=0.42 trades ff_hot leakage for speed at ss_cold} 120 -110 0 0 0.2 0.2 {}
