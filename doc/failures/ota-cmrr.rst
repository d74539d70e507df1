ota1: CMRR short of 30 dB
=========================

With L=1.5 error-amplifier inputs over an L=4 NMOS mirror, the CMRR was 29 dB at tt. Lengthening them to L=3 and
L=8 raised it to 33 dB.

Later, with the gain change of ota1, longer M5 and M6 (L=3 and L=4 at the same W/L) raised the CMRR to 34 to 35 dB
at tt. They also lower the pole at g, and the first integrator's step in the settling bench then kept a slow tail
of 4.8% and 6.3% at tt against 0.4% at L=2, so they were not kept. Longer MA and MB (L=5) gave 34 dB and cut the
first integrator's margin to 36 degrees. At ff_hot the error amplifier's gain is low because y sits near VDD and
MB has about 0.13 V across it, so M3 and M4 were narrowed from 22 um to 15 um, which lowers y by 60 to 75 mV at
every corner.

The kept design reads 33.0, 31.2 and 30.3 dB at tt, ss_cold and ff_hot. Over the eight mismatch samples at tt it
spreads from 25.2 to 51.1 dB, and four samples miss 30 dB. The same design with all four minus-side units on ref
spreads from 30.7 to 48.2 dB, so the units on first, which carry 12 dB of the DC gain, also make the CMRR more
sensitive to mismatch.
