ota1: gain lost at ff_hot to second-stage junctions
===================================================

At ff_hot the first-stage output sat near 0.32 V to 0.35 V, which forward-biases the body junctions of the
body-driven second-stage NMOS at 70 C. Their conductance, about half of the mirror's output conductance, took
about half of the first stage's gain there (21 dB against 26 dB at tt). Moving two or three of the error
amplifier's four minus-side units from the replica to the first-stage output raised the gain by 6 to 12 dB with
phase margins above 48 degrees, but the first integrator's junction offset at ff_hot then rose to 0.52 mV and
0.55 mV against 0.5 mV, so that change was not kept at first.

The junction figure rises with the gain because the bench reads the leak of the summing node at the node's own
level, which moves toward vcm as the gain grows (0.46 mV at 21 dB and 0.64 mV at 38 dB of ota1 gain at ff_hot).
So the 0.46 mV of the low-gain design was partly the low gain. Drawing M1 and M2 with two fingers and vss on the
shared diffusion leaves that junction only its gate edges and half its area, and the figure fell to 0.14 mV at the
old gain and 0.17 mV at 42 dB. M9 and M10 are drawn the same way for the junctions on first.

Tries on the way, all on the schematic with the stability, cmrr and junction benches at the three corners:

- M3 and M4 at L=2 (W=88 and 160) or L=1 (W=66) gave 37 to 44 dB at tt, but the mirror's pole fell and the first
  integrator's margin dropped to 19 to 36 degrees. At W=88 node y also fell to 54 mV at ss_cold.
- Even L=0.75 (W=40) left 33 degrees.
- M10 at L=1.5 with three times the width put first at 0.21 V at ff_hot, where M10's own junctions took over
  (3.2e-7 S), and the second-stage current fell by a third.
- The second stage alone (M9 at L=1.5, M10 at L=1) gave 33, 32 and 30 dB with margins near 48 degrees.

The kept design has M9 at L=1.5, M10 at L=1 with the width that puts first near mid-rail at ff_hot (0.285 V),
three of the four minus-side units on first as in ota2, and M3 and M4 at W=15. Its DC gain is 44.7, 43.2 and
42.3 dB at tt, ss_cold and ff_hot. The cost is bandwidth: M10's body load on first takes ota1's unity-gain
frequency from 487 kHz to 364 kHz at tt, and the mismatch spread of the CMRR grows (see the CMRR note).
