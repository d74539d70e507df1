v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tripler for one boosted line} -300 -620 0 0 0.3 0.3 {}
T {The first capacitor kicks the second one's bottom plate to 2 VDD, so the line reaches about 3 VDD less charge sharing.
A small doubler (hold) drives the output-stage gates to 2 VDD while the line is low, which keeps the lvt pull-downs fast
at ss_cold and the PMOS gates above their sources.} -300 -580 0 0 0.2 0.2 {}
T {The select falls before the hold kick rises and rises after it falls,
so the hold's self-gated precharge device is off while the hold is kicked up,
and the gates follow the hold down when it is kicked down.} 300 -500 0 0 0.2 0.2 {}
T {The first kick waits for the pull-down gates
to fall, so no pull-down fights it.} 1040 -500 0 0 0.2 0.2 {}
N -300 -400 1720 -400 {lab=vdd}
N -300 300 1720 300 {lab=vss}
N 20 -130 20 -400 {lab=vdd}
N 20 90 20 300 {lab=vss}
N -20 -100 -40 -100 {lab=enable_b}
N -40 -100 -40 -20 {lab=enable_b}
N -40 -20 -40 60 {lab=enable_b}
N -40 60 -20 60 {lab=enable_b}
N -300 -20 -40 -20 {lab=enable_b}
N 20 -70 20 -20 {lab=enable}
N 20 -20 20 30 {lab=enable}
N 20 -20 160 -20 {lab=enable}
N 220 -130 220 -400 {lab=vdd}
N 220 90 220 300 {lab=vss}
N 180 -100 160 -100 {lab=enable}
N 160 -100 160 -20 {lab=enable}
N 160 -20 160 60 {lab=enable}
N 160 60 180 60 {lab=enable}
N 220 -70 220 -20 {lab=hold_kick}
N 220 -20 220 30 {lab=hold_kick}
N 220 -20 340 -20 {lab=hold_kick}
N 340 -20 340 -120 {lab=hold_kick}
N 340 -120 380 -120 {lab=hold_kick}
N 420 -270 420 -400 {lab=vdd}
N 420 -210 420 -150 {lab=select_stack}
N 420 -90 420 -20 {lab=select}
N 420 -20 420 30 {lab=select}
N 420 -20 520 -20 {lab=select}
N 520 -20 520 30 {lab=select}
N 520 -20 740 -20 {lab=select}
N 420 90 420 300 {lab=vss}
N 520 90 520 300 {lab=vss}
N 380 -240 340 -240 {lab=enable_b}
N 380 60 340 60 {lab=enable_b}
N 560 60 600 60 {lab=hold_kick}
N 820 -270 820 -240 {lab=hold}
N 820 -240 820 -150 {lab=hold}
N 820 -240 680 -240 {lab=hold}
N 680 -240 680 -230 {lab=hold}
N 680 -170 680 -140 {lab=hold_kick}
N 820 -330 820 -400 {lab=vdd}
N 820 -90 820 -20 {lab=gate}
N 820 -20 820 30 {lab=gate}
N 820 -20 900 -20 {lab=gate}
N 900 -20 900 -300 {lab=gate}
N 900 -300 860 -300 {lab=gate}
N 900 -20 960 -20 {lab=gate}
N 780 -120 740 -120 {lab=select}
N 740 -120 740 -20 {lab=select}
N 740 -20 740 60 {lab=select}
N 740 60 780 60 {lab=select}
N 820 90 820 300 {lab=vss}
N 1120 -270 1120 -400 {lab=vdd}
N 1120 -210 1120 -150 {lab=kick_stack}
N 1120 -90 1120 -20 {lab=kick}
N 1120 -20 1120 30 {lab=kick}
N 1120 -20 1240 -20 {lab=kick}
N 1240 -20 1240 -100 {lab=kick}
N 1120 90 1120 300 {lab=vss}
N 1080 -240 1040 -240 {lab=hold_kick}
N 1080 -120 1040 -120 {lab=gate}
N 1080 60 1040 60 {lab=hold_kick}
N 1420 -270 1420 -200 {lab=first}
N 1420 -200 1420 -150 {lab=first}
N 1420 -200 1240 -200 {lab=first}
N 1240 -200 1240 -160 {lab=first}
N 1420 -330 1420 -400 {lab=vdd}
N 1420 -90 1420 -20 {lab=drive}
N 1420 -20 1420 30 {lab=drive}
N 1420 -20 1500 -20 {lab=drive}
N 1500 -20 1500 -300 {lab=drive}
N 1500 -300 1460 -300 {lab=drive}
N 1500 -20 1540 -20 {lab=drive}
N 1540 -20 1540 -100 {lab=drive}
N 1420 90 1420 300 {lab=vss}
N 1380 -120 1340 -120 {lab=gate}
N 1340 -120 1340 -20 {lab=gate}
N 1340 -20 1340 60 {lab=gate}
N 1340 60 1380 60 {lab=gate}
N 1340 -20 1300 -20 {lab=gate}
N 1720 -270 1720 -200 {lab=second}
N 1720 -200 1720 -150 {lab=second}
N 1720 -200 1540 -200 {lab=second}
N 1540 -200 1540 -160 {lab=second}
N 1720 -330 1720 -400 {lab=vdd}
N 1720 -90 1720 -20 {lab=out}
N 1720 -20 1720 30 {lab=out}
N 1720 -20 1800 -20 {lab=out}
N 1800 -20 1800 -300 {lab=out}
N 1800 -300 1760 -300 {lab=out}
N 1800 -20 1900 -20 {lab=out}
N 1720 90 1720 300 {lab=vss}
N 1680 -120 1640 -120 {lab=gate}
N 1640 -120 1640 -20 {lab=gate}
N 1640 -20 1640 60 {lab=gate}
N 1640 60 1680 60 {lab=gate}
N 1640 -20 1610 -20 {lab=gate}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=enable_b}
C {opin.sym} 1900 -20 0 0 {name=p2 lab=out}
C {opin.sym} 1900 100 0 0 {name=p3 lab=gate}
C {iopin.sym} -300 -400 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p5 lab=vss}
C {lab_wire.sym} 90 -20 0 0 {name=l1 lab=enable}
C {lab_wire.sym} 280 -20 0 0 {name=l2 lab=hold_kick}
C {lab_pin.sym} 340 -240 0 0 {name=l3 lab=enable_b}
C {lab_pin.sym} 340 60 0 0 {name=l4 lab=enable_b}
C {lab_pin.sym} 600 60 0 1 {name=l5 lab=hold_kick}
C {lab_wire.sym} 620 -20 0 0 {name=l6 lab=select}
C {lab_wire.sym} 760 -240 0 0 {name=l7 lab=hold}
C {lab_pin.sym} 680 -140 0 0 {name=l8 lab=hold_kick}
C {lab_pin.sym} 960 -20 0 1 {name=l9 lab=gate}
C {lab_pin.sym} 1040 -240 0 0 {name=l10 lab=hold_kick}
C {lab_pin.sym} 1040 -120 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 1040 60 0 0 {name=l12 lab=hold_kick}
C {lab_wire.sym} 1180 -20 0 0 {name=l13 lab=kick}
C {lab_wire.sym} 1300 -200 0 0 {name=l14 lab=first}
C {lab_pin.sym} 1300 -20 0 0 {name=l15 lab=gate}
C {lab_wire.sym} 1600 -200 0 0 {name=l16 lab=second}
C {lab_pin.sym} 1610 -20 0 0 {name=l17 lab=gate}
C {lab_wire.sym} 1440 -20 0 0 {name=l18 lab=drive}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M1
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
C {lab_pin.sym} 20 60 0 1 {name=l19 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M2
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
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vdd}
T {L=0.42 trades ff_hot
leakage for speed
at ss_cold} -60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=M3
L=0.5
W=8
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
C {lab_pin.sym} 220 60 0 1 {name=l21 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} 140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=M4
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
C {lab_pin.sym} 220 -100 0 1 {name=l22 lab=vdd}
T {L=0.42 trades ff_hot
leakage for speed
at ss_cold} 140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -240 0 0 {name=M5
L=0.42
W=6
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
C {lab_pin.sym} 1120 -240 0 1 {name=l23 lab=vdd}
T {drives the first
capacitor} 1130 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -120 0 0 {name=M6
L=0.42
W=6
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
C {lab_pin.sym} 1120 -120 0 1 {name=l24 lab=vdd}
T {off until the
gates fall} 1130 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 0 {name=M7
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
C {lab_pin.sym} 1120 60 0 1 {name=l25 lab=vss}
T {kick falls with
the hold kick} 1060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=M8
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
C {lab_pin.sym} 420 60 0 1 {name=l26 lab=vss}
T {stacked pair, twice
the inverter width} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 60 0 1 {name=M9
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
C {lab_pin.sym} 520 60 0 0 {name=l27 lab=vss}
T {stacked pair, twice
the inverter width} 500 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -240 0 0 {name=M10
L=0.42
W=3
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
C {lab_pin.sym} 420 -240 0 1 {name=l28 lab=vdd}
T {stacked pair, twice
the inverter width} 440 -335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -120 0 0 {name=M11
L=0.42
W=3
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
C {lab_pin.sym} 420 -120 0 1 {name=l29 lab=vdd}
T {stacked pair, twice
the inverter width} 440 -192 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 0 0 {name=C1 W=9 L=9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {9 x 9, four times
the gate load} 560 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -300 2 0 {name=M12
L=0.75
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
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=hold}
T {precharge, low leakage
while boosted} 920 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -120 0 0 {name=M13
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
C {lab_pin.sym} 820 -120 0 1 {name=l31 lab=hold}
T {well on the
boosted node} 830 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 60 0 0 {name=M14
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
C {lab_pin.sym} 820 60 0 1 {name=l32 lab=vss}
T {clears the gates before
the first kick lands
at tt and ff} 760 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -130 0 0 {name=C2 W=cap L=cap MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cap x cap, about ten
times the line load} 1245 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -300 2 0 {name=M15
L=0.75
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
C {lab_pin.sym} 1420 -300 0 0 {name=l33 lab=first}
T {precharge, low leakage
while boosted} 1520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=M16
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
C {lab_pin.sym} 1420 -120 0 1 {name=l34 lab=first}
T {well on the
boosted node} 1430 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 60 0 0 {name=M17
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
C {lab_pin.sym} 1420 60 0 1 {name=l35 lab=vss}
T {gate at 2 VDD
when off} 1360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -130 0 0 {name=C3 W=cap L=cap MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {cap x cap, about ten
times the line load} 1545 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -300 2 0 {name=M18
L=0.75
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
C {lab_pin.sym} 1720 -300 0 0 {name=l36 lab=second}
T {precharge, low leakage
while boosted} 1820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -120 0 0 {name=M19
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
C {lab_pin.sym} 1720 -120 0 1 {name=l37 lab=second}
T {well on the
boosted node} 1730 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 60 0 0 {name=M20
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
C {lab_pin.sym} 1720 60 0 1 {name=l38 lab=vss}
T {gate at 2 VDD
when off} 1660 110 0 0 0.2 0.2 {}
