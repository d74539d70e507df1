* modulator: second-order CIFF loop in the 0.5 V domain
.subckt modulator vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit vdd vss

Xbias ibias vbn vbp vcm vdd vss bias

Xclock clk vbn bit test_en p1 p2 p1e_bst p1_bst p2e_bst p2_bst p1in_bst p1ref_bst dhi_bst dlo_bst
+ cmp_clk vdd vss clockgen

Xintegrator1 vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd vss integrator1
Xintegrator2 x1 vref vcm x2 p1e_bst p1_bst p2e_bst p2_bst vbn vbp vdd vss integrator2

Xadder vin vref x1 x2 sum reference p1in_bst p1ref_bst p1_bst p2_bst vdd vss adder
Xcomparator sum reference cmp_clk bit vdd vss comparator
.ends modulator
