* integrator1: first delaying integrator, Cs1 with trim, Cf1 = 4 Cs1
.subckt integrator1 vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2 rst_bst
+ t0 t1 t2 t3 t4 t5 vbn vbp vdd vss

* sampling capacitor, 312 units of 1 x 1 um so the trim step is VDD/312
XCs1 top bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=312 m=312

* integrating capacitor, 1248 units for a1 = 1/4
XCf1 sum x1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1248 m=1248

* bottom plate: input or reference in phase 1, a rail in phase 2
Xin p1in_bst bottom vin vss switch_wide
Xref p1ref_bst bottom vref vss switch_wide
Xhigh dhi_bst bottom vdd vss switch_wide
Xlow dlo_bst bottom vss vss switch_wide

* Top plate: vcm early in phase 1, summing node in phase 2. The small switch is used
* here because its channel charge lands on Cs1 as offset, and it still gives about
* 8 ns of Ron C with the plate near vcm.
Xsample p1e_bst top vcm vss switch
Xtransfer p2e_bst top sum vss switch

Xtrim t0 t1 t2 t3 t4 t5 p2 top vdd vss trim
Xota vcm sum x1 vbn vbp vdd vss ota1

* Start-up reset, closed in the first phase-1 pulses after power-up: x1 to vref and the
* summing node to vcm, so Cf1 holds vref - vcm and x1 starts at mid-rail, where the loop
* sits in steady operation. x1's switch is wide because ota1 fights it with its inputs
* equal, and the summing node's switch is small because it passes only Cf1's charge.
Xreset_out rst_bst x1 vref vss switch_wide
Xreset_sum rst_bst sum vcm vss switch

* wiring estimates, not extracted
Cwire_top top vss 20f
Cwire_bottom bottom vss 20f
Cwire_sum sum vss 10f
Cwire_x1 x1 vss 20f
.ends integrator1
