Comparator clock: a pulse at the start of phase 1
=================================================

The comparator used to start evaluating from the unboosted early phase p1e. In the dc run at tt it fired 4 ns
to 10 ns before the boosted line p1e_bst fell (8 ns at tt, 43 ns at ss_cold and 5 ns at ff_hot on the clock
generator bench), so its kickback landed on sampling plates that were still closed and stepped vin, x1, x2 and
the adder's top plate at every decision (design review, finding F9).

First try: the comparator clock as NOR(p1e_bst, p1_b), the boosted early line itself in place of p1e. The 40-cycle
dc copy at tt then printed a decision margin of -3494 ns. The cause: at the start of phase 1, p1 is already high
(p1_b low) while p1e_bst is still low, rising through its tripler, so the NOR went high for a few nanoseconds at
the start of the phase and the comparator evaluated once while the adder was still being charged; the margin
measured that early edge.

Fix: the second input of the NOR is NAND(p1, p1e_b) (instance xcmp_en, net cmp_en_b). It is low only once p1 is
up and the unboosted early phase has ended, which is after p1e_bst has risen, so the only evaluation edge left
is p1e_bst falling. The clock generator bench then gave a decision window of 441, 1491 and 178 ns at tt, ss_cold
and ff_hot (452, 1581 and 184 ns before) with every clockgen row met, and the 40-cycle dc copy at tt a margin of
+2.4 ns between the top plates opening and the comparator firing (schematic netlist, both runs on this
machine).
