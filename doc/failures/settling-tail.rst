Settling: two slow tails in the first integrator's phase-2 step, and a leak in the bench's final level
=====================================================================================================

The settling bench misses 0.1% at every corner. With ideal phases and ota1's capacitor Cm from x to y at 350 fF it
gave 0.47%, 0.17% and 2.00% at tt, ss_cold and ff_hot (signoff sim on the schematic at bc19774).

Cause. The bench's deck was rerun at each corner with x1 written out, and the same deck with large capacitors
added on the bias lines (all read from x1 against time, from the start of phase 2 to 150 us after it):

- Two slow components follow the fast settling, which ends near 3 us. One comes from the bias lines: the step
  kicks vbn and vbp through the gate-drain capacitance of every copy, and the amplifier's currents follow them
  back. With 1 uF added on vbn and vbp (a diagnostic only) at tt, the error at the end of phase 2 changes sign,
  from -0.19% to +0.11%. The other remains with the bias lines frozen: x1 rises to +0.22% 5 us into the step
  and returns by 10 us, which matches the error amplifier's loop in the mirror (its crossover is 47 kHz at tt,
  from the stability bench). The two are of opposite sign and partly cancel, by different amounts at each
  corner.
- At ff_hot the summing node's junction leak moves x1 by 5.5 V/s, in a straight line from 20 us after the step
  to the bench's final level 150 us later. That line alone puts 0.68% of the 1.02% at ff_hot. In the loop the
  same leak is an offset of 43 uV each cycle, which the loop removes; the bench reads it as settling error
  because it takes its final level 150 us after the step.

Attempts (settling bench on the schematic, signoff sim, figures at tt / ss_cold / ff_hot; attempts 2 and 3 ran
on bc19774 with each change, and attempt 2 is commit 480324f, whose own runs repeat 0.19% / 0.02% / 1.02%;
attempt 4 ran the bench's deck of 480324f with ngspice in the same compatibility mode):

1. A slower error amplifier (M5 and M6 longer), on an earlier build: 4.8% to 6.3% at tt, worse, not kept.
2. Cm from x to y, 350 fF to 530 fF, which slows the error amplifier's loop: 0.19% / 0.02% / 1.02%, with the
   phase margins and ota1's gain unchanged or higher (stability bench: first integrator 54.5 / 54.1 / 53.8 deg,
   gain 44.4 / 43.3 / 43.2 dB). Kept.
3. The error amplifier's tail split 2 : 2 between its reference and first sides instead of 1 : 3: 0.08% /
   0.14% / 0.88%, but ota1's gain fell to 38.7 / 37.6 / 37.9 dB against 40. Not kept.
4. More decoupling on vbn and vbp, 2 pF, 3 pF and 5 pF added to each line's 1 pF (deck edits on the 530 fF
   netlist): tt 0.058% / 0.019% / 0.028%, ss_cold 0.10% / 0.11% / 0.12%, ff_hot 0.66% / 0.54% / 0.40%. It
   moves the cancellation between the two tails rather than removing either, and makes ss_cold worse. Not
   kept.
5. A four times stronger vbp diode (Mcopy 10 um and Mbp 40 um at the same current density, deck edits on the
   netlist of 6908530), so the vbp diode carries four times the current and vbp recovers faster from the
   transfer's kick: 0.42% / 0.82% / 0.19% (twice: 0.20% / 0.53% / 0.58%). With vbp fast, what is left at tt is
   an overshoot of +0.42% at the end of phase 2 that decays with about 1.7 us, and at ss_cold +0.82%. Not kept,
   but it shows the size of the tail that the vbp kick had been cancelling.
6. A scan of Cm (13.1, 16, 19.6, 22 and 26 um square, about 350 fF to 1.35 pF) with the vbp diode as built and
   four times stronger (deck edits on the netlist of 6908530). The error is not monotonic in either, at any
   corner. The best pair, about 800 fF with the stronger diode, gives 0.023% / 0.085% / 0.44%, but it rests on
   the same cancellation, so it was not kept.

Later, ota1's Miller capacitor Cc went from 240 fF to 400 fF for the phase margin of its extracted layout
(failure note on it), and the bench gives 0.37% / 0.98% / 0.09% (signoff sim at 5804a58). The tails move again,
the same way as in the scans above.

Bench on the clock generator
----------------------------

The settling bench now runs the modulator's blocks (bias, clock generator, both integrators, adder and comparator,
with the modulator's wiring estimates) with the loop opened at bit. The phases, their boosted levels, edges and kicks
are then the clock generator's at each corner, and ota2's transfer kicks the shared bias lines as it does in the
loop. The clock runs at 50%, because the specification gives it no duty tolerance. Every cycle before the step moves
no charge (input and DAC both at vss), and both integrators start at mid-rail from initial levels, since their
capacitors have no DC path. The last phase 2 is held open for 150 us. x1 is read where the transfer switch would
have opened, one period after the last rise plus that rise's own delay to p2e_bst falling through VDD.

The final level comes from the same deck run a second time with the input held at vss. The difference of the two
runs is the step alone, and its mean over the last 40 us of the hold is the final level. We first fitted a straight
line to x1 late in the held phase, but at ff_hot the boosted lines droop from 1.31 V to VDD over the hold, so the
leak bends from 37 V/s while the transfer switch is fully on to 5.6 V/s once its gate has drooped, and the fitted
level moved by 0.5% with the window (20 us to 40 us, 40 us to 80 us, 80 us to 150 us gave 0.55%, 0.16% and
0.04%). The second run carries the same leak, the same charge from the switches and the same droop, which in the
loop are an offset of every cycle or come only with the held phase. We did not use the ideal charge Cs1/Cf1 times
the input step as the reference either, because the step as read is 1.2% to 1.7% short of it from ota1's finite gain
and the switches' charge, and that is an error of a1, not of settling.

On the schematic (signoff sim at 3287a95) the error is 0.59%, 4.49% and 0.86% at tt, ss_cold and ff_hot, with steps
of 0.216, 0.216 and 0.215 VDD. The phase edges below are from the bench's deck at 205e86e with the boosted lines
written out (50% crossings of clk, VDD crossings of the boosted lines):

.. list-table::
   :header-rows: 1

   * - corner
     - clk fall to dlo_bst rise, us
     - clk rise to p2e_bst fall, us
     - DAC edge to the switch opening, us
     - error, %
   * - tt
     - 0.62
     - 0.07
     - 3.36
     - 0.59
   * - ss_cold
     - 2.60
     - 0.73
     - 2.04
     - 4.49
   * - ff_hot
     - 0.36
     - 0.03
     - 3.57
     - 0.86

The ideal phases had given every corner 3.4 us. At ss_cold p1e_bst falls 1.0 us after clk and dlo_bst rises 2.6 us
after it, and the switch opens near the peak of the step's overshoot. At every corner the step overshoots by 5% to
7% at 1.8 us to 2.1 us after the DAC edge, and the overshoot decays with about 0.7 us. A slow tail of opposite
sign follows. It is -0.08% at tt and -0.09% at ss_cold 8 us after the clock falls and decays with about 5 us, and at
ff_hot it is -0.2% at 6 us and gone by 10 us.

Attempt 7, the slow pair and the main loop
------------------------------------------

The slow pole and zero pair is the mirror's error-amplifier loop. In the stability bench its crossover in phase 2 is
46.7 kHz at tt, 39.8 kHz at ss_cold and 58.9 kHz at ff_hot, with 78.5, 79.1 and 74.5 deg of margin (signoff sim at
3287a95). In the step it is the tail of opposite sign above, which decays with about 5 us against the 3.4 us that
a 47 kHz crossover gives. The integrator loop itself crosses over in phase 2 at 266 kHz, 249 kHz and 253 kHz, with
62.7, 63.6 and 61.9 deg, so GBW times the phase-2 feedback factor is about 0.26 MHz against the plan's 0.45 MHz
(the design review's R8). Its step overshoots by about 5% and the overshoot decays with about 0.7 us, which is the 0.59%
at tt and the 0.86% at ff_hot by itself.

We moved the pair up and sped up the main loop, each as a deck edit of ota1 on the netlist of 3287a95, at tt
(stability bench, then settling bench):

.. list-table::
   :header-rows: 1

   * - ota1 edit
     - mirror loop crossover, margin
     - integrator loop in phase 2, margin in phases 1 and 2
     - settling error
   * - as built (Cm 530 fF, Cc 400 fF)
     - 46.7 kHz, 78.5 deg
     - 266 kHz, 59.4 and 62.7 deg
     - 0.59%
   * - Cm 11 um square (about 255 fF)
     - 93.8 kHz, 65.4 deg
     - 259 kHz, 54.5 and 56.8 deg
     - 0.13%
   * - Cm 8 um square (about 140 fF)
     - 162 kHz, 47.0 deg
     - 264 kHz, 43.0 and 44.3 deg
     - 8.97%
   * - error amplifier at twice the current (MB_ref, MB_first and MA doubled, M5 and M6 96 um)
     - 99.4 kHz, 64.2 deg
     - 272 kHz, 36.3 and 39.7 deg
     - 10.1%
   * - Cc 11 um square (about 255 fF)
     - 46.6 kHz, 79.0 deg
     - 332 kHz, 54.8 and 57.7 deg
     - 0.14%

A faster mirror loop takes margin from the integrator loop, whose step then rings more. With Cm at 255 fF the step
overshoots by 11% and undershoots by 1.4% at 5 us, and the 0.13% is only where the ringing crosses zero at the
reading, which is the kind of cancellation that we don't keep. Cm at 140 fF and the doubled error amplifier fail
the 45 deg of the stability rows. A smaller Cc speeds up the main loop to 332 kHz, and the error that is left at the
reading is then the pair's own tail (-0.11% to -0.15% from 4 us to 7 us after the clock falls). Cc went to 400 fF
for the phase margin of ota1's extracted layout (48.2 deg at ff_hot), and the extraction was not run with 255 fF. No
change was kept, so xschem/ota1.sch, layout/ota1.tcl, ota1's own signoff and the stability bench stand as they
were. The speed-up of vbp was not tried. With the phases from the clock generator vbp drops by 19 mV at the DAC edge
at tt, is back within 0.3 mV after 0.3 us and then sits about 2 mV low through the rest of the phase (the bench's
deck at 205e86e with the bias lines written out).

Where it stands
---------------

Two things must change together. The integrator loop's phase-2 crossover must reach the plan's 0.45 MHz through
the first stage's transconductance (more current in M1 and M2), since Cc is held by the extracted phase margin, and
the error-amplifier loop's tail must shrink in size rather than move, since a faster mirror loop costs the main
loop its damping. At ss_cold the clock generator's delay from clk to the phases also leaves only 2.0 us for the step,
against 3.4 us at tt. The row stays in the pending list.
