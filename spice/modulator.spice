* modulator: second-order CIFF loop in the 0.5 V domain
.subckt modulator vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit vdd vss

* vbnc, the clock generator's bias line, follows vbn through a filter that damps its delay cells' kicks
Xbias ibias vbn vbp vcm vdd vss vbnc bias

Xclock clk vbnc bit test_en p1 p2 p1e_bst p1_bst p2e_bst p2_bst p1in_bst p1ref_bst dhi_bst dlo_bst
+ cmp_clk rst_bst vdd vss clockgen

Xintegrator1 vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 rst_bst
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd vss integrator1
Xintegrator2 x1 vref vcm x2 p1e_bst p1_bst p2e_bst p2_bst rst_bst vbn vbp vdd vss integrator2

Xadder vin vref x1 x2 sum reference p1in_bst p1ref_bst p1_bst p2_bst vdd vss adder
Xcomparator sum reference cmp_clk bit vdd vss comparator

* wiring estimates, not extracted: 5 fF a line and 1 fF a switch, as on the clock generator bench
Cwire_p1e p1e_bst vss 7f
Cwire_p1in p1in_bst vss 7f
Cwire_p1ref p1ref_bst vss 7f
Cwire_p1 p1_bst vss 8f
Cwire_p2e p2e_bst vss 7f
Cwire_p2 p2_bst vss 11f
Cwire_dhi dhi_bst vss 6f
Cwire_dlo dlo_bst vss 6f
Cwire_rst rst_bst vss 9f
Cwire_cmp_clk cmp_clk vss 5f
.ends modulator
