v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ready detector: holds both phases and the integrator reset after the supply ramp} -160 -420 0 0 0.3 0.3 {}
T {The timer node rides up with vdd on its capacitor and is discharged by a copy of the vbn diode, so it only falls once the
bias current flows. When it passes the sense inverter's trip point, ready rises and the feedback device snaps the node to
ground. The latches then let each phase start at its own clock edge (phase 1 at a rising edge, phase 2 at a falling edge),
and the integrator reset follows two phase-1 pulses later, released in the phase 2 after them. The reset count is clocked
by p1 and p2 themselves, which never overlap, so no latch of the count can race the one before it. Every latch is forced to its
hold state while ready is low, so the power-up state of the latches does not matter.} -160 -380 0 0 0.2 0.2 {}
T {Timer} -160 -240 0 0 0.3 0.3 {}
T {Phase holds} 760 -300 0 0 0.3 0.3 {}
T {Integrator reset, two phase-1 pulses} 760 300 0 0 0.3 0.3 {}
N -160 -180 20 -180 {lab=vdd}
N 20 -130 20 -180 {lab=vdd}
N 20 -70 20 -30 {lab=timer}
N 20 -30 20 10 {lab=timer}
N 20 -30 320 -30 {lab=timer}
N 320 -30 320 10 {lab=timer}
N 320 -30 440 -30 {lab=timer}
N 520 -30 600 -30 {lab=ready}
N 600 -30 600 100 {lab=ready}
N 600 100 640 100 {lab=ready}
N 720 100 780 100 {lab=clamp}
N -160 40 -20 40 {lab=vbn}
N -160 240 20 240 {lab=vss}
N 20 240 320 240 {lab=vss}
N 20 70 20 240 {lab=vss}
N 320 70 320 240 {lab=vss}
C {ipin.sym} -160 520 0 0 {name=p1 lab=clk}
C {ipin.sym} -160 560 0 0 {name=p2 lab=clk_b}
C {ipin.sym} -160 600 0 0 {name=p3 lab=p1}
C {ipin.sym} -160 640 0 0 {name=p10 lab=p2_b}
C {ipin.sym} -160 40 0 0 {name=p4 lab=vbn}
C {iopin.sym} -160 -180 0 1 {name=p8 lab=vdd}
C {iopin.sym} -160 240 0 1 {name=p9 lab=vss}
C {lab_wire.sym} 230 -30 0 0 {name=l1 lab=timer}
C {lab_wire.sym} 580 -30 0 0 {name=l2 lab=ready}
C {opin.sym} 780 100 0 0 {name=p11 lab=clamp}
C {inverter.sym} 680 100 0 0 {name=xclamp wn=1 wp=1 lp=0.5}
C {lab_pin.sym} 680 60 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 680 140 0 0 {name=l101 lab=vss}
T {drives the ramp clamps, so their
gate kicks never reach a latch} 620 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -100 0 0 {name=C1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {16 x 16 um, about 530 fF: the ramp pushes
24 nA through it, so at tt and ss the node
follows vdd up; ready rose 37 us after the
start of the ramp at tt} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=Mcopy
L=8
W=0.5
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
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=vss}
T {1/80 of the W=5 L=1 vbn diode by size;
L=8 keeps DIBL from moving the ratio} 40 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 40 0 0 {name=Mfeedback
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 40 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 280 40 0 0 {name=l5 lab=ready}
T {smallest device: it outruns
the copy as soon as ready
starts to rise} 340 80 0 0 0.2 0.2 {}
C {inverter.sym} 480 -30 0 0 {name=xsense wn=1 wp=1 lp=0.5}
C {lab_pin.sym} 480 -70 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 480 10 0 0 {name=l7 lab=vss}
T {L=0.5 for low leakage;
ready drives four gates} 440 100 0 0 0.2 0.2 {}
N 960 -100 1040 -100 {lab=hold1_feedback}
N 1160 -80 1200 -80 {lab=hold1}
N 1200 -80 1260 -80 {lab=hold1}
N 1200 -80 1200 -190 {lab=hold1}
N 1200 -190 800 -190 {lab=hold1}
N 800 -190 800 -120 {lab=hold1}
N 800 -120 840 -120 {lab=hold1}
C {nand2.sym} 900 -100 0 0 {name=xhold1_loop}
C {lab_pin.sym} 900 -150 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 900 -50 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 840 -80 0 0 {name=l10 lab=clk}
C {nand2.sym} 1100 -80 0 0 {name=xhold1_out}
C {lab_pin.sym} 1100 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 -30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1040 -60 0 0 {name=l13 lab=ready}
C {lab_wire.sym} 1000 -100 0 0 {name=l14 lab=hold1_feedback}
C {opin.sym} 1260 -80 0 0 {name=p5 lab=hold1}
N 960 180 1040 180 {lab=hold2_feedback}
N 1160 200 1200 200 {lab=hold2}
N 1200 200 1260 200 {lab=hold2}
N 1200 200 1200 90 {lab=hold2}
N 1200 90 800 90 {lab=hold2}
N 800 90 800 160 {lab=hold2}
N 800 160 840 160 {lab=hold2}
C {nand2.sym} 900 180 0 0 {name=xhold2_loop}
C {lab_pin.sym} 900 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 230 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 840 200 0 0 {name=l17 lab=clk_b}
C {nand2.sym} 1100 200 0 0 {name=xhold2_out}
C {lab_pin.sym} 1100 150 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1100 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1040 220 0 0 {name=l20 lab=ready}
C {lab_wire.sym} 1000 180 0 0 {name=l21 lab=hold2_feedback}
C {opin.sym} 1260 200 0 0 {name=p6 lab=hold2}
N 960 460 1040 460 {lab=count1_feedback}
N 1160 480 1200 480 {lab=count1}
N 1200 480 1260 480 {lab=count1}
N 1200 480 1200 370 {lab=count1}
N 1200 370 800 370 {lab=count1}
N 800 370 800 440 {lab=count1}
N 800 440 840 440 {lab=count1}
C {nor2.sym} 900 460 0 0 {name=xcount1_loop wn=1 wp=0.84}
C {lab_pin.sym} 900 410 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 900 510 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 840 480 0 0 {name=l24 lab=p1}
C {nor2.sym} 1100 480 0 0 {name=xcount1_out wn=1 wp=0.84}
C {lab_pin.sym} 1100 430 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1100 530 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1040 500 0 0 {name=l27 lab=hold1}
C {lab_wire.sym} 1000 460 0 0 {name=l28 lab=count1_feedback}
C {lab_pin.sym} 1260 480 0 1 {name=l29 lab=count1}
N 960 740 1040 740 {lab=count2_b_feedback}
N 1160 760 1200 760 {lab=count2_b}
N 1200 760 1260 760 {lab=count2_b}
N 1200 760 1200 650 {lab=count2_b}
N 1200 650 800 650 {lab=count2_b}
N 800 650 800 720 {lab=count2_b}
N 800 720 840 720 {lab=count2_b}
C {nand2.sym} 900 740 0 0 {name=xcount2_b_loop}
C {lab_pin.sym} 900 690 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 900 790 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 840 760 0 0 {name=l32 lab=p2_b}
C {nand2.sym} 1100 760 0 0 {name=xcount2_b_out}
C {lab_pin.sym} 1100 710 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1100 810 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1040 780 0 0 {name=l35 lab=count1}
C {lab_wire.sym} 1000 740 0 0 {name=l36 lab=count2_b_feedback}
C {lab_pin.sym} 1260 760 0 1 {name=l37 lab=count2_b}
N 960 1020 1040 1020 {lab=count3_feedback}
N 1160 1040 1200 1040 {lab=count3}
N 1200 1040 1260 1040 {lab=count3}
N 1200 1040 1200 930 {lab=count3}
N 1200 930 800 930 {lab=count3}
N 800 930 800 1000 {lab=count3}
N 800 1000 840 1000 {lab=count3}
C {nor2.sym} 900 1020 0 0 {name=xcount3_loop wn=1 wp=0.84}
C {lab_pin.sym} 900 970 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 900 1070 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 840 1040 0 0 {name=l40 lab=p1}
C {nor2.sym} 1100 1040 0 0 {name=xcount3_out wn=1 wp=0.84}
C {lab_pin.sym} 1100 990 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1100 1090 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1040 1060 0 0 {name=l43 lab=count2_b}
C {lab_wire.sym} 1000 1020 0 0 {name=l44 lab=count3_feedback}
C {lab_pin.sym} 1260 1040 0 1 {name=l45 lab=count3}
N 960 1300 1040 1300 {lab=reset_feedback}
N 1160 1320 1200 1320 {lab=reset}
N 1200 1320 1260 1320 {lab=reset}
N 1200 1320 1200 1210 {lab=reset}
N 1200 1210 800 1210 {lab=reset}
N 800 1210 800 1280 {lab=reset}
N 800 1280 840 1280 {lab=reset}
C {nand2.sym} 900 1300 0 0 {name=xreset_loop}
C {lab_pin.sym} 900 1250 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 900 1350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 840 1320 0 0 {name=l48 lab=p2_b}
C {nand2.sym} 1100 1320 0 0 {name=xreset_out}
C {lab_pin.sym} 1100 1270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1100 1370 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1040 1340 0 0 {name=l51 lab=count3}
C {lab_wire.sym} 1000 1300 0 0 {name=l52 lab=reset_feedback}
C {opin.sym} 1260 1320 0 0 {name=p7 lab=reset}
