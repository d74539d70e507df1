Clock generator: a pumped rail in place of the triplers
=======================================================

To shorten whole-modulator runs we tried a clock generator with about 100 MOS in place of 238, where a two-stage
cross-coupled pump clocked by clk holds a boost rail near 2.7 VDD and a double rail near 2 VDD, and each boosted
line is a single inverter on the boost rail. Three versions were run on the clockgen bench from a supply ramp.

1. As first drawn, both phases sat high together for 28 us at tt after the ramp. While the double rail is low, the
   standard-threshold PMOS that pull the line gates up cannot lift them, and each line's PMOS pulls the line up
   from the boost rail. It also stalled at ss_cold, and reached only 2.0 VDD at ff_hot from lvt PMOS leakage.
2. Hold-down devices on the lines and a rail detector kept the rails from ever coming up. The hold-downs fought
   the line PMOS and drained the boost rail, and the detector's own 40 nA held the double rail at 1.58 VDD, below
   its trip point.
3. With the second pump stage gated instead, larger pump capacitors and stronger drivers, tt met every clockgen
   row at 0.21 s of CPU a cycle, about a third of the tripler design. At ss_cold the 0.45 V lvt pump drivers were
   too weak and the boost rail was still rising at 193 us, and at ff_hot lvt PMOS leakage in the pump held the
   boost rail to 1.99 VDD.

A lean pump needs switches that neither leak at ff_hot nor starve at ss_cold, so the tripler design stays. The
pumped version's device list is not kept in the tree.
