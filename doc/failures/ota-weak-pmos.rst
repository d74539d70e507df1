ota1: weak PMOS at ss_cold
==========================

The lvt PMOS at L=1 carry only about 1 nA/um2 at 0.45 V and 0 C, which made body-driven PMOS at that length far
too large. The mirror and second-stage PMOS are drawn at L=0.5, about ten times denser, and their output
conductance is what holds ota1's DC gain near 26 dB.
