v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases from current-starved delays, one tripler for each boosted line} -520 -760 0 0 0.3 0.3 {}
T {Each tripler kicks a second capacitor with a first one, and a small doubler holds its pull-down gates at 2 VDD while the line is low.
The delays start from the boosted gate nodes of the lines whose turn-off they follow.
The logic inverters run at L=0.42, which trades ff_hot leakage for speed at ss_cold.} -520 -720 0 0 0.2 0.2 {}
T {Clock input} -520 -160 0 0 0.3 0.3 {}
T {Phase 1} -160 -480 0 0 0.3 0.3 {}
T {Phase 2} -160 140 0 0 0.3 0.3 {}
T {Selects} -520 760 0 0 0.3 0.3 {}
T {Start-up hold} -520 -500 0 0 0.3 0.3 {}
T {Ramp clamps} 1560 20 0 0 0.3 0.3 {}
T {Below about 0.3 V at the fast process the triplers' outputs drift up towards vdd whatever their inputs,
because leakage outruns the logic. The clamps hold every line at ground until ready rises,
and the phase holds keep the lines low from there to the first clock edge. An lvt W=6 clamp sinks about 37 nA at 0.26 V and 70 C, against the
6 nA with which a W=1 trial left p2_bst at 0.24 V. Off, it leaks about 0.1 nA from a line that sits on
its tripler's 0.4 pF second capacitor, so the boosted level droops by about 1 mV in a phase.} 1560 60 0 0 0.2 0.2 {}
T {Both phases stay off from the supply ramp until the bias current is up, so no switch
closes while the lines are undefined. The integrators are then reset to vref for two phase-1
pulses, so the loop starts from the state it holds in steady operation.} -520 -470 0 0 0.2 0.2 {}
C {ready.sym} -360 -320 0 0 {name=xready}
C {lab_pin.sym} -360 -400 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} -360 -240 0 0 {name=l126 lab=vss}
C {lab_pin.sym} -430 -360 0 0 {name=l127 lab=clk}
C {lab_pin.sym} -430 -340 0 0 {name=l128 lab=clk_b}
C {lab_pin.sym} -430 -320 0 0 {name=l129 lab=p1}
C {lab_pin.sym} -430 -300 0 0 {name=l143 lab=p2_b}
C {lab_pin.sym} -430 -280 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} -290 -340 0 1 {name=l131 lab=hold1}
C {lab_pin.sym} -290 -320 0 1 {name=l132 lab=hold2}
C {lab_pin.sym} -290 -300 0 1 {name=l133 lab=reset}
C {lab_pin.sym} -290 -280 0 1 {name=l144 lab=clamp}
N 640 1540 600 1540 {lab=p1}
N 640 1580 600 1580 {lab=reset}
N 760 1560 1120 1560 {lab=rst_b}
N 1280 1540 1400 1540 {lab=rst_bst}
N 1280 1580 1320 1580 {lab=rst_bst_gate}
C {lab_pin.sym} 600 1540 0 0 {name=l134 lab=p1}
C {lab_pin.sym} 600 1580 0 0 {name=l135 lab=reset}
C {lab_wire.sym} 840 1560 0 0 {name=l136 lab=rst_b}
C {lab_pin.sym} 1320 1580 0 1 {name=l137 lab=rst_bst_gate}
C {nand2.sym} 700 1560 0 0 {name=xrst_b}
C {lab_pin.sym} 700 1510 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 700 1610 0 0 {name=l139 lab=vss}
T {same gate as the p1in select, so the
reset line keeps the p1 lines' gaps} 560 1640 0 0 0.2 0.2 {}
C {tripler.sym} 1200 1560 0 0 {name=xrst_bst cap=15}
C {lab_pin.sym} 1200 1500 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 1200 1620 0 0 {name=l141 lab=vss}
T {cap=15 as on p2_bst: the reset line carries one
wide and three small switches (7 um of gate)} 1120 1650 0 0 0.2 0.2 {}
T {Comparator clock} 800 -140 0 0 0.3 0.3 {}
T {The comparator evaluates only between the early and late ends of phase 1.
Left in evaluation through phase 2, its latch lost its state once the adder's plates opened.
It starts from the boosted early line itself, so the plates are open before its kickback
(from the unboosted p1e it fired 4 ns to 10 ns before p1e_bst fell). The NAND of p1 and p1e_b
keeps it off while p1e_bst is still rising at the start of phase 1.} 800 90 0 0 0.2 0.2 {}
T {Boosters} 1120 -600 0 0 0.3 0.3 {}
N -520 0 -380 0 {lab=clk}
N -300 0 -240 0 {lab=clk_b}
N -240 0 -240 -100 {lab=clk_b}
N -240 -100 -210 -100 {lab=clk_b}
N -90 420 -90 345 {lab=p2_enable}
N -90 345 -60 345 {lab=p2_enable}
N -90 -80 -90 -255 {lab=p1_enable}
N -90 -255 -60 -255 {lab=p1_enable}
N -60 -345 -120 -345 {lab=p2_bst_gate}
N -60 -315 -120 -315 {lab=p2_clear}
N -60 -285 -120 -285 {lab=p2e_bst_gate}
N 80 -300 140 -300 {lab=p1e_b}
N 140 -300 180 -300 {lab=p1e_b}
N 140 -300 140 -180 {lab=p1e_b}
N 140 -180 340 -180 {lab=p1e_b}
N 140 -180 140 40 {lab=p1e_b}
N 140 40 340 40 {lab=p1e_b}
N 260 -300 500 -300 {lab=p1e}
N 340 -140 300 -140 {lab=p1e_bst_gate}
N 460 -160 480 -160 {lab=p1_late}
N 480 -160 480 -260 {lab=p1_late}
N 480 -260 500 -260 {lab=p1_late}
N 620 -280 660 -280 {lab=p1_b}
N 660 -280 700 -280 {lab=p1_b}
N 780 -280 820 -280 {lab=p1}
N 820 -280 820 -150 {lab=p1}
N 820 -150 1400 -150 {lab=p1}
N 340 80 300 80 {lab=p1e_bst_gate}
N 460 60 640 60 {lab=p1_clear}
N -60 255 -120 255 {lab=p1_bst_gate}
N -60 285 -120 285 {lab=p1_clear}
N -60 315 -120 315 {lab=p1e_bst_gate}
N 80 300 140 300 {lab=p2e_b}
N 140 300 180 300 {lab=p2e_b}
N 140 300 140 420 {lab=p2e_b}
N 140 420 340 420 {lab=p2e_b}
N 140 420 140 640 {lab=p2e_b}
N 140 640 340 640 {lab=p2e_b}
N 260 300 500 300 {lab=p2e}
N 340 460 300 460 {lab=p2e_bst_gate}
N 460 440 480 440 {lab=p2_late}
N 480 440 480 340 {lab=p2_late}
N 480 340 500 340 {lab=p2_late}
N 620 320 660 320 {lab=p2_b}
N 660 320 700 320 {lab=p2_b}
N 780 320 820 320 {lab=p2}
N 820 320 820 450 {lab=p2}
N 820 450 1400 450 {lab=p2}
N 340 680 300 680 {lab=p2e_bst_gate}
N 460 660 640 660 {lab=p2_clear}
N -520 860 -380 860 {lab=test_en}
N -300 860 -240 860 {lab=test_en_b}
N -240 860 640 860 {lab=test_en_b}
N -240 860 -240 1040 {lab=test_en_b}
N -240 1040 -140 1040 {lab=test_en_b}
N -60 1040 640 1040 {lab=test_en_buf}
N -520 1220 -380 1220 {lab=bit}
N -300 1220 -240 1220 {lab=bit_b}
N -240 1220 -140 1220 {lab=bit_b}
N -240 1220 -240 1400 {lab=bit_b}
N -240 1400 640 1400 {lab=bit_b}
N -60 1220 640 1220 {lab=bit_buf}
N 640 820 600 820 {lab=p1}
N 640 1000 600 1000 {lab=p1}
N 640 1180 600 1180 {lab=p2}
N 640 1360 600 1360 {lab=p2}
N 760 840 1120 840 {lab=p1in_b}
N 760 1020 1120 1020 {lab=p1ref_b}
N 760 1200 1120 1200 {lab=dhi_b}
N 760 1380 1120 1380 {lab=dlo_b}
N 1120 -440 1080 -440 {lab=p1e_b}
N 1280 -460 1400 -460 {lab=p1e_bst}
N 1280 -420 1320 -420 {lab=p1e_bst_gate}
N 1120 -280 1080 -280 {lab=p1_b}
N 1280 -300 1400 -300 {lab=p1_bst}
N 1280 -260 1320 -260 {lab=p1_bst_gate}
N 1120 160 1080 160 {lab=p2e_b}
N 1280 140 1400 140 {lab=p2e_bst}
N 1280 180 1320 180 {lab=p2e_bst_gate}
N 1120 320 1080 320 {lab=p2_b}
N 1280 300 1400 300 {lab=p2_bst}
N 1280 340 1320 340 {lab=p2_bst_gate}
N 1280 820 1400 820 {lab=p1in_bst}
N 1280 860 1320 860 {lab=p1in_bst_gate}
N 1280 1000 1400 1000 {lab=p1ref_bst}
N 1280 1040 1320 1040 {lab=p1ref_bst_gate}
N 1280 1180 1400 1180 {lab=dhi_bst}
N 1280 1220 1320 1220 {lab=dhi_bst_gate}
N 1280 1360 1400 1360 {lab=dlo_bst}
N 1280 1400 1320 1400 {lab=dlo_bst_gate}
C {ipin.sym} -520 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -520 -560 0 0 {name=p2 lab=vbn}
C {ipin.sym} -520 1220 0 0 {name=p3 lab=bit}
C {ipin.sym} -520 860 0 0 {name=p4 lab=test_en}
C {opin.sym} 1400 -150 0 0 {name=p5 lab=p1}
C {opin.sym} 1400 450 0 0 {name=p6 lab=p2}
C {opin.sym} 1400 -460 0 0 {name=p7 lab=p1e_bst}
C {opin.sym} 1400 -300 0 0 {name=p8 lab=p1_bst}
C {opin.sym} 1400 140 0 0 {name=p9 lab=p2e_bst}
C {opin.sym} 1400 300 0 0 {name=p10 lab=p2_bst}
C {opin.sym} 1400 820 0 0 {name=p11 lab=p1in_bst}
C {opin.sym} 1400 1000 0 0 {name=p12 lab=p1ref_bst}
C {opin.sym} 1400 1180 0 0 {name=p13 lab=dhi_bst}
C {opin.sym} 1400 1360 0 0 {name=p14 lab=dlo_bst}
C {opin.sym} 1400 -60 0 0 {name=p15 lab=cmp_clk}
C {opin.sym} 1400 1540 0 0 {name=p18 lab=rst_bst}
C {iopin.sym} -520 -640 0 1 {name=p16 lab=vdd}
C {iopin.sym} -520 -600 0 1 {name=p17 lab=vss}
C {lab_wire.sym} -90 390 0 0 {name=l1 lab=p2_enable}
C {lab_wire.sym} -240 -50 0 0 {name=l142 lab=clk_b}
C {lab_wire.sym} -90 -180 0 0 {name=l47 lab=p1_enable}
C {lab_wire.sym} 480 -210 0 0 {name=l48 lab=p1_late}
C {lab_wire.sym} 480 390 0 0 {name=l49 lab=p2_late}
C {lab_pin.sym} -120 -345 0 0 {name=l2 lab=p2_bst_gate}
C {lab_pin.sym} -120 -315 0 0 {name=l3 lab=p2_clear}
C {lab_pin.sym} -120 -285 0 0 {name=l4 lab=p2e_bst_gate}
C {lab_wire.sym} 90 -300 0 0 {name=l5 lab=p1e_b}
C {lab_wire.sym} 340 -300 0 0 {name=l6 lab=p1e}
C {lab_pin.sym} 300 -140 0 0 {name=l7 lab=p1e_bst_gate}
C {lab_wire.sym} 620 -280 0 0 {name=l8 lab=p1_b}
C {lab_pin.sym} 300 80 0 0 {name=l9 lab=p1e_bst_gate}
C {lab_pin.sym} 640 60 0 1 {name=l11 lab=p1_clear}
C {lab_pin.sym} -120 255 0 0 {name=l13 lab=p1_bst_gate}
C {lab_pin.sym} -120 285 0 0 {name=l14 lab=p1_clear}
C {lab_pin.sym} -120 315 0 0 {name=l15 lab=p1e_bst_gate}
C {lab_wire.sym} 90 300 0 0 {name=l16 lab=p2e_b}
C {lab_wire.sym} 340 300 0 0 {name=l17 lab=p2e}
C {lab_pin.sym} 300 460 0 0 {name=l18 lab=p2e_bst_gate}
C {lab_wire.sym} 620 320 0 0 {name=l19 lab=p2_b}
C {lab_pin.sym} 300 680 0 0 {name=l20 lab=p2e_bst_gate}
C {lab_pin.sym} 640 660 0 1 {name=l22 lab=p2_clear}
C {lab_wire.sym} -200 860 0 0 {name=l23 lab=test_en_b}
C {lab_wire.sym} 0 1040 0 0 {name=l24 lab=test_en_buf}
C {lab_wire.sym} -200 1400 0 0 {name=l25 lab=bit_b}
C {lab_wire.sym} 0 1220 0 0 {name=l26 lab=bit_buf}
C {lab_pin.sym} 600 820 0 0 {name=l27 lab=p1}
C {lab_pin.sym} 600 1000 0 0 {name=l28 lab=p1}
C {lab_pin.sym} 600 1180 0 0 {name=l29 lab=p2}
C {lab_pin.sym} 600 1360 0 0 {name=l30 lab=p2}
C {lab_wire.sym} 840 840 0 0 {name=l31 lab=p1in_b}
C {lab_wire.sym} 840 1020 0 0 {name=l32 lab=p1ref_b}
C {lab_wire.sym} 840 1200 0 0 {name=l33 lab=dhi_b}
C {lab_wire.sym} 840 1380 0 0 {name=l34 lab=dlo_b}
C {lab_pin.sym} 1080 -440 0 0 {name=l35 lab=p1e_b}
C {lab_pin.sym} 1320 -420 0 1 {name=l36 lab=p1e_bst_gate}
C {lab_pin.sym} 1080 -280 0 0 {name=l37 lab=p1_b}
C {lab_pin.sym} 1320 -260 0 1 {name=l38 lab=p1_bst_gate}
C {lab_pin.sym} 1080 160 0 0 {name=l39 lab=p2e_b}
C {lab_pin.sym} 1320 180 0 1 {name=l40 lab=p2e_bst_gate}
C {lab_pin.sym} 1080 320 0 0 {name=l41 lab=p2_b}
C {lab_pin.sym} 1320 340 0 1 {name=l42 lab=p2_bst_gate}
C {lab_pin.sym} 1320 860 0 1 {name=l43 lab=p1in_bst_gate}
C {lab_pin.sym} 1320 1040 0 1 {name=l44 lab=p1ref_bst_gate}
C {lab_pin.sym} 1320 1220 0 1 {name=l45 lab=dhi_bst_gate}
C {lab_pin.sym} 1320 1400 0 1 {name=l46 lab=dlo_bst_gate}
C {inverter.sym} -340 0 0 0 {name=xclk_b wn=4 wp=1 lp=0.42}
C {lab_pin.sym} -340 -40 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -340 40 0 0 {name=l51 lab=vss}
C {nor2.sym} -150 -80 0 0 {name=xp1_enable wn=4 wp=2}
C {lab_pin.sym} -150 -130 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -150 -30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} -210 -60 0 0 {name=l120 lab=hold1}
T {wn=4 as the clock inverter it replaces;
wp=2 each, so the series pair pulls
up about as hard as that inverter's PMOS} -250 -20 0 0 0.2 0.2 {}
C {nor2.sym} -150 420 0 0 {name=xp2_enable wn=4 wp=2}
C {lab_pin.sym} -150 370 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -150 470 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -210 400 0 0 {name=l123 lab=clk}
C {lab_pin.sym} -210 440 0 0 {name=l124 lab=hold2}
C {nand4.sym} 0 -300 0 0 {name=xp1e_b}
C {lab_pin.sym} 0 -380 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 0 -220 0 0 {name=l55 lab=vss}
C {inverter.sym} 220 -300 0 0 {name=xp1e wn=2 wp=1 lp=0.42}
C {lab_pin.sym} 220 -340 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l57 lab=vss}
C {starved.sym} 400 -160 0 0 {name=xp1_late cap=3 copy_l=1}
C {lab_pin.sym} 400 -220 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 420 -100 0 1 {name=l60 lab=vss}
T {early-phase gap, copy
at L=1 for 100 nA} 480 -130 0 0 0.2 0.2 {}
C {nor2.sym} 560 -280 0 0 {name=xp1_b wn=3 wp=3}
C {lab_pin.sym} 560 -330 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 560 -230 0 0 {name=l62 lab=vss}
C {inverter.sym} 740 -280 0 0 {name=xp1 wn=6 wp=2 lp=0.42}
C {lab_pin.sym} 740 -320 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 740 -240 0 0 {name=l64 lab=vss}
C {guard.sym} 400 60 0 0 {name=xp1_guard cap=5.5 copy_l=4}
C {lab_pin.sym} 400 0 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 120 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 420 120 0 1 {name=l67 lab=vss}
T {non-overlap: 5.5 um ramp cap; the L=4 copy gives
more current at ss_cold than at ff_hot, which
offsets the slow logic there} 340 150 0 0 0.2 0.2 {}
C {nand4.sym} 0 300 0 0 {name=xp2e_b}
C {lab_pin.sym} 0 220 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 0 380 0 0 {name=l71 lab=vss}
C {inverter.sym} 220 300 0 0 {name=xp2e wn=2 wp=1 lp=0.42}
C {lab_pin.sym} 220 260 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 220 340 0 0 {name=l73 lab=vss}
C {starved.sym} 400 440 0 0 {name=xp2_late cap=3 copy_l=1}
C {lab_pin.sym} 400 380 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=vss}
T {early-phase gap, copy
at L=1 for 100 nA} 480 470 0 0 0.2 0.2 {}
C {nor2.sym} 560 320 0 0 {name=xp2_b wn=3 wp=3}
C {lab_pin.sym} 560 270 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 560 370 0 0 {name=l78 lab=vss}
C {inverter.sym} 740 320 0 0 {name=xp2 wn=6 wp=2 lp=0.42}
C {lab_pin.sym} 740 280 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 740 360 0 0 {name=l80 lab=vss}
C {guard.sym} 400 660 0 0 {name=xp2_guard cap=5.5 copy_l=4}
C {lab_pin.sym} 400 600 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 380 720 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 420 720 0 1 {name=l83 lab=vss}
T {non-overlap: 5.5 um ramp cap; the L=4 copy gives
more current at ss_cold than at ff_hot, which
offsets the slow logic there} 340 750 0 0 0.2 0.2 {}
C {inverter.sym} -340 860 0 0 {name=xtest_en_b wn=2 wp=1 lp=0.42}
C {lab_pin.sym} -340 820 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} -340 900 0 0 {name=l87 lab=vss}
C {inverter.sym} -100 1040 0 0 {name=xtest_en_buf wn=2 wp=1 lp=0.42}
C {lab_pin.sym} -100 1000 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} -100 1080 0 0 {name=l89 lab=vss}
C {inverter.sym} -340 1220 0 0 {name=xbit_b wn=1 wp=0.42 lp=0.5}
C {lab_pin.sym} -340 1180 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -340 1260 0 0 {name=l91 lab=vss}
T {L=0.5 keeps PMOS
leakage low at ff_hot} -400 1270 0 0 0.2 0.2 {}
C {inverter.sym} -100 1220 0 0 {name=xbit_buf wn=2 wp=1 lp=0.42}
C {lab_pin.sym} -100 1180 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} -100 1260 0 0 {name=l93 lab=vss}
C {nand2.sym} 700 840 0 0 {name=xp1in_b}
C {lab_pin.sym} 700 790 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 700 890 0 0 {name=l95 lab=vss}
C {nand2.sym} 700 1020 0 0 {name=xp1ref_b}
C {lab_pin.sym} 700 970 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 700 1070 0 0 {name=l97 lab=vss}
C {nand2.sym} 700 1200 0 0 {name=xdhi_b}
C {lab_pin.sym} 700 1150 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 700 1250 0 0 {name=l99 lab=vss}
C {nand2.sym} 700 1380 0 0 {name=xdlo_b}
C {lab_pin.sym} 700 1330 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 700 1430 0 0 {name=l101 lab=vss}
C {tripler.sym} 1200 -440 0 0 {name=xp1e_bst cap=14}
C {lab_pin.sym} 1200 -500 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1200 -380 0 0 {name=l105 lab=vss}
C {tripler.sym} 1200 -280 0 0 {name=xp1_bst cap=12}
C {lab_pin.sym} 1200 -340 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1200 -220 0 0 {name=l107 lab=vss}
C {tripler.sym} 1200 160 0 0 {name=xp2e_bst cap=14}
C {lab_pin.sym} 1200 100 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1200 220 0 0 {name=l109 lab=vss}
C {tripler.sym} 1200 320 0 0 {name=xp2_bst cap=15}
C {lab_pin.sym} 1200 260 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1200 380 0 0 {name=l111 lab=vss}
C {tripler.sym} 1200 840 0 0 {name=xp1in_bst cap=14}
C {lab_pin.sym} 1200 780 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1200 900 0 0 {name=l113 lab=vss}
C {tripler.sym} 1200 1020 0 0 {name=xp1ref_bst cap=14}
C {lab_pin.sym} 1200 960 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1200 1080 0 0 {name=l115 lab=vss}
C {tripler.sym} 1200 1200 0 0 {name=xdhi_bst cap=13}
C {lab_pin.sym} 1200 1140 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 1200 1260 0 0 {name=l117 lab=vss}
C {tripler.sym} 1200 1380 0 0 {name=xdlo_bst cap=13}
C {lab_pin.sym} 1200 1320 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1200 1440 0 0 {name=l119 lab=vss}
T {Each tripler's two capacitors are cap x cap um,
about ten times the load of its line.} 1120 -560 0 0 0.2 0.2 {}
N 1040 -80 1000 -80 {lab=p1e_bst}
N 960 0 1000 0 {lab=cmp_en_b}
N 1000 0 1000 -40 {lab=cmp_en_b}
N 1000 -40 1040 -40 {lab=cmp_en_b}
N 1160 -60 1400 -60 {lab=cmp_clk}
N 820 -150 820 -20 {lab=p1}
N 820 -20 840 -20 {lab=p1}
N 800 20 840 20 {lab=p1e_b}
C {lab_pin.sym} 1000 -80 0 0 {name=l12 lab=p1e_bst}
C {lab_pin.sym} 800 20 0 0 {name=l104 lab=p1e_b}
C {nand2.sym} 900 0 0 0 {name=xcmp_en}
C {lab_pin.sym} 900 -50 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 900 50 0 0 {name=l106 lab=vss}
C {nor2.sym} 1100 -60 0 0 {name=xcmp_clk wn=1 wp=4}
C {lab_pin.sym} 1100 -110 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1100 -10 0 0 {name=l103 lab=vss}
C {lab_wire.sym} 1000 -20 0 0 {name=l107 lab=cmp_en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=Mclamp_p1e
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
C {lab_pin.sym} 1620 270 0 1 {name=l150 lab=p1e_bst}
C {lab_pin.sym} 1580 300 0 0 {name=l151 lab=clamp}
C {lab_pin.sym} 1620 300 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 420 0 0 {name=Mclamp_p1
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
C {lab_pin.sym} 1620 390 0 1 {name=l154 lab=p1_bst}
C {lab_pin.sym} 1580 420 0 0 {name=l155 lab=clamp}
C {lab_pin.sym} 1620 420 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1620 450 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 540 0 0 {name=Mclamp_p1in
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
C {lab_pin.sym} 1620 510 0 1 {name=l158 lab=p1in_bst}
C {lab_pin.sym} 1580 540 0 0 {name=l159 lab=clamp}
C {lab_pin.sym} 1620 540 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 1620 570 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 660 0 0 {name=Mclamp_p1ref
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
C {lab_pin.sym} 1620 630 0 1 {name=l162 lab=p1ref_bst}
C {lab_pin.sym} 1580 660 0 0 {name=l163 lab=clamp}
C {lab_pin.sym} 1620 660 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1620 690 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 780 0 0 {name=Mclamp_rst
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
C {lab_pin.sym} 1620 750 0 1 {name=l166 lab=rst_bst}
C {lab_pin.sym} 1580 780 0 0 {name=l167 lab=clamp}
C {lab_pin.sym} 1620 780 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 1620 810 0 1 {name=l169 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=Mclamp_p2e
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
C {lab_pin.sym} 1820 270 0 1 {name=l170 lab=p2e_bst}
C {lab_pin.sym} 1780 300 0 0 {name=l171 lab=clamp}
C {lab_pin.sym} 1820 300 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1820 330 0 1 {name=l173 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 420 0 0 {name=Mclamp_p2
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
C {lab_pin.sym} 1820 390 0 1 {name=l174 lab=p2_bst}
C {lab_pin.sym} 1780 420 0 0 {name=l175 lab=clamp}
C {lab_pin.sym} 1820 420 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1820 450 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 540 0 0 {name=Mclamp_dhi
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
C {lab_pin.sym} 1820 510 0 1 {name=l178 lab=dhi_bst}
C {lab_pin.sym} 1780 540 0 0 {name=l179 lab=clamp}
C {lab_pin.sym} 1820 540 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1820 570 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 660 0 0 {name=Mclamp_dlo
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
C {lab_pin.sym} 1820 630 0 1 {name=l182 lab=dlo_bst}
C {lab_pin.sym} 1780 660 0 0 {name=l183 lab=clamp}
C {lab_pin.sym} 1820 660 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1820 690 0 1 {name=l185 lab=vss}
