* cmrr_ota1: DC common-mode rejection of ota1 alone, for its extracted layout

* The inputs take their DC levels through 1e12 H inductors and their AC through 1 F
* capacitors. inp sits at vcm, and a servo on inn holds out at mid-rail, so the
* operating point is the integrator's. At 10 mHz the inductors are open and the
* capacitors short, so the OTA runs open loop there.

* The bias block is not drawn, so this bench builds vbn, vbp and vcm from kit devices
* sized as in the bias block, without its decoupling and the clock generator's vbnc line.
Vsupply vdd 0 {vdd}
Ibn vdd vbn 100n
Xdiode_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xcopy vbp vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xfollower vdd vbn vcm 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=470 nf=1 ad=136.3 as=136.3 pd=940.58 ps=940.58
Xsink vcm vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xshift_bias shift vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xshift 0 vcm shift shift sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpull_down vcm shift 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Xdut inp inn out vbn vbp vdd 0 ota1
Cload out 0 1p

Lbias_p vcm inp 1e12
Bservo servo 0 V=v(out) - v(vdd)/2 + v(vcm)
Lbias_n servo inn 1e12

Vac_p drive_p 0 DC 0 AC 1
Vac_n drive_n 0 DC 0 AC 1
Ccouple_p drive_p inp 1
Ccouple_n drive_n inn 1

.include benches/cmrr.inc
.end
