* trim_integrator1: charge of trim codes 0, 31, 32, 33 and 63 on the drawn first integrator
.param period=31.25u
.param boost=2
.param gap=300n
.param edge=20n
.param code=32
.param input_lsb=0
.param cycles=6
.csparam tend={cycles*period}

* The period is four times the modulator's, so that every transfer settles at ss_cold too
* and the figure is the plates' charge alone. The settling bench judges the transfer at
* the modulator's clock.

* Each run resets the integrator in its first phase 1 and lets the DAC alternate, so over
* an even number of cycles only the trim plates and the input move x1. Each code runs
* with the input that it should cancel, 32 - code trim steps, so x1 stays near its
* normal range and the amplifier's finite gain acts only on the residue. The residue is
* read in units of the drift that an input step gives at code 32, so Cs1 and its wiring
* divide out (meas/trim_weight.tcl).
Vsupply vdd 0 {vdd}
.include benches/bias_kit.inc

Vinput input 0 {vdd/2 + input_lsb*vdd/312}
Rinput input vin 10k
Vmid mid 0 {vdd/2}
Rmid mid vref 10k

* phase 1 from time zero and phase 2 from half a period, each early phase off 100 ns ahead
Vp1e p1e_bst 0 PULSE({boost*vdd} 0 {period/2-gap-100n} {edge} {edge} {period/2+gap+100n-2*edge} {period})
Vp1in p1in_bst 0 PULSE({boost*vdd} 0 {period/2-gap} {edge} {edge} {period/2+gap-2*edge} {period})
Vp1ref p1ref_bst 0 0
Vp2e p2e_bst 0 PULSE(0 {boost*vdd} {period/2} {edge} {edge} {period/2-gap-100n-edge} {period})
Vp2 p2 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-gap-edge} {period})
Vrst rst_bst 0 PWL(0 {boost*vdd} {period/2-gap} {boost*vdd} {period/2-gap+edge} 0)

* DAC to vdd in even cycles and to vss in odd ones
Vdhi dhi_bst 0 PULSE(0 {boost*vdd} {period/2} {edge} {edge} {period/2-gap-edge} {2*period})
Vdlo dlo_bst 0 PULSE(0 {boost*vdd} {3*period/2} {edge} {edge} {period/2-gap-edge} {2*period})

Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

Xintegrator vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 rst_bst
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd 0 integrator1

* second integrator's sampling capacitor and the adder's x1 branch
Cnext x1 0 20f

.save v(x1) v(p2) v(input)
.control
set wr_singlescale
set wr_vecnames
foreach value 0 31 32 33 63
  alterparam code = $value
  let cancel = 32 - $value
  alterparam input_lsb = $&cancel
  reset
  tran 5n $&tend 0 100n
  set name = "trim_code{$value}.txt"
  wrdata $name v(x1) v(p2) v(input)
end

* input 8 trim steps up, at code 32
alterparam code = 32
alterparam input_lsb = 8
reset
tran 5n $&tend 0 100n
wrdata trim_step.txt v(x1) v(p2) v(input)
rusage everything > rusage.txt
.endc
.end
