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

The input pair's dummy fingers
------------------------------

With the lumped area gone, the row still gave three times the schematic's figure at ff_hot, with 2% margin. Each
of the input pair's dummy fingers had a diffusion column of its own on vss in one of inn's p-wells, so the summing
node's wells held four vss columns (8.1 um^2), of which the extraction carried 5.1 um^2 on sum. Setting the
dummies' areas to zero in the extracted netlist gave 0.16 mV at ff_hot.

Redrawing the dummies as poly on field, tied to their well, left 4.1 um^2 of vss on sum and gave 0.51 mV at ff_hot
(``signoff run signoff/core.toml`` on that drawing, which was not committed), which is worse. Each inn finger's
vss column then ended at the field. Magic gives an end column 14.58 um of perimeter and a column between two gates
half of that per device, and the kit's junction model (permod = 1) takes the perimeter less the gate edge, so each
end column adds a 7 um sidewall junction. In the bench's deck, run by hand with ngspice
on that extraction, halving the two columns' area and perimeter gave 0.14 mV and zeroing them 0.002 mV, so the
sidewall is most of the current.

Fix. inn now takes the middle p-well of A B B A, where its two fingers share one vss column between their gates
(2.03 um^2, no field edge), and inp takes the two outer wells with the dummy poly. inp's body is vcm, which the bias
block holds, so its end columns cost no offset. The order, the sizes and the wells are as before.
``signoff run signoff/core.toml`` at 3f8779a passes and gives 0.004, 0.002 and 0.15 mV at tt, ss_cold and ff_hot
on the extracted integrator, against 0.005, 0.002 and 0.17 mV on the schematic. The lumped vss area (44.5 um^2)
sits on one of the three shorted dummies at the end of the device row, X192 in the netlist of
``signoff extract signoff/core.toml integrator1``.

.. list-table::
   :header-rows: 1

   * - Figure (signoff run signoff/core.toml)
     - 085eb51
     - 3f8779a
   * - Junction offset at tt, ss_cold, ff_hot, mV (0.5 at most)
     - 0.016, 0.009, 0.49
     - 0.004, 0.002, 0.15
   * - ota1 CMRR at tt, ss_cold, ff_hot, dB (30 at least)
     - 51.5, 45.4, 34.8
     - 51.5, 45.4, 34.8
   * - ota1 CMRR over 8 mismatch samples at tt, dB
     - 30.0 to 67.2
     - 31.7 to 54.8

The two inputs are still drawn differently. inn's fingers share a diffusion, while each of inp's ends at a field
edge with the dummy poly 0.365 um from its gate, where inn's neighbouring gate is 0.29 um away. The kit's models
take no length-of-diffusion parameters from the extraction (sa, sb and sd are zero), so neither the extracted rows
nor the mismatch samples can show what this costs in matching.

The stability bench on the new layout failed its operating point at ss_cold and fell back to a transient one,
which read ota1's gain as 39.6 dB against 40. Other device orders of the same extraction converged, so the bench
now allows 2000 Newton steps (a4a5232). With that, ``signoff sim signoff/blendsm.toml stability --corner C`` gives
the first integrator 50.1, 51.6 and 47.6 deg at tt, ss_cold and ff_hot (50.2, 51.5 and 48.1 deg at 085eb51) and
ota1's gain 44.6, 43.2 and 43.3 dB, as before.

The settling bench on the extracted integrator at tt, which is not a row, moved from 0.084% to 0.13% against 0.1%
(``signoff sim signoff/core.toml settling --corner tt`` at 085eb51 and 3f8779a), and the field dummies alone gave
0.12%. ss_cold and ff_hot were not run.

The start-up reset switches (f773b28) add a summing-node switch to the device row, and with them the lump of vss
area came back onto the input pair's old dummy finger at the 0.6 um shift. Of the shifts from 0 to 2 um in 0.2 um
steps, 0, 0.2, 0.8, 1.0 and 1.4 um put a shorted dummy first, and the dummies now sit at 0.8 um. With the redrawn
input pair and the reset switches together (the merge after 3f8779a and f773b28), ``signoff run signoff/core.toml``
gives at most 0.15 mV at ff_hot, and the lump (44.5 um^2) sits on X285, one of the shorted dummies. The reset
switch on sum adds 0.29 um^2 of n+ diffusion there, which moved ff_hot by 0.008 mV on the earlier drawing.
