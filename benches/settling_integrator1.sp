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

* The bias block is not drawn, so it is built from kit devices at its sizes.
Vsupply vdd 0 {vdd}
.include benches/bias_kit.inc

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
