ota1: phase margin lost on the extracted layout
==============================================

With the modulator's configuration taking ota1's first layout, the stability bench gave the first integrator
43.3, 44.0 and 42.0 deg at tt, ss_cold and ff_hot against 45 (signoff sim on the extracted ota1 of 6be822a, with
the Miller capacitor at 240 fF). The same bench on the schematic gives 53.0, 53.0 and 51.6 deg.

Cause. Magic extracts about 190 fF on first, 86 fF on x and 66 fF on y, where the schematic's wire estimates
are 5 fF and 3 fF. Of first's load, 85 fF goes to vss, mostly through the body wells of M10 (n-well) and M9
(p-well), which the schematic does not carry because the kit's MOS model has no well junction. The load on first
lowers the amplifier's second pole, near gm2 Cc / (C1 C2 + Cc (C1 + C2)), against the loop's crossover.

Fix. The Miller capacitor Cc goes from 240 fF (10.8 um square) to about 400 fF (14 um square), which gives 50.2,
51.5 and 48.2 deg on the extracted layout. A 12.5 um square (about 320 fF) gave 47.2, 48.2 and 45.5 deg, too
little margin at ff_hot. ota1's gain and the error-amplifier loops do not change (44.6, 43.2 and 43.3 dB; 63.5,
67.6 and 60.8 deg).
