Modulator: comparator decisions lost after the adder opened
===========================================================

In the first whole-modulator runs the integrator states swung over most of the supply, and the bit agreed with
the sign of the adder's output at the decision instant in only 83% of cycles, even where that output was 50 mV
to 100 mV from the reference. The comparator clock was the inverse of the early phase 1, so the StrongARM stayed
in evaluation through the whole of phase 2. Once the late phase 1 opened the adder's bottom plates, the two
inputs came within a few millivolts of each other, and the latch, whose boosted load supply is dynamic, lost its
state and flipped the bit. The comparator now evaluates only between the early and late ends of phase 1 (a NOR of
the early phase and the inverted late phase), and the SR latch holds the bit through the rest of the cycle.
