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
* The bias block is not drawn, so it is built from kit devices at its sizes.
Vsupply vdd 0 {vdd}
.include benches/bias_kit.inc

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
