* adder: passive charge-sharing sum u + 8 x1 + 16 x2 on a top plate reset to VDD
.subckt adder vin vref x1 x2 top reference p1in_bst p1ref_bst p1_bst p2_bst vdd vss

* input weight 1 (9 units), the unit that the other weights scale
XCu top bottom_u sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=9 m=9

* x1 weight 8 (72 units), so a1 b1 = 2
XCx1 top bottom_x1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=72 m=72

* x2 weight 16 (144 units), so a1 a2 b2 = 1 with a2 = 1/4
XCx2 top bottom_x2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=144 m=144

* Reference side, 225 units held at vref, the same as the three input branches
* together. Its reset charge and kickback then match the top plate's.
XCref reference vref sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=225 m=225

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
