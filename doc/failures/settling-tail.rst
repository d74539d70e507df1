Settling: two slow tails in the first integrator's phase-2 step, and a leak in the bench's final level
=====================================================================================================

The settling bench misses 0.1% at every corner: with ota1's capacitor Cm from x to y at 350 fF it gave 0.47%, 0.17%
and 2.00% at tt, ss_cold and ff_hot (signoff sim on the schematic at bc19774).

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

Fix, not made yet: move the amplifier's own slow pole and zero pair, whose overshoot decays with about 1.7 us,
well inside the phase (the mirror's loop is the first suspect, as its tail is the one left with the bias frozen),
then speed up vbp against what remains, and read the bench's final level before the leak builds up, with the
measurement's own tests. The row stays in the pending list.
