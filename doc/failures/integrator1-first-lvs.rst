integrator1: opens and shorts in the first drawing
==================================================

The first LVS runs of integrator1 (``signoff extract signoff/core.toml integrator1``, before 336a619) failed three
times.

Via 4 over a unit's contact. The metal-5 straps of top and sum reach the unit rows through via 4, and the first
straps put it over a unit. A via 4 painted there replaces the unit's MIM contact on the metal-4 plane, so six Cs1
units and one trim unit lost their top plates. At the trim row the same strap landed on the spare units' line,
which tied plate0 to top. The vias now sit in a column gap, and only where every row of the strap's net has its
own top-plate line.

Device cells named twice. The kit's generators name their cells in a fixed order in each Magic run, so the first
devices of integrator1 got the names of ota1's own devices. With ota1 read in after them, ota1 took integrator1's
devices in their place and one column of M9 lost its vss source. ota1 now comes in from its GDS before any device
is made, and the script writes only the GDS.

Old cell in the planted fault's copy. The fault's copy holds the last integrator1.mag, which the script loaded and
drew over, and Magic could not write it back. The script now deletes it before it starts and writes no .mag.
