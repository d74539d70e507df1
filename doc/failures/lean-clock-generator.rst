Clock generator: a pumped rail in place of the triplers
=======================================================

To shorten whole-modulator runs we tried a clock generator with about 100 MOS in place of 238, where a two-stage
cross-coupled pump clocked by clk holds a boost rail near 2.7 VDD and a double rail near 2 VDD, and each boosted
line is a single inverter on the boost rail. Three versions were run on the clockgen bench from a supply ramp.

1. As first drawn, both phases sat high together for 28 us at tt after the ramp. While the double rail is low, the
   standard-threshold PMOS that pull the line gates up cannot lift them, and each line's PMOS pulls the line up
   from the boost rail. It also stalled at ss_cold, and reached only 2.0 VDD at ff_hot from lvt PMOS leakage.
2. Hold-down devices on the lines and a rail detector kept the rails from ever coming up. The hold-downs fought
   the line PMOS and drained the boost rail, and the detector's own 40 nA held the double rail at 1.58 VDD, below
   its trip point.
3. With the second pump stage gated instead, larger pump capacitors and stronger drivers, tt met every clockgen
   row at 0.21 s of CPU a cycle, about a third of the tripler design. At ss_cold the 0.45 V lvt pump drivers were
   too weak and the boost rail was still rising at 193 us, and at ff_hot lvt PMOS leakage in the pump held the
   boost rail to 1.99 VDD.

Fourth attempt
--------------

The fourth version keeps the phase logic and its starved delays, and replaces the eight triplers with one pump and
a level-shifting driver for each line, 180 MOS in all. Stage 1 of the pump lifts vdd to v2 and stage 2 lifts v2 to
v3. Both stages hang on the same two bottom plates, with 3.6 pF in each branch and 0.8 pF on each rail. Each line
has a split-input level shifter on v3 and a standard-threshold inverter that drives the line from v3. In the level
shifter the 0.5 V input also drives the lower PMOS of each side, which is only weakly on while the lvt NMOS pulls
that side down, so the contention follows the NMOS over corners. The shifter's gate node sits at v3 while its
line is low and starts the delays, as the tripler's gate node did.

Three problems were met on the way and fixed:

1. With the first stage of each driver on v2 (a standard-threshold PMOS from v2 and an lvt NMOS), the drivers work
   only while v2 is close to 2 VDD, because that PMOS has 2 VDD of drive when on and VDD when off. Under load v2
   fell to 1.6 VDD at ss_cold, the first stages could no longer pull up, and dhi_bst and dlo_bst sat high
   together. The split-input shifter on v3 needs no v2.
2. Cross-coupled lvt transfer PMOS were too weak at ss_cold and leaked at ff_hot, as in the third attempt.
   Standard-threshold transfer PMOS take their gates from nodes that swing a whole step (the opposite bottom plate
   in stage 1, the opposite stage 1 node in stage 2), so they get 2 VDD of drive and leak little. Both stages
   switch on the same plates to keep those gates in phase.
3. At ff_hot the lines rose with v3 while v3 was still near VDD, before the shifters could hold them. An NMOS on
   each line, driven by the 0.5 V complement of its input, holds the line low.

The clockgen bench then met every row at the three corners (signoff sim, clockgen bench, schematic):

======== ============ =========== =========== ========= ========== ========= ===========
corner   settled (us) gap (ns)    max (ns)    early     boost      peak (V)  supply (uA)
                                              gap (ns)  (VDD)
======== ============ =========== =========== ========= ========== ========= ===========
tt       68.6         239.9       285.8       119.3     2.61       1.39      0.382
ss_cold  142.8        263.5       363.7       459.3     2.40       1.14      0.275
ff_hot   60.8         137.7       176.7       63.7      2.51       1.49      1.539
======== ============ =========== =========== ========= ========== ========= ===========

The attempt still fails, for two reasons.

First, the switch bench holds a fixed supply and measures the DAC switch in the fourth clock cycle, about 20 us
after the clock starts. From a cold start the pump needs 60 us to 140 us, because its nodes sit near 0.35 V at
first, so the charge NMOS see little gate drive and the transfer PMOS see less. At ss_cold v3 had reached only
0.33 V after 31 us and the bench found no measure, and at tt ron_c came out at 320 ns against 100 ns (gate_ratio
2.07). At ff_hot the switch met both rows (4.4 ns, 2.34 VDD). A refill PMOS on each node, switched like the tripler's hold
precharge, left v3 at 0.35 V after 31 us at ss_cold, because the standard-threshold transfer PMOS need more gate
drive than the nodes have at first. The triplers boost from the first edge, so this bench has never needed any
settling time. A pumped rail passes it only if it comes up within three cycles at ss_cold.

Second, the run time fell by less than a quarter. On a 40-cycle copy of the dc deck at tt (one run at a time, with
two other simulations sharing the machine) we measured:

=============================================== ============ ================= ==========
clock generator                                 run time (s) Newton iterations timepoints
=============================================== ============ ================= ==========
triplers                                        53.7         60,013            9,177
pumped rail (first variant)                     42.0         56,964            9,281
kept logic, ideal drivers and rails             24.4         45,951            8,649
ideal line sources with the same timing         13.9         37,416            10,058
=============================================== ============ ================= ==========

The last two rows are diagnostics only. The pumped rail cut the device count, and so the cost of each iteration,
but hardly the iterations. The kept logic alone, with its 80 MOS and slow starved edges, adds 10.5 s and 8,500
iterations to the ideal case, and the level shifters and pump add another 17.6 s and 11,000 iterations. A 288-cycle
run of 120 s scales to 17 s for this deck, which leaves about 3 s for the whole generator, so the logic on its own
is more than three times over.

The whole 288-cycle dc run at tt, input_fs 0.5, under the same load, gave:

============================================= ============ ======= ============== ==========
clock generator                               run time (s) count   density error  power (uW)
============================================= ============ ======= ============== ==========
triplers                                      381.8        191     0.78% of FS    2.28
pumped rail, 1.8 pF rails, stage 1 W=8        290.3        191     0.78% of FS    2.27
pumped rail, 0.8 pF rails, stage 1 W=12       298.3        189     2.34% of FS    2.29
============================================= ============ ======= ============== ==========

The first pumped variant settled in 170 us at ss_cold (boost 2.22 VDD). The second, with smaller rail capacitors
and a wider stage 1, settled in 143 us but moved the count by two and missed the density row. The two changes were
not run apart. The 40-cycle figures above are from the first variant, and the clockgen table from the second.

During start-up at ff_hot a line of each phase sat above VDD/2 for about 1 us (the triplers: 150 ns). The late-phase
node of the kept logic floats until its starved delay is triggered, and at ff_hot it leaks high while v3 is still
too low for the shifters to hold their gate nodes, so both logic phases start high together.

A 120 s run therefore needs a generator whose logic and drivers together cost little more than ideal sources, and
a rail that is up within a few cycles at ss_cold. The tripler design stays, and the pumped version is not kept in the tree.
