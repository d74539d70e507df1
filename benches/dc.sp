* blendsm dc: whole modulator on transistors, 32 settling and 256 counted cycles
.param input_fs=0
.param code=32
.param test_mode=0
.include benches/stimulus.inc

* The assemblies. Signoff supplies the leaves, and the drawn ota1 from its extraction,
* because only leaves and drawn blocks are cells in its configuration.
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/adder.spice
.include spice/modulator.spice

* The comparator regenerates and resets within nanoseconds at edges that the clock
* generator makes, which carry no breakpoint. At the default trtol of 7 the solver
* steps across them and some decisions land in the wrong state, so the truncation
* error is held 7 times tighter.
.option trtol=1

Vmode test_en 0 {vdd*test_mode}

* the loop alone, so the shifters' edges don't slow the run
Xdut vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit vdd 0 modulator

.save v(clk) v(bit) v(vdd) v(input) v(xdut.x1) v(xdut.x2) i(Vsupply)
+ v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.xintegrator1.xota.y) v(xdut.xintegrator2.xota.y)
+ v(xdut.p1e_bst) v(xdut.p1_bst) v(xdut.p1in_bst) v(xdut.p1ref_bst) v(xdut.p2e_bst) v(xdut.p2_bst)
+ v(xdut.dhi_bst) v(xdut.dlo_bst) v(xdut.cmp_clk)
.control
tran 20n 2.272m 0 200n
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(clk) v(bit) v(vdd) v(input) v(xdut.x1) v(xdut.x2) i(Vsupply) v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.xintegrator1.xota.y) v(xdut.xintegrator2.xota.y) v(xdut.p1e_bst) v(xdut.p1_bst) v(xdut.p1in_bst) v(xdut.p1ref_bst) v(xdut.p2e_bst) v(xdut.p2_bst) v(xdut.dhi_bst) v(xdut.dlo_bst) v(xdut.cmp_clk)
rusage everything > rusage.txt
.endc
.end
