Modulator: VCM pumped by the sampling charge
============================================

In the first whole-modulator run the count at +0.5 FS was 163 of 256. In phase 1 the bottom plates of Cs1 and
Cs2 move by up to VDD while their top plates sit on vcm, so each phase 1 kicks vcm by up to 150 mV. The VCM
follower sources strongly but sinks only 20 nA, so it rectified the kicks, vcm wandered between 0.13 and 0.23 V,
and both integrators overloaded. With an ideal source in place of vcm (a scratch run only) the density was still
0.717 against 0.75. vcm now comes from a push-pull follower whose sink device turns on exponentially for a
positive kick, with a 3.2 pF reservoir, and it holds within 0.3 mV from the end of phase 1 to the end of phase 2
at tt (scratch runs with kicks of the modulator's size).
