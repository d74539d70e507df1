integrator1: trim bit 0 heavy on the layout
===========================================

On integrator1's extraction the least significant trim bit weighed 1.60, 1.47 and 1.78 trim steps at tt, ss_cold and
ff_hot against 1, so the code steps alternated about 2.6 mV and 0.6 mV at the input. The trim_step row of the drawn
core (``signoff sim signoff/core.toml trim_array`` on the layout of b570052) missed by 0.60, 0.47 and 0.78 trim LSB at
code 33 against 0.25. The schematic gives 1.00 at tt, and the trim_array bench of the modulator's configuration
simulates the trim cell's schematic alone, so nothing measured a trim weight on the layout before.

Cause. plate0's net held its one unit and the nine spare units beside it, shorted dummies with both plates on plate0,
which gave the single unit a gap for its via. Their bottom plates sit among units whose top plates are top (the Cs1
row below, the plate5 row above), so the net coupled 1.98 fF to top. Every other plate couples 0.19 fF to 0.25 fF a
unit, in proportion to its weight, so only bit 0 was off, by about three quarters of a unit.

Fix. A single unit cannot take its via in a gap beside another plate's unit, because metal 3 there lies within
1.34 um of that unit's MIM (capm.11). plate0's unit now starts the first trim row with the slot on its left empty,
and its plate reaches into that gap for the via. The eight spare units at the row's end are tied to the dummy ring.
plate0 couples 0.147 fF to top in ``signoff extract signoff/core.toml integrator1`` at bf74ea7, and the row gives
0.157, 0.121 and 0.220 trim LSB at tt, ss_cold and ff_hot (``signoff run signoff/core.toml`` at bf74ea7).

Attempts that failed:

- plate0 between plate1 and plate3, its plate reaching into the gap towards plate3: 0.199 fF, but 13 capm.11 errors.
- One shorted spare on plate0 beside its unit, tied to it in the gap between them: 0.70 fF, because the spare's
  plate and its metal-4 piece sit among top's plates as the nine did.
- plate0 at the far end of the row with the empty slot on its right: 0.51 fF, from top's metal-5 strap and its vias
  beside the unit.

The smallest plates still couple a little less to top per unit than Cs1 does (plate0 0.147 fF, plate1 0.21 fF a
unit, Cs1 0.24 fF), so bits 0 to 2 read 1% to 4% light and code 31 is the worst code, at -1.16, -1.12 and -1.22
steps.

The bench
---------

The bench runs the extracted integrator with the DAC alternating and refers each code's drift of x1 to the drift
that an 8-step input gives at code 32. The runs in this section were made on the first of the failed drawings above.
The bench's first form let x1 drift freely, and codes 0 and 63 moved x1 by 50 mV in four cycles, where ota1's finite
gain took up to 0.25 trim LSB. Each code now runs with the input that cancels it. At the modulator's period the trim
charge and the input charge settle differently at ss_cold, and the figure moved by 0.3 trim LSB when the non-overlap
gap went from 100 ns to 1 us, so the bench runs at four times the period. At eight times the period the charges at
ss_cold differ from those at four times by 0.005 trim LSB at most. The settling bench judges the transfer at the
modulator's clock.
