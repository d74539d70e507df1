integrator1: vss diffusion area on the summing node in the extracted netlist
============================================================================

The first extraction of integrator1 gave a junction offset of 6.81 mV at ff_hot against 0.5 mV (0.073 mV at tt),
where the schematic gives 0.17 mV (``signoff run signoff/core.toml`` on the layout of 336a619 without the three
dummies at the end of the device row).

Cause. Magic's netlister gives a device terminal the area and perimeter that the extractor recorded for it, but a
terminal recorded with none takes the whole diffusion area of its net, once, on the first such device that it
meets. A device with source and drain on one net has such a terminal. In integrator1 the first one met on vss was
the dummy finger of ota1's input pair, whose body is the summing node, so all of the cell's vss n-diffusion
(47 um^2, 343 um of edge) became one junction forward-biased by vcm on sum. The order in which the netlister meets
devices follows a hash of their places, not the layout's order.

Fix. Three shorted nfet dummies (W = 1, L = 0.5, all four terminals on vss) sit at the right end of the device row,
shifted so that the netlister meets one of them first. The lumped area now sits on a junction with no bias, and the
row gives 0.016, 0.009 and 0.49 mV at tt, ss_cold and ff_hot. Moving the dummies by 0.2 um steps put the first of
them before and after the input pair's dummy in turn, so a change of the layout can bring the fault back. The
junction row fails when it does, and ``grep "vss vss vss" build/extracted/integrator1.spice`` shows which device
holds the area.

What is left of the miss against the schematic is real: the input pair's dummy fingers put 3 um^2 of vss diffusion
into the summing node's p-well, forward-biased by vcm, which the schematic does not carry. Setting their areas to
zero in the extracted netlist gives 0.16 mV at ff_hot. The margin at ff_hot is 2%.

The start-up reset switches (commit f773b28) brought it back. With them in the row and the dummies still at 0.6 um,
the first device met on vss was again the input pair's dummy (48.5 um^2, 359 um of edge, ``signoff extract
signoff/core.toml integrator1``). Of the shifts from 0 to 2 um in 0.2 um steps, 0, 0.2, 0.8, 1.0 and 1.4 um put a
shorted dummy first, and the dummies now sit at 0.8 um. The row then gives 0.017, 0.009 and 0.498 mV, so the margin
at ff_hot is down to 0.4%.
