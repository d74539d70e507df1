v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias references and the vcm follower} -200 -360 0 0 0.3 0.3 {}
T {Rlink is the metal strap from the ibias pad to the vbn diode.
It keeps ibias and vbn as two nets, so the pin and the bias bus keep their own names.} -200 180 0 0 0.2 0.2 {}
T {vcm is a push-pull follower. Mup sources from vdd and Mdn sinks, with its gate one PMOS drop above vcm,
so a sampling kick of either sign turns one of them on exponentially and is gone within phase 1.
Msink sets the quiescent current, so vcm sits about UT ln 50 below the old follower level over corners
and rises with temperature like it.} 420 180 0 0 0.2 0.2 {}
N -200 -260 780 -260 {lab=vdd}
N -200 100 1120 100 {lab=vss}
N -200 -200 -20 -200 {lab=ibias}
N -20 -200 -20 -180 {lab=ibias}
N -20 -120 -20 -90 {lab=vbn}
N -200 -90 -20 -90 {lab=vbn}
N -20 -90 -20 -60 {lab=vbn}
N -20 -60 -20 -30 {lab=vbn}
N -20 -60 60 -60 {lab=vbn}
N 60 -60 60 0 {lab=vbn}
N 20 0 60 0 {lab=vbn}
N 60 0 100 0 {lab=vbn}
N -20 30 -20 100 {lab=vss}
N 140 30 140 100 {lab=vss}
N 140 -30 140 -120 {lab=vbp}
N 140 -120 140 -170 {lab=vbp}
N 140 -120 220 -120 {lab=vbp}
N 220 -120 220 -200 {lab=vbp}
N 220 -120 280 -120 {lab=vbp}
N 180 -200 220 -200 {lab=vbp}
N 220 -200 420 -200 {lab=vbp}
N 140 -230 140 -260 {lab=vdd}
N 460 -230 460 -260 {lab=vdd}
N 460 -170 460 -130 {lab=shift}
N 460 -130 460 -90 {lab=shift}
N 460 -130 520 -130 {lab=shift}
N 380 -60 420 -60 {lab=vcm}
N 460 -30 460 100 {lab=vss}
N 780 -230 780 -260 {lab=vdd}
N 700 -200 740 -200 {lab=vbn}
N 700 -200 700 -100 {lab=vbn}
N 700 -100 700 0 {lab=vbn}
N 700 0 740 0 {lab=vbn}
N 660 -100 700 -100 {lab=vbn}
N 780 -170 780 -100 {lab=vcm}
N 780 -100 780 -30 {lab=vcm}
N 780 30 780 100 {lab=vss}
N 780 -100 960 -100 {lab=vcm}
N 960 -100 960 -30 {lab=vcm}
N 960 30 960 100 {lab=vss}
N 880 0 920 0 {lab=shift}
N 960 -100 1120 -100 {lab=vcm}
N 1120 -100 1120 -80 {lab=vcm}
N 1120 -20 1120 100 {lab=vss}
N 1120 -100 1280 -100 {lab=vcm}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=ibias}
C {iopin.sym} -200 -90 0 1 {name=p2 lab=vbn}
C {iopin.sym} 1280 -180 0 0 {name=p3 lab=vbp}
C {iopin.sym} 1280 -100 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} -20 -150 0 0 {name=Rlink
W=1
L=1
model=res_generic_m1
mult=1}
T {metal strap, about 0.1 Ohm} -190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 1 {name=Mbn
L=1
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
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vss}
T {W=5 L=1 diode, copied
by every block that takes vbn} -190 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 0 0 0 {name=Mcopy
L=1
W=2.5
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
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=vss}
T {half of Mbn,
50 nA into the vbp diode} 235 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -200 0 1 {name=Mbp
L=0.5
W=10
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
C {lab_pin.sym} 140 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 280 -120 0 1 {name=l13 lab=vbp}
T {L=0.5 like the OTA PMOS, sized so vbp
stays near 85 mV at ss_cold and Mcopy
keeps its headroom} 240 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -200 0 0 {name=Mup
L=1
W=470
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
C {lab_pin.sym} 780 -200 0 1 {name=l4 lab=vss}
T {470 wide, so vcm sits
near 0.12 V at 150 nA} 870 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 0 0 0 {name=Msink
L=1
W=7.5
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
C {lab_pin.sym} 780 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 660 -100 0 0 {name=l6 lab=vbn}
T {150 nA, 1.5 times Mbn} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 0 {name=Mshiftbias
L=0.5
W=20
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
C {lab_pin.sym} 460 -200 0 1 {name=l7 lab=vdd}
T {about 100 nA, so shift slews
0.5 V/us into the Mdn gate} 550 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -60 0 0 {name=Mshift
L=0.5
W=20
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
C {lab_pin.sym} 460 -60 0 1 {name=l8 lab=shift}
C {lab_pin.sym} 380 -60 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 520 -130 0 1 {name=l10 lab=shift}
T {body on its source, so shift
stays one drop above vcm} 550 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=Mdn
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
C {lab_pin.sym} 960 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=shift}
T {sinks the positive kicks; carries
about a quarter of Msink at rest} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -50 0 0 {name=Cvcm W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {3.2 pF, so a full kick from Cs1, Cs2
and the trim array is near 100 mV} 1140 10 0 0 0.2 0.2 {}
N -120 -90 -120 -30 {lab=vbn}
N -120 30 -120 100 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 0 0 0 {name=Cbn W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1 pF: holds vbn through
the gate kicks of every copy} -110 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -230 0 0 {name=Cbp W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1 pF to vdd: holds vbp
through the gate kicks} 330 -300 0 0 0.2 0.2 {}
N 1120 100 1700 100 {lab=vss}
N 1600 -200 1600 -160 {lab=vbn}
N 1600 -100 1700 -100 {lab=vbnc}
N 1700 -100 1700 -80 {lab=vbnc}
N 1700 -20 1700 100 {lab=vss}
N 1700 -100 1800 -100 {lab=vbnc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -50 0 0 {name=Cbnc W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {1 pF: takes the clock
generator's delay-cell kicks} 1720 10 0 0 0.2 0.2 {}
C {iopin.sym} 1800 -100 0 0 {name=p7 lab=vbnc}
T {vbnc is the clock generator's own bias line. Mlink ties it to vbn at DC, so its copies see the
reference diode itself, and with Cbnc it filters the kicks of the delay cells' rail-to-rail edges
before they reach the amplifiers' vbn.} 1400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -130 0 0 {name=Mlink
L=4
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
C {lab_pin.sym} 1600 -200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1560 -130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1600 -130 0 1 {name=l16 lab=vdd}
T {gate at vss, so it conducts in weak inversion
and carries no DC current; L=4 filters the kicks
to a third of what L=1 let through at ff_hot} 1640 -200 0 0 0.2 0.2 {}
