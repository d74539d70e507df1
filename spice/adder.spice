* adder: passive charge-sharing sum u + 8 x1 + 8 x2 on a top plate reset to VDD
.subckt adder vin vref x1 x2 top reference p1in_bst p1ref_bst p1_bst p2_bst vdd vss

* weights 1 : 8 : 8 from 9, 72 and 72 units
XCu top bottom_u sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=9 m=9
XCx1 top bottom_x1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=72 m=72
XCx2 top bottom_x2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=72 m=72

* comparator reference side, the same 153 units held at vref
XCref reference vref sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=153 m=153

* phase 1: inputs
Xu_in p1in_bst bottom_u vin vss switch
Xu_test p1ref_bst bottom_u vref vss switch
Xx1_in p1_bst bottom_x1 x1 vss switch
Xx2_in p1_bst bottom_x2 x2 vss switch

* phase 2: bottom plates to vref, both top plates to VDD
Xu_reset p2_bst bottom_u vref vss switch
Xx1_reset p2_bst bottom_x1 vref vss switch
Xx2_reset p2_bst bottom_x2 vref vss switch
Xtop_reset p2_bst top vdd vss switch
Xreference_reset p2_bst reference vdd vss switch

* wiring estimates, not extracted
Cwire_top top vss 5f
Cwire_reference reference vss 5f
.ends adder
