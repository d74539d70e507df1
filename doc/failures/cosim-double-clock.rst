d_cosim: one clock edge counted twice
=====================================

An adc_bridge gives x between its two thresholds, and a 0 to x to 1 clock is two rising edges to the
controller's flops, which then counted two cycles for one. The bridges into d_cosim now have equal thresholds
at half the tester supply.
