* integrator2: second delaying integrator, a2 = Cs2/Cf2 = 1/4
.subckt integrator2 x1 vref vcm x2 p1e_bst p1_bst p2e_bst p2_bst rst_bst vbn vbp vdd vss

* Cs2 is 76 units (0.20 pF) for a2 = 1/4, which halves the swing of x2 against
* a2 = 1/2. The loop equations keep x2 within -0.05 to +0.19 FS at +-0.75 FS.
XCs2 top bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=76 m=76

* Cf2 is 302 units (0.80 pF), the load that ota2's phase margin was set with
XCf2 sum x2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=302 m=302

* x1 against vref, so x1 centres at mid-rail
Xin p1_bst bottom x1 vss switch
Xref p2_bst bottom vref vss switch
Xsample p1e_bst top vcm vss switch
Xtransfer p2e_bst top sum vss switch

Xota vcm sum x2 vbn vbp vdd vss ota2

* start-up reset to mid-rail, as in integrator1; ota2 drives half the current, so small switches
Xreset_out rst_bst x2 vref vss switch
Xreset_sum rst_bst sum vcm vss switch

* wiring estimates, not extracted
Cwire_top top vss 10f
Cwire_bottom bottom vss 10f
Cwire_sum sum vss 10f
Cwire_x2 x2 vss 20f
.ends integrator2
