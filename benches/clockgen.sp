* clockgen: start-up from the supply ramp, then phases, gaps and boosted levels with the real switch loads
.param period=7.8125u
.param ramp=10u
.param cycles=24
.csparam stop={ramp+cycles*period}

* The start-up latches regenerate within nanoseconds at edges that carry no breakpoint.
* At the default trtol of 7 the solver steps across them and a latch can land in the
* wrong state, so the truncation error is held 7 times tighter, as in the dc bench.
.option trtol=1

* clockgen supply apart from the bias, so its own current is measured
Vclockgen vdd 0 PWL(0 0 {ramp} {vdd})
Vbench vdd_bench 0 PWL(0 0 {ramp} {vdd})

* vbnc from the bias block and a 100 nA bench current, as in the modulator
Ibias vdd_bench ibias 100n
Xbias ibias vbn vbp vcm vdd_bench 0 vbnc bias

* 128 kHz clock with 20 ns edges, first rising edge half a period after the ramp
Vclock clk_source 0 PULSE(0 {vdd} {ramp+period/2} 20n 20n {period/2-20n} {period})
Rclock clk_source clk 1k

* Bit changes mid phase 1 so that both DAC lines fire. test_en rises mid phase 2 late in
* the run, so that p1in and p1ref both pulse in the measured cycles.
Vbit bit 0 PULSE(0 {vdd} {ramp+3*period/4} 20n 20n {period-20n} {2*period})
Vtest test_en 0 PWL(0 0 {ramp+(cycles-3.25)*period} 0 {ramp+(cycles-3.25)*period+20n} {vdd})

Xdut clk vbnc bit test_en p1 p2 p1e_bst p1_bst p2e_bst p2_bst p1in_bst p1ref_bst dhi_bst dlo_bst cmp_clk
+ rst_bst vdd 0 clockgen

* switch loads, channels at ground for the largest gate charge
Xp1e_wide p1e_bst 0 0 0 switch_wide
Xp1e_small p1e_bst 0 0 0 switch
Xp1in_wide p1in_bst 0 0 0 switch_wide
Xp1in_small p1in_bst 0 0 0 switch
Xp1ref_wide p1ref_bst 0 0 0 switch_wide
Xp1ref_small p1ref_bst 0 0 0 switch
Xp1_small1 p1_bst 0 0 0 switch
Xp1_small2 p1_bst 0 0 0 switch
Xp1_small3 p1_bst 0 0 0 switch
Xp2e_wide p2e_bst 0 0 0 switch_wide
Xp2e_small p2e_bst 0 0 0 switch
Xp2_small1 p2_bst 0 0 0 switch
Xp2_small2 p2_bst 0 0 0 switch
Xp2_small3 p2_bst 0 0 0 switch
Xp2_small4 p2_bst 0 0 0 switch
Xp2_small5 p2_bst 0 0 0 switch
Xp2_small6 p2_bst 0 0 0 switch
Xdhi_wide dhi_bst 0 0 0 switch_wide
Xdlo_wide dlo_bst 0 0 0 switch_wide
Xrst_wide rst_bst 0 0 0 switch_wide
Xrst_small1 rst_bst 0 0 0 switch
Xrst_small2 rst_bst 0 0 0 switch
Xrst_small3 rst_bst 0 0 0 switch

* wiring estimate, 5 fF a line and 1 fF a switch
Cwire_p1e p1e_bst 0 7f
Cwire_p1in p1in_bst 0 7f
Cwire_p1ref p1ref_bst 0 7f
Cwire_p1 p1_bst 0 8f
Cwire_p2e p2e_bst 0 7f
Cwire_p2 p2_bst 0 11f
Cwire_dhi dhi_bst 0 6f
Cwire_dlo dlo_bst 0 6f
Cwire_rst rst_bst 0 9f

* logic loads: trim plate drivers on p1 and p2, the comparator clock input
Cp1 p1 0 10f
Cp2 p2 0 10f
Ccmp cmp_clk 0 20f

.save v(vdd) v(clk) v(cmp_clk) v(p1e_bst) v(p1_bst) v(p2e_bst) v(p2_bst) v(p1in_bst) v(p1ref_bst)
+ v(dhi_bst) v(dlo_bst) v(rst_bst) i(Vclockgen)
.control
tran 5n $&stop 0 50n
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(vdd) v(clk) v(cmp_clk) v(p1e_bst) v(p1_bst) v(p2e_bst) v(p2_bst) v(p1in_bst) v(p1ref_bst) v(dhi_bst) v(dlo_bst) v(rst_bst) i(Vclockgen)
rusage everything > rusage.txt
.endc
.end
