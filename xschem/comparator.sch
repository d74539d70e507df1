v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM with a boosted tail and latch supply, and a NOR latch that holds q through the reset} -1260 -440 0 0 0.3 0.3 {}
T {The latch PMOS run from the boosted node, because a latch held within VDD takes microseconds to regenerate at ss_cold.
The reset devices take the boosted clock on their gates, so they stay off while an output sits above VDD.} -1260 -400 0 0 0.2 0.2 {}
T {Booster} -1200 -360 0 0 0.3 0.3 {}
T {StrongARM} -80 -360 0 0 0.3 0.3 {}
T {Latch} 1000 -360 0 0 0.3 0.3 {}
N -1260 -300 1820 -300 {lab=vdd}
N -1260 260 1820 260 {lab=vss}
N -1260 0 -1140 0 {lab=clk}
N -1120 -60 -1140 -60 {lab=clk}
N -1140 -60 -1140 0 {lab=clk}
N -1140 0 -1140 60 {lab=clk}
N -1140 60 -1120 60 {lab=clk}
N -1080 -90 -1080 -300 {lab=vdd}
N -1080 -30 -1080 0 {lab=clk_b}
N -1080 0 -1080 30 {lab=clk_b}
N -1080 0 -1000 0 {lab=clk_b}
N -1080 90 -1080 260 {lab=vss}
N -980 -60 -1000 -60 {lab=clk_b}
N -1000 -60 -1000 0 {lab=clk_b}
N -1000 0 -1000 60 {lab=clk_b}
N -1000 60 -980 60 {lab=clk_b}
N -940 -90 -940 -300 {lab=vdd}
N -940 -30 -940 0 {lab=clk_kick}
N -940 0 -940 30 {lab=clk_kick}
N -940 0 -840 0 {lab=clk_kick}
N -940 90 -940 260 {lab=vss}
N -840 -60 -840 -120 {lab=boost}
N -840 -120 -740 -120 {lab=boost}
N -740 -120 -640 -120 {lab=boost}
N -740 -150 -740 -120 {lab=boost}
N -740 -210 -740 -300 {lab=vdd}
N -780 -180 -820 -180 {lab=tail_gate}
N -640 -90 -640 -120 {lab=boost}
N -680 -60 -700 -60 {lab=clk_b}
N -700 -60 -700 0 {lab=clk_b}
N -700 0 -700 60 {lab=clk_b}
N -700 60 -680 60 {lab=clk_b}
N -700 0 -740 0 {lab=clk_b}
N -640 -30 -640 0 {lab=tail_gate}
N -640 0 -640 30 {lab=tail_gate}
N -640 0 -440 0 {lab=tail_gate}
N -640 90 -640 260 {lab=vss}
N 0 230 0 260 {lab=vss}
N -40 200 -80 200 {lab=tail_gate}
N 0 150 0 170 {lab=tail}
N -100 150 0 150 {lab=tail}
N 0 150 100 150 {lab=tail}
N -100 130 -100 150 {lab=tail}
N 100 130 100 150 {lab=tail}
N -140 100 -180 100 {lab=inp}
N 140 100 180 100 {lab=inn}
N -100 10 -100 30 {lab=drain_p}
N -100 30 -100 70 {lab=drain_p}
N 100 10 100 30 {lab=drain_n}
N 100 30 100 70 {lab=drain_n}
N -100 -130 -100 -110 {lab=out_p}
N -100 -110 -100 -90 {lab=out_p}
N -100 -90 -100 -50 {lab=out_p}
N 100 -130 100 -110 {lab=out_n}
N 100 -110 100 -70 {lab=out_n}
N 100 -70 100 -50 {lab=out_n}
N -60 -160 -40 -160 {lab=out_n}
N -40 -160 -40 -70 {lab=out_n}
N -40 -70 -40 -20 {lab=out_n}
N -40 -20 -60 -20 {lab=out_n}
N 60 -160 40 -160 {lab=out_p}
N 40 -160 40 -90 {lab=out_p}
N 40 -90 40 -20 {lab=out_p}
N 40 -20 60 -20 {lab=out_p}
N -100 -90 40 -90 {lab=out_p}
N 100 -70 -40 -70 {lab=out_n}
N -100 -190 -100 -240 {lab=boost}
N 100 -190 100 -240 {lab=boost}
N -100 -240 0 -240 {lab=boost}
N 0 -240 100 -240 {lab=boost}
N -260 -170 -260 -300 {lab=vdd}
N -260 -110 -100 -110 {lab=out_p}
N -300 -140 -340 -140 {lab=tail_gate}
N 260 -170 260 -300 {lab=vdd}
N 260 -110 100 -110 {lab=out_n}
N 300 -140 340 -140 {lab=tail_gate}
N -400 -30 -400 -300 {lab=vdd}
N -400 30 -100 30 {lab=drain_p}
N 400 -30 400 -300 {lab=vdd}
N 400 30 100 30 {lab=drain_n}
N 440 0 480 0 {lab=tail_gate}
N 760 -60 740 -60 {lab=out_n}
N 740 -60 740 0 {lab=out_n}
N 740 0 740 60 {lab=out_n}
N 740 60 760 60 {lab=out_n}
N 740 0 700 0 {lab=out_n}
N 800 -90 800 -300 {lab=vdd}
N 800 -30 800 0 {lab=reset}
N 800 0 800 30 {lab=reset}
N 800 90 800 260 {lab=vss}
N 800 0 880 0 {lab=reset}
N 900 -60 880 -60 {lab=reset}
N 880 -60 880 0 {lab=reset}
N 880 0 880 60 {lab=reset}
N 880 60 900 60 {lab=reset}
N 940 -210 940 -300 {lab=vdd}
N 940 -150 940 -90 {lab=q_stack}
N 940 -30 940 0 {lab=q}
N 940 0 940 30 {lab=q}
N 940 0 1080 0 {lab=q}
N 1080 0 1080 30 {lab=q}
N 940 90 940 260 {lab=vss}
N 1080 90 1080 260 {lab=vss}
N 980 -180 1140 -180 {lab=q_b}
N 1140 -180 1140 -100 {lab=q_b}
N 1140 -100 1140 60 {lab=q_b}
N 1120 60 1140 60 {lab=q_b}
N 1080 0 1200 0 {lab=q}
N 1360 -180 1200 -180 {lab=q}
N 1200 -180 1200 0 {lab=q}
N 1200 0 1200 60 {lab=q}
N 1200 60 1220 60 {lab=q}
N 1260 0 1260 -100 {lab=q_b}
N 1260 -100 1140 -100 {lab=q_b}
N 1260 0 1260 30 {lab=q_b}
N 1260 90 1260 260 {lab=vss}
N 1400 -210 1400 -300 {lab=vdd}
N 1400 -150 1400 -90 {lab=q_b_stack}
N 1400 -30 1400 0 {lab=q_b}
N 1400 0 1400 30 {lab=q_b}
N 1260 0 1400 0 {lab=q_b}
N 1400 90 1400 260 {lab=vss}
N 1440 -60 1460 -60 {lab=set}
N 1460 -60 1460 0 {lab=set}
N 1460 0 1460 60 {lab=set}
N 1460 60 1440 60 {lab=set}
N 1460 0 1580 0 {lab=set}
N 1580 -90 1580 -300 {lab=vdd}
N 1580 -30 1580 0 {lab=set}
N 1580 0 1580 30 {lab=set}
N 1580 90 1580 260 {lab=vss}
N 1620 -60 1640 -60 {lab=out_p}
N 1640 -60 1640 0 {lab=out_p}
N 1640 0 1640 60 {lab=out_p}
N 1640 60 1620 60 {lab=out_p}
N 1640 0 1680 0 {lab=out_p}
C {ipin.sym} -1260 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -1260 140 0 0 {name=p2 lab=inn}
C {ipin.sym} -1260 0 0 0 {name=p3 lab=clk}
C {opin.sym} 1820 -200 0 0 {name=p4 lab=q}
C {iopin.sym} -1260 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1260 260 0 1 {name=p6 lab=vss}
C {lab_wire.sym} -1040 0 0 0 {name=l1 lab=clk_b}
C {lab_wire.sym} -890 0 0 0 {name=l2 lab=clk_kick}
C {lab_wire.sym} -800 -120 0 0 {name=l3 lab=boost}
C {lab_pin.sym} -820 -180 0 0 {name=l4 lab=tail_gate}
C {lab_pin.sym} -740 0 0 0 {name=l57 lab=clk_b}
C {lab_wire.sym} -580 0 0 0 {name=l5 lab=tail_gate}
C {lab_wire.sym} -50 -240 0 0 {name=l6 lab=boost}
C {lab_wire.sym} -40 150 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -80 200 0 0 {name=l8 lab=tail_gate}
C {lab_pin.sym} -180 100 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 180 100 0 1 {name=l10 lab=inn}
C {lab_wire.sym} -150 -110 0 0 {name=l11 lab=out_p}
C {lab_wire.sym} 150 -110 0 0 {name=l12 lab=out_n}
C {lab_wire.sym} -200 30 0 0 {name=l13 lab=drain_p}
C {lab_wire.sym} 240 30 0 0 {name=l14 lab=drain_n}
C {lab_pin.sym} -340 -140 0 0 {name=l15 lab=tail_gate}
C {lab_pin.sym} 340 -140 0 1 {name=l16 lab=tail_gate}
C {lab_pin.sym} 480 0 0 1 {name=l18 lab=tail_gate}
C {lab_pin.sym} 700 0 0 0 {name=l19 lab=out_n}
C {lab_wire.sym} 850 0 0 0 {name=l20 lab=reset}
C {lab_wire.sym} 1000 0 0 0 {name=l21 lab=q}
C {lab_pin.sym} 940 -120 0 1 {name=l22 lab=q_stack}
C {lab_wire.sym} 1330 0 0 0 {name=l23 lab=q_b}
C {lab_pin.sym} 1400 -120 0 0 {name=l24 lab=q_b_stack}
C {lab_wire.sym} 1520 0 0 0 {name=l25 lab=set}
C {lab_pin.sym} 1680 0 0 1 {name=l26 lab=out_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 60 0 0 {name=M1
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
C {lab_pin.sym} -1080 60 0 1 {name=l27 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} -1180 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -60 0 0 {name=M2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1080 -60 0 1 {name=l28 lab=vdd}
T {L=0.42 trades ff_hot
leakage for speed at ss_cold} -1180 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -960 60 0 0 {name=M3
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
C {lab_pin.sym} -940 60 0 1 {name=l29 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} -1020 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -60 0 0 {name=M4
L=0.35
W=4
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
C {lab_pin.sym} -940 -60 0 1 {name=l30 lab=vdd}
T {shortest PMOS, for the edge
that matters at ss_cold} -1020 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -840 -30 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {five times the tail
gate and latch load} -900 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -180 2 1 {name=M5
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
C {lab_pin.sym} -740 -180 0 1 {name=l31 lab=boost}
T {precharge, low leakage
while boosted} -720 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -660 -60 0 0 {name=M6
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
C {lab_pin.sym} -640 -60 0 1 {name=l32 lab=boost}
T {well on the
boosted node} -600 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 60 0 0 {name=M7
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
C {lab_pin.sym} -640 60 0 1 {name=l33 lab=vss}
T {tail off in reset} -660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 200 0 0 {name=M8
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
C {lab_pin.sym} 0 200 0 1 {name=l34 lab=vss}
T {gate at 2 VDD, so the pair
sources sit near ground} 100 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 100 0 0 {name=M9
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
C {lab_pin.sym} -100 100 0 1 {name=l35 lab=vss}
T {W=8, the winning output
discharges through it
at ss_cold} -330 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 100 0 1 {name=M10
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
C {lab_pin.sym} 100 100 0 0 {name=l36 lab=vss}
T {W=8, the winning output
discharges through it
at ss_cold} 200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -20 0 1 {name=M11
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
C {lab_pin.sym} -100 -20 0 0 {name=l37 lab=vss}
T {latch pair} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -20 0 0 {name=M12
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
C {lab_pin.sym} 100 -20 0 1 {name=l38 lab=vss}
T {latch pair} 150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -160 0 1 {name=M13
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
C {lab_pin.sym} -100 -160 0 0 {name=l39 lab=boost}
T {L=0.75: leaks little
from the boosted node
at ff_hot} -230 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -160 0 0 {name=M14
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
C {lab_pin.sym} 100 -160 0 1 {name=l40 lab=boost}
T {L=0.75: leaks little
from the boosted node
at ff_hot} 110 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -140 0 0 {name=M15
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -260 -140 0 1 {name=l41 lab=boost}
T {reset, a whole
phase to settle} -390 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -140 0 1 {name=M16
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -140 0 0 {name=l42 lab=boost}
T {reset, a whole
phase to settle} 290 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 0 0 0 {name=M17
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -400 0 0 1 {name=l43 lab=boost}
T {reset, a whole
phase to settle} -500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 1 {name=M18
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 400 0 0 0 {name=l44 lab=boost}
T {reset, a whole
phase to settle} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 60 0 1 {name=M19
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
C {lab_pin.sym} 1580 60 0 0 {name=l45 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} 1600 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -60 0 1 {name=M20
L=0.35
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
C {lab_pin.sym} 1580 -60 0 0 {name=l46 lab=vdd}
T {shortest PMOS, for the edge
that matters at ss_cold} 1600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 60 0 0 {name=M21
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
C {lab_pin.sym} 800 60 0 1 {name=l47 lab=vss}
T {lvt NMOS is the weak
device at 0.45 V, 0 C} 700 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -60 0 0 {name=M22
L=0.35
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
C {lab_pin.sym} 800 -60 0 1 {name=l48 lab=vdd}
T {shortest PMOS, for the edge
that matters at ss_cold} 660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 60 0 0 {name=M23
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
C {lab_pin.sym} 940 60 0 1 {name=l49 lab=vss}
T {drives q low within the
decision time at ss_cold} 860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 60 0 1 {name=M24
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
C {lab_pin.sym} 1080 60 0 0 {name=l50 lab=vss}
T {holds q through
the reset} 1060 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -180 0 1 {name=M25
L=0.35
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
C {lab_pin.sym} 940 -180 0 0 {name=l51 lab=vdd}
T {pull-up stack} 980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -60 0 0 {name=M26
L=0.35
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
C {lab_pin.sym} 940 -60 0 1 {name=l52 lab=vdd}
T {pull-up stack} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 60 0 1 {name=M27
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
C {lab_pin.sym} 1400 60 0 0 {name=l53 lab=vss}
T {mirror of
the q side} 1410 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 60 0 0 {name=M28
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
C {lab_pin.sym} 1260 60 0 1 {name=l54 lab=vss}
T {holds q_b through
the reset} 1200 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -180 0 0 {name=M29
L=0.35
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
C {lab_pin.sym} 1400 -180 0 1 {name=l55 lab=vdd}
T {pull-up stack} 1420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 -60 0 1 {name=M30
L=0.35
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
C {lab_pin.sym} 1400 -60 0 0 {name=l56 lab=vdd}
T {pull-up stack} 1470 -120 0 0 0.2 0.2 {}
