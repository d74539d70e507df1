v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Body-driven two-stage OTA: tail-less NMOS pair in deep n-well, enhanced body-driven PMOS mirror, Miller body-driven inverter} -1240 -660 0 0 0.3 0.3 {}
T {The error amplifier holds x at a mix of ref (one unit), the trip point of a replica of the second stage, and first (three units), so the mirror drains match.
The share on first cancels most of the mirror's output conductance, about 12 dB of DC gain.} -1240 -600 0 0 0.3 0.3 {}
T {Cm ties y to x above about 100 kHz, so the inverting path sees a plain body-driven mirror near the loop crossover.} -1240 -530 0 0 0.3 0.3 {}
T {Replica} -1200 -480 0 0 0.4 0.4 {}
T {Error amplifier} -980 -480 0 0 0.4 0.4 {}
T {Enhanced mirror and input pair} -340 -480 0 0 0.4 0.4 {}
T {Second stage} 140 -480 0 0 0.4 0.4 {}
T {Mirror gate} 560 -480 0 0 0.4 0.4 {}
T {The mirror's gates sit on vbpm, the gate of a diode M3r whose body is g, the error amplifier's balance level, and which carries
half the current of one input device. y then balances the mirror near g at every corner, so the error amplifier needs
little input and x stays on first: on vbp, y had to move from 0.11 V (ss_cold) to 0.35 V (ff_hot) and x missed by 19 mV.} -1240 -760 0 0 0.2 0.2 {}
N -1240 -400 -1140 -400 {lab=vdd}
N -1140 -400 -940 -400 {lab=vdd}
N -940 -400 -700 -400 {lab=vdd}
N -700 -400 -500 -400 {lab=vdd}
N -500 -400 -300 -400 {lab=vdd}
N -300 -400 -60 -400 {lab=vdd}
N -60 -400 300 -400 {lab=vdd}
N -1140 -400 -1140 -330 {lab=vdd}
N -940 -400 -940 -330 {lab=vdd}
N -700 -400 -700 -330 {lab=vdd}
N -500 -400 -500 -330 {lab=vdd}
N -300 -400 -300 -330 {lab=vdd}
N -60 -400 -60 -330 {lab=vdd}
N 300 -400 300 -330 {lab=vdd}
N -1240 240 -1140 240 {lab=vss}
N -1140 240 -700 240 {lab=vss}
N -700 240 -500 240 {lab=vss}
N -500 240 -300 240 {lab=vss}
N -300 240 -60 240 {lab=vss}
N -60 240 300 240 {lab=vss}
N -1140 130 -1140 240 {lab=vss}
N -700 130 -700 240 {lab=vss}
N -500 130 -500 240 {lab=vss}
N -300 130 -300 240 {lab=vss}
N -60 130 -60 240 {lab=vss}
N 300 130 300 240 {lab=vss}
N -700 100 -700 130 {lab=vss}
N -500 100 -500 130 {lab=vss}
N -1140 -270 -1140 0 {lab=ref}
N -1140 0 -1140 70 {lab=ref}
N -1140 0 -1040 0 {lab=ref}
N -1140 -300 -1040 -300 {lab=ref}
N -1040 -300 -940 -300 {lab=ref}
N -1040 -300 -1040 0 {lab=ref}
N -1040 0 -1040 100 {lab=ref}
N -1140 100 -1040 100 {lab=ref}
N -940 -270 -940 -200 {lab=ea}
N -940 -200 -700 -200 {lab=ea}
N -700 -300 -760 -300 {lab=first}
N -700 -270 -700 -200 {lab=ea}
N -700 -200 -700 70 {lab=ea}
N -700 -200 -660 -200 {lab=ea}
N -600 -200 -180 -200 {lab=y}
N -300 -300 -180 -300 {lab=y}
N -180 -300 -60 -300 {lab=y}
N -180 -300 -180 -200 {lab=y}
N -180 -200 -180 -140 {lab=y}
N -210 -140 -180 -140 {lab=y}
N -500 -270 -500 30 {lab=g}
N -500 30 -500 70 {lab=g}
N -500 30 -600 30 {lab=g}
N -600 30 -600 100 {lab=g}
N -660 100 -600 100 {lab=g}
N -600 100 -540 100 {lab=g}
N -500 -300 -440 -300 {lab=x}
N -440 -300 -440 -240 {lab=x}
N -440 -240 -300 -240 {lab=x}
N -300 -270 -300 -240 {lab=x}
N -300 -240 -300 -140 {lab=x}
N -300 -140 -300 70 {lab=x}
N -300 -140 -270 -140 {lab=x}
N -300 100 -240 100 {lab=inn}
N -240 100 -240 160 {lab=inn}
N -60 100 -120 100 {lab=inp}
N -120 100 -120 160 {lab=inp}
N -60 -270 -60 -100 {lab=first}
N -60 -100 -60 70 {lab=first}
N -60 -100 140 -100 {lab=first}
N 140 -100 190 -100 {lab=first}
N 140 -300 140 -100 {lab=first}
N 140 -100 140 100 {lab=first}
N 140 -300 300 -300 {lab=first}
N 140 100 300 100 {lab=first}
N 300 -270 300 -100 {lab=out}
N 300 -100 300 70 {lab=out}
N 250 -100 300 -100 {lab=out}
N 300 -100 400 -100 {lab=out}
N 300 -400 640 -400 {lab=vdd}
N 640 -400 640 -330 {lab=vdd}
N 300 240 640 240 {lab=vss}
N 640 130 640 240 {lab=vss}
N 640 -270 640 -220 {lab=vbpm}
N 640 -220 640 70 {lab=vbpm}
N 600 -300 580 -300 {lab=vbpm}
N 580 -300 580 -220 {lab=vbpm}
N 580 -220 640 -220 {lab=vbpm}
N 640 -300 700 -300 {lab=gb}
N 640 100 700 100 {lab=inp}
N 640 240 960 240 {lab=vss}
N 800 130 800 240 {lab=vss}
N 880 130 880 240 {lab=vss}
N 960 130 960 240 {lab=vss}
N 800 20 800 70 {lab=x}
N 880 20 880 70 {lab=first}
N 960 20 960 70 {lab=y}
C {ipin.sym} -120 160 3 0 {name=p1 lab=inp}
C {ipin.sym} -240 160 3 0 {name=p2 lab=inn}
C {opin.sym} 400 -100 0 0 {name=p3 lab=out}
C {ipin.sym} -1240 -160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -1240 -120 0 0 {name=p5 lab=vbp}
C {iopin.sym} -1240 -400 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1240 240 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -180 -200 0 1 {name=l1 lab=y}
C {lab_pin.sym} -660 -200 0 0 {name=l18 lab=ea}
C {sky130_fd_pr/res_generic_m1.sym} -630 -200 1 0 {name=Rstrap
W=1
L=1
model=res_generic_m1
mult=1}
T {metal strap, about 0.1 Ohm. It keeps the
error amplifier's output ea and y as two nets,
so the stability bench can break that loop there} -690 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 30 0 0 {name=l2 lab=g}
C {lab_pin.sym} -1040 0 0 1 {name=l3 lab=ref}
C {lab_pin.sym} -440 -240 0 0 {name=l4 lab=x}
C {lab_pin.sym} 140 -100 0 0 {name=l5 lab=first}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1160 -300 2 1 {name=M8
L=1
W=34.8
nf=2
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
C {lab_pin.sym} -1180 -300 0 0 {name=l6 lab=vbp}
T {one unit of M10} -1230 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1160 100 2 1 {name=M7
L=1.5
W=3.45
nf=2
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
C {lab_pin.sym} -1180 100 0 0 {name=l7 lab=vbn}
T {one unit of M9,
deep n-well} -1230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -920 -300 0 1 {name=MB_ref
L=3
W=3.5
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
C {lab_pin.sym} -900 -300 0 1 {name=l8 lab=vbp}
T {minus side,
one unit of MA on ref} -930 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -300 0 1 {name=MB_first
L=3
W=3.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -660 -300 0 1 {name=l16 lab=vbp}
C {lab_pin.sym} -760 -300 0 0 {name=l17 lab=first}
T {three units of MA on first
cancel 3/4 of the mirror's
output conductance} -690 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 100 0 1 {name=M6
L=2
W=48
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
T {matches M5} -690 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -300 0 0 {name=MA
L=3
W=3.5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -540 -300 0 0 {name=l9 lab=vbp}
T {plus side, 4 units,
L=3 for a gain near 20} -490 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -520 100 0 0 {name=M5
L=2
W=48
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
T {L=2 keeps the pole at g near
1 MHz. Longer M5 and M6 leave
a slow tail in the integrator step} -490 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -300 0 0 {name=M3
L=0.5
W=15
nf=2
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
C {lab_pin.sym} -340 -300 0 0 {name=l10 lab=vbpm}
T {L=0.5: body pole near 4 MHz.
Gate on vbpm, so y sits near g
at every corner. nf=2 as M3r} -290 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -300 0 1 {name=M4
L=0.5
W=15
nf=2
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
C {lab_pin.sym} -20 -300 0 1 {name=l11 lab=vbpm}
T {matches M3} -50 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -140 3 0 {name=Cm W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {530 fF, ties y to x at the crossover and
slows the error amplifier's loop, whose tail
set the settling error (0.47% at 350 fF, tt)} -290 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 100 2 1 {name=M1
L=4
W=14
nf=2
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
C {lab_pin.sym} -340 100 0 0 {name=l12 lab=vbn}
T {deep n-well, L=4 for gmb/gds of 33.
nf=2 with vss on the shared
diffusion: a third of the
summing node's junction leak} -470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 100 2 0 {name=M2
L=4
W=14
nf=2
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
C {lab_pin.sym} -20 100 0 1 {name=l13 lab=vbn}
T {matches M1} -50 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 2 0 {name=M10
L=1
W=34.8
nf=2
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 -300 0 1 {name=l14 lab=vbp}
T {9 units, L=1 for gain. W sets
the trip near mid-rail at ff_hot,
where junctions load first.
nf=2 with vdd on the shared diffusion} 320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 100 2 0 {name=M9
L=1.5
W=3.45
nf=2
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 100 0 1 {name=l15 lab=vbn}
T {9 units, deep n-well, L=1.5
for gain. nf=2 with vss on
the shared diffusion} 320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -100 1 0 {name=Cc W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {Miller, 400 fF: at 240 fF the
extracted layout gave the first
integrator 42 deg at ff_hot} 190 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -300 0 0 {name=M3r
L=0.5
W=7.5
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
C {lab_pin.sym} 760 -300 0 1 {name=l19 lab=g}
C {sky130_fd_pr/res_generic_m1.sym} 730 -300 1 0 {name=Rstrap_g
W=1
L=1
model=res_generic_m1
mult=1}
T {metal strap, where the stability
bench breaks the replica's loop} 690 -280 0 0 0.2 0.2 {}
C {lab_wire.sym} 610 -220 0 0 {name=l20 lab=vbpm}
C {lab_wire.sym} 680 -300 0 0 {name=l26 lab=gb}
T {one finger of M3, diode,
body on g} 660 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 100 2 1 {name=M1r
L=4
W=7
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
C {lab_pin.sym} 600 100 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 700 100 0 1 {name=l22 lab=inp}
T {one finger of M1, body on inp
(vcm), deep n-well} 660 150 0 0 0.2 0.2 {}
T {Wiring estimates, not extracted} 760 -40 0 0 0.3 0.3 {}
C {capa.sym} 800 100 0 0 {name=Cwire_x value=3f m=1}
C {capa.sym} 880 100 0 0 {name=Cwire_first value=5f m=1}
C {capa.sym} 960 100 0 0 {name=Cwire_y value=3f m=1}
C {lab_pin.sym} 800 20 0 0 {name=l25 lab=x}
C {lab_pin.sym} 880 20 0 0 {name=l23 lab=first}
C {lab_pin.sym} 960 20 0 0 {name=l24 lab=y}
