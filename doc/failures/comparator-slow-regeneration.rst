Comparator: latch regeneration too slow at ss_cold
==================================================

With the latch's PMOS pair held within VDD, the StrongARM took microseconds to regenerate at 0.45 V and 0 C,
longer than the time left before the DAC switches close. The latch PMOS now run from the comparator's own boosted
node, and the reset devices take the boosted clock on their gates so that they stay off while an output sits above
VDD. The comparator bench prints the 1 mV decision time at each corner.
