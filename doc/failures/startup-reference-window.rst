Start-up figure: the steady band taken from too few cycles
==========================================================

The start-up figure (design review, finding F4) ends at the first cycle from which the bias nodes, the boosted
lines, both integrator states and a 32-cycle running count all stay settled to the end of the record. Each of
those needs a steady reference, and the first builds took it from the end of the record.

1. Bias nodes against their mean over the last 64 cycles, within 1%; states inside their range over the last 64
   cycles, widened by 5% of VDD. In the dc runs the bias nodes vcm and vbp and each OTA's error-amplifier output
   move with the bit pattern, so a later stretch of a different pattern left the band and pushed start-up towards
   the end of the record although the modulator had long settled.
2. The same rules over the last 128 cycles. Still too short: at ff_hot, +0.5 FS, x1 fell to 0.140 V in cycle 55
   and 0.155 V in cycle 108 of a record whose last 128 cycles stayed above 0.176 V, and at ss_cold, +0.5 FS, the
   cycle mean of ota2's y reached 0.1626 V in cycle 247 against 0.1539 V to 0.1607 V over the last 32 cycles.
   Both are the steady pattern of a dc input, not start-up.
3. Kept: each band is the range over the counted cycles (from cycle 32 to the end, the cycles that the density
   is read from), widened by 1% of the median for the bias nodes and 5% of VDD for the states; a record with
   fewer than 64 such cycles is an error, not a figure. The measurement's tests hold a bias node that wanders
   inside the counted cycles and a state excursion early in the counted cycles, each of which must not move the
   figure, beside a record that never settles, which must give no figure.

With this rule the whole dc runs on the schematic (signoff sim, this machine) give 170 us at tt, +0.5 FS, and
201.4 us at ss_cold, +0.5 FS. In that ss_cold run x1 sits near the rail in cycles 20 to 22 and vbp dips in cycle
23, so the 201.4 us is a real start-up one cycle over the limit, not an artefact of the rule; it stays in the
pending list.
