Trim array bench: plate settling never crossed
==============================================

At ff_hot the lvt PMOS leakage holds a low plate 0.18 mV above vss, so a settling threshold of 0.1% of VDD from
the rail was never crossed. Settling is now measured against the plate's own final level, at its last crossing.
