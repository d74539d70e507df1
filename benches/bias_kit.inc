* bias block from kit devices at its own sizes, for the drawn integrator's benches
Ibias vdd ibias 100n
Rlink vbn ibias sky130_fd_pr__res_generic_m1 W=1 L=1
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcopy vbp vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xup vdd vbn vcm 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=470 nf=1 ad=136.3 as=136.3 pd=940.58 ps=940.58
Xsink vcm vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xshiftbias shift vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xshift 0 vcm shift shift sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdown vcm shift 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
Xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xcbnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
Xlink vbnc 0 vbn vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
