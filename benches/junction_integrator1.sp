* junction_integrator1: drift of the drawn first integrator from the junctions on its summing node
.param period=7.8125u
.param boost=2
.param code=32
.param start=150u
.param stop=300u
.csparam start={start}
.csparam stop={stop}
.csparam tend={stop+1u}
.csparam period={period}

* Phase 2 held, so Cs1's top plate and its switches hang on the summing node too.
* The drift is taken after 150 us, once the amplifier has settled from the initial state.
* Whatever current the node draws is integrated on Cf1, and in the loop the same
* charge over a period reads as an input offset of I T / Cs1 = 4 T dV(x1)/dt.
* The bias block is not drawn, so this bench builds it from the kit's devices at the bias
* block's sizes, with its vcm level shifter and its decoupling capacitors.
Vsupply vdd 0 {vdd}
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

Vmid mid 0 {vdd/2}
Rmid mid vref 10k
Rinput mid vin 10k

Vp1e p1e_bst 0 0
Vp1in p1in_bst 0 0
Vp1ref p1ref_bst 0 0
Vp2e p2e_bst 0 {boost*vdd}
Vdlo dlo_bst 0 {boost*vdd}
Vdhi dhi_bst 0 0
Vp2 p2 0 {vdd}

Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

Xintegrator vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 0
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd 0 integrator1

.ic v(x1)={vdd/2}
.save v(x1) v(vcm)
.control
tran 50n $&tend 0 200n
meas tran early find v(x1) at=$&start
meas tran late find v(x1) at=$&stop
meas tran common find v(vcm) at=$&stop
let slope = (late - early) / (stop - start)
let junction_offset_mv = abs(4 * period * slope) * 1e3
let drift_uv_per_us = slope
let vcm_mv = common * 1e3
echo "vcm_mv = $&vcm_mv"
echo "drift_uv_per_us = $&drift_uv_per_us"
echo "junction_offset_mv = $&junction_offset_mv"
rusage everything > rusage.txt
.endc
.end
