* blendsm settling: first integrator's largest phase-2 step, phases from the clock generator
.param period=7.8125u
.param input_fs=0.75
.param code=32
.param start=5u
.param cycles=10
.param hold=150u
.param step_share=1

* The specification's clock has no duty tolerance, so it runs at 50% as on the dc bench,
* and phase 2 is what the clock generator leaves of the half period at the corner. The
* last phase 2 is held open for 150 us. x1 is read where p2e_bst would have fallen, one
* period after the last rise plus that rise's delay to p2e_bst, and its final level is
* taken late in the held phase (meas/settling.tcl).
.param measured_rise={start + cycles*period}
.param measured_fall={measured_rise + period/2}
.param step_time={measured_rise - period/4}
.csparam tend={measured_fall + hold}

* summing-node starting level, taken from vcm by the first operating point
.param sum_start=0.1

* A reading of 0.1% of a 0.1 V step needs a finer tolerance than the project's 1e-3.
.option reltol=1e-4

Vsupply vdd 0 {vdd}
Ibias vdd ibias 100n

* Input held at vss with the DAC at vss, so every cycle before the step moves no charge.
* It rises to 0.75 FS in the phase 2 ahead of the measured cycle, and the DAC stays at
* vss for the largest step (0.22 VDD at x1).
Vinput input 0 PWL(0 0 {step_time} 0 {step_time+20n} {step_share*vdd/2*(1+input_fs)})
Rinput input vin 10k
Vmid mid 0 {vdd/2}
Rmid mid vref 10k
Cpad_vin vin 0 1p
Cpad_vref vref 0 1p
Vbit bit 0 0
Vtest test_en 0 0

* 128 kHz clock with 20 ns edges, low after the measured phase 1
Vclock clk_source 0 PULSE(0 {vdd} {start} 20n 20n {period/2-20n} {period} {cycles+1})
Rclock clk_source clk 1k

Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/adder.spice

* The modulator's blocks and wiring estimates with the loop opened at bit, so the clock
* lines, the bias lines and x1 carry their loads from the whole circuit.
Xbias ibias vbn vbp vcm vdd 0 vbnc bias
Xclock clk vbnc bit test_en p1 p2 p1e_bst p1_bst p2e_bst p2_bst p1in_bst p1ref_bst dhi_bst dlo_bst
+ cmp_clk rst_bst vdd 0 clockgen
Xintegrator1 vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 rst_bst
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd 0 integrator1
Xintegrator2 x1 vref vcm x2 p1e_bst p1_bst p2e_bst p2_bst rst_bst vbn vbp vdd 0 integrator2
Xadder vin vref x1 x2 sum reference p1in_bst p1ref_bst p1_bst p2_bst vdd 0 adder
Xcomparator sum reference cmp_clk decision vdd 0 comparator

Cwire_p1e p1e_bst 0 7f
Cwire_p1in p1in_bst 0 7f
Cwire_p1ref p1ref_bst 0 7f
Cwire_p1 p1_bst 0 8f
Cwire_p2e p2e_bst 0 7f
Cwire_p2 p2_bst 0 11f
Cwire_dhi dhi_bst 0 6f
Cwire_dlo dlo_bst 0 6f
Cwire_cmp_clk cmp_clk 0 5f
Cwire_rst rst_bst 0 9f

* Both integrators start at mid-rail with their summing nodes at vcm. Their capacitors
* have no DC path, so only these initial levels place the states.
.ic v(x1)={vdd/2} v(x2)={vdd/2} v(xintegrator1.sum)={sum_start} v(xintegrator2.sum)={sum_start}

.save v(clk) v(x1) v(p2e_bst) v(vcm)
.control
op
let vcm_level = v(vcm)
alterparam sum_start = $&vcm_level
reset
tran 5n $&tend 0 100n
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(clk) v(x1) v(p2e_bst)

* The same run without the step holds the leak and the charge that the switches inject,
* which the loop sees as offset, and the boosted lines' droop in the held phase.
alterparam step_share=0
reset
tran 5n $&tend 0 100n
wrdata reference.txt v(x1)
rusage everything > rusage.txt
.endc
.end
