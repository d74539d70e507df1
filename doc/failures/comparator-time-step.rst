dc bench: comparator decisions lost to the solver's time step
=============================================================

At +0.75 FS at tt the second integrator's mean output sat about 0.16 V above vref, where the loop equations put it
about 0.03 V above, and the count was 221 of 224. We logged the adder's top plate, the comparator's reference input
and the bit in every cycle of scratch runs at +0.75 FS. The top plate followed u + 8 x1 + 8 x2 by its capacitor
weights to within 3 mV on average, so the adder carried no offset. The bit, however, disagreed with the sign of top
plate minus reference in 6 of 68 cycles, for inputs of up to 162 mV, and almost always a 1 was lost. The loop made
up for the lost ones by raising x2, and since the number of lost ones grows with the input, x2 drifted with the
input.

The lost decisions came from ngspice, not from the circuit. The comparator regenerates and resets within a few
nanoseconds at edges that the clock generator makes, so no breakpoint marks them, and with the default trtol of 7
the solver stepped 20 ns to 40 ns across them. Some latches then came out of the step in the wrong state. With
trtol = 1 and the same 50 ns largest step, every one of 256 counted decisions agreed with its input, and a run with
a 2 ns largest step agreed in all 11 cycles that it covered. A 10 ns largest step at the default trtol still lost 4
decisions in 40 cycles. With trtol = 1, a 10 ns largest step gave the same 40 bits as a 50 ns one, and states
within about 1 mV, so the solution has converged. Two comparator changes tried on the wrong bits first (a clocked
SR latch, and drain reset devices five times wider) still lost 7 to 11 decisions in 95 cycles, as expected for a
solver fault.

The dc deck now sets trtol = 1. At +0.75 FS and tt, x2 sits 24 mV above vref on average with the old loop scaling
(count 223 of 224) and 8 mV above with a2 = 1/4 (count 222), against 35 mV and 18 mV in the loop equations. The run
takes about 1.5 times as long (650 s against 420 s). The testmode and trim benches run the same comparator in a
whole-modulator transient, so they are open to the same fault.

Note that after phase 1 the adder's top plate and its bottom plates float together, with only the wiring and the
comparator's input to ground. Switch charge and the comparator's reset then move the whole network by up to 0.4 V,
and the top plate reaches 0.9 V. This happens after the decision and is reset in phase 2, so it does not reach the
count.
