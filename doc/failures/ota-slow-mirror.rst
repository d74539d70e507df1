ota1: slow mirror in the inverting path
=======================================

With the error amplifier holding the mirror, the body-driven PMOS mirror lagged about 30 degrees at the 600 kHz
loop crossover. A capacitor between x and y makes it a plain body-driven mirror at high frequency. The error
amplifier must then stay slow, because units four times stronger dropped the first integrator's phase margin to
28 degrees.
