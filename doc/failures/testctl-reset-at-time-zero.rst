Controller testbench: reset at time zero
========================================

Icarus 13's ``$isunknown`` reported known outputs as unknown, so the testbench checks ``^{...} === 1'bx``.
Starting rst_n at 0 makes no negative edge, so the asynchronous reset never fired at time zero and every output
stayed unknown. The testbench now drives rst_n from x to 0.
