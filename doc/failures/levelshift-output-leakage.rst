Level shifter: leaky output inverter
====================================

With its PMOS at L = 0.15 um, the output inverter leaked 11 nA from vdd_test at ff_hot, over half the 20 nA idle
budget. L = 0.5 um brings it to 0.1 nA (levelshift bench, schematic, ff_hot).
