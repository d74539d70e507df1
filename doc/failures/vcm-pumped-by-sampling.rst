Modulator: VCM pumped by the sampling charge
============================================

In the first whole-modulator run the count at +0.5 FS was 163 of 256. In phase 1 the bottom plates of Cs1 and
Cs2 move by up to VDD while their top plates sit on vcm, so each phase 1 kicks vcm by up to 150 mV. The VCM
follower sources strongly but sinks only 20 nA, so it rectified the kicks, vcm wandered between 0.13 and 0.23 V,
and both integrators overloaded. With an ideal source in place of vcm (a scratch run only) the density was still
0.717 against 0.75, because a DC gain near 26 dB lets each integrator leak about 6% a cycle. The fix is a VCM
buffer that sinks as well as it sources, and more amplifier gain.
