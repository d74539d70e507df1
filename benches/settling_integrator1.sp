* settling_integrator1: the drawn first integrator's largest phase-2 step, at the shortest phase
.param period=7.8125u
.param input_fs=0.75
.param code=32
.param boost=2
.param gap=500n
.param edge=20n

* Phase timing is idealised here, the clockgen bench holds the real gaps. The phase-2
* window is the half period less the longest non-overlap, and the gates sit at the
* lowest boosted level, so this is the short end of the settling window. The step
* comes after 150 us, once the amplifier has settled from the initial state, and the
* final level 150 us after it.
.param p1_on=150u
.param p1_off={p1_on + period/2 - gap}
.param p2_on={p1_on + period/2}
.param p2_off={p1_on + period - gap}
.param hold={p2_on + 150u}
.csparam hold={hold}
.csparam tend={hold+1u}
.csparam supply={vdd}
.csparam p1_off={p1_off}
.csparam p2_off={p2_off}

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

* input at 0.75 FS through 10 kOhm, DAC to vss, so the step is 0.22 VDD at x1
Vinput input 0 {vdd/2*(1+input_fs)}
Rinput input vin 10k
Vmid mid 0 {vdd/2}
Rmid mid vref 10k

* early phases fall 100 ns ahead of their late phases
Vp1e p1e_bst 0 PWL(0 {boost*vdd} {p1_off-100n} {boost*vdd} {p1_off-100n+edge} 0)
Vp1in p1in_bst 0 PWL(0 {boost*vdd} {p1_off} {boost*vdd} {p1_off+edge} 0)
Vp1ref p1ref_bst 0 0
Vp2e p2e_bst 0 PWL(0 0 {p2_on} 0 {p2_on+edge} {boost*vdd})
Vdlo dlo_bst 0 PWL(0 0 {p2_on} 0 {p2_on+edge} {boost*vdd})
Vdhi dhi_bst 0 0
Vp2 p2 0 PWL(0 0 {p2_on} 0 {p2_on+edge} {vdd})

Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

Xintegrator vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 0
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd 0 integrator1

* second integrator's sampling capacitor and the adder's x1 branch, both idle in phase 2
Cnext x1 0 20f

* Bench reset: Cf1 is held at VDD/2 - vcm until 10 us before the step, so x1 starts at
* mid-rail with the amplifier settled.
Vreset reset 0 PWL(0 1 {p1_on-10u} 1 {p1_on-10u+edge} 0)
Sreset x1 offset reset 0 reset_switch
Eoffset offset xintegrator.sum mid vcm 1
.model reset_switch sw(vt=0.5 vh=0.1 ron=1k roff=1e16)
.save v(x1)
.control
tran 5n $&tend 0 100n
meas tran before find v(x1) at=$&p1_off
meas tran settled find v(x1) at=$&p2_off
meas tran final find v(x1) at=$&hold
let step = final - before
let settling_error_pct = 100 * abs(settled - final) / abs(step)
let step_vdd = abs(step) / supply
echo "step_vdd = $&step_vdd"
echo "settling_error_pct = $&settling_error_pct"
rusage everything > rusage.txt
.endc
.end
