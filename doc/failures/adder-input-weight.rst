Adder: a larger input weight moved the second integrator the wrong way
======================================================================

At +0.75 FS at tt the second integrator's mean output sits at 0.41 V and reaches its upper limit in about half
the cycles, so the count is 221 of 224. A behavioural run of the loop equations with leaky integrators showed
the same drift of x2 with the input, and there an input weight of 2 in place of 1 in the adder centred x2 at
every input. On transistors (scratch runs, Cu 18 units and the reference side 162 units) it did the opposite:
x2 rose to 0.45 V on average and the count fell to 214 of 224 at +0.75 FS, and to 173 of 192 at +0.5 FS at
ff_hot. The adder keeps 9 units.

The drift turned out to be lost comparator decisions in the simulation, not a property of the circuit. The note on
the dc bench's time step gives the cause and the fix.
