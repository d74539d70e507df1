v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vbn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Gate biases from the 100 nA input, and vcm for the OTA inputs and sampling top plates} 0 -440 0 0 0.3 0.3 {}
T {Rlink is the metal strap from the ibias pad to the vbn diode. It keeps ibias and vbn as two nets, so the pin and the bias bus keep their own names.} 0 -400 0 0 0.3 0.3 {}
T {vcm is a push-pull follower. Mup sources from vdd and Mdn sinks, with its gate one PMOS drop above vcm, so a sampling kick of either sign turns one of them on exponentially and is gone within phase 1.} 0 -360 0 0 0.3 0.3 {}
T {Msink sets the quiescent current, so vcm sits about UT ln 50 below the old follower level over corners and rises with temperature like it.} 0 -320 0 0 0.3 0.3 {}
T {References} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -100 0 0 {name=Rlink
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=vbn}
T {metal strap, about 0.1 Ohm} -40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=Mbn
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
C {lab_pin.sym} 320 -130 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 320 -70 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 320 -100 0 0 {name=l6 lab=vss}
T {W=5 L=1 diode, copied by every block that takes vbn} 260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=Mcopy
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
C {lab_pin.sym} 620 -130 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 620 -70 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 620 -100 0 0 {name=l10 lab=vss}
T {half of Mbn, 50 nA into the vbp diode} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=Mbp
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
C {lab_pin.sym} 920 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 920 -70 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 880 -100 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 920 -100 0 0 {name=l14 lab=vdd}
T {L=0.5 like the OTA PMOS, sized so vbp stays near 85 mV at ss_cold and Mcopy keeps its headroom} 860 -50 0 0 0.2 0.2 {}
T {Common mode} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=Mup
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
C {lab_pin.sym} 20 290 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} -20 320 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 20 320 0 0 {name=l18 lab=vss}
T {470 wide, so vcm sits near 0.12 V at 150 nA} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=Msink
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
C {lab_pin.sym} 320 290 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 320 350 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=vss}
T {150 nA, 1.5 times Mbn} 260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=Mshiftbias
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
C {lab_pin.sym} 620 290 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 620 350 0 0 {name=l24 lab=shift}
C {lab_pin.sym} 580 320 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 620 320 0 0 {name=l26 lab=vdd}
T {about 100 nA, so shift slews 0.5 V/us into the Mdn gate} 560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=Mshift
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
C {lab_pin.sym} 920 290 0 0 {name=l27 lab=shift}
C {lab_pin.sym} 920 350 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 920 320 0 0 {name=l30 lab=shift}
T {body on its source, so shift stays one drop above vcm} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=Mdn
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
C {lab_pin.sym} 1220 290 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 1220 350 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l33 lab=shift}
C {lab_pin.sym} 1220 320 0 0 {name=l34 lab=vss}
T {sinks the positive kicks; carries about a quarter of Msink at rest} 1160 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 320 0 0 {name=Cvcm W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 1500 350 0 0 {name=l36 lab=vss}
T {3.2 pF, so a full kick from Cs1, Cs2 and the trim array is near 100 mV} 1460 370 0 0 0.2 0.2 {}
