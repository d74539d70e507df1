Crossings
=========

The corners in CI are tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C) and ff_hot (ff, 0.55 V, 70 C). The ranges of the
specification also allow corners that cross them, and ``make crossings`` runs the shortest block benches once at
five of those, outside CI, from ``signoff/crossings/blendsm-crossings.toml``:

- ff_hot_low: ff, 0.45 V, 70 C, fast passives (fast and hot at the low supply);
- ss_cold_rc_low: ss, 0.45 V, 0 C, fast passives (passives against transistors);
- ff_hot_rc_high: ff, 0.55 V, 70 C, slow passives (passives against transistors);
- ss_cold_high: ss, 0.55 V, 0 C, slow passives (slow and cold at the high supply);
- ff_cold: ff, 0.55 V, 0 C, fast passives (fast and cold).

The figures below come from that target's benches, each run once with ``signoff sim`` on this machine, on the
schematic netlists of commit b0d5ff2 (the first amplifier with its mirror gates on the replica line). The dc,
testmode and trim benches were not run at these corners, and the ones density fails at ff_hot_low. Misses are in
bold.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
     - ss_cold_high
     - ff_cold
   * - clockgen non-overlap, ns (100 to 500)
     - **73** to 89
     - 270 to 352
     - 193 to 234
     - 460 to **519**
     - 149 to 207
   * - clockgen early gap, ns (20 or more)
     - 64
     - 468
     - 59
     - 218
     - 80
   * - clockgen boost ratio, VDD (2 or more)
     - 2.17
     - 2.51
     - 2.34
     - 2.58
     - 2.45
   * - clockgen boost peak, V (1.8 or less)
     - 1.22
     - 1.28
     - 1.53
     - 1.59
     - 1.54
   * - clockgen overlap during the supply ramp, ns
     - **1200**
     - 0
     - **150**
     - 0
     - 0
   * - comparator decision on 1 mV, ns (300 or less)
     - 30
     - 297
     - 17
     - 59
     - 21
   * - switch Ron C, ns (100 or less)
     - 3.6
     - 69.8
     - 2.2
     - 14.0
     - 2.7
   * - levelshift delay rise / fall, ns (1000 or less)
     - 18 / 18
     - 135 / 173
     - 15 / 5
     - 25 / 30
     - 23 / 13
   * - stability pm_integrator1 / pm_integrator2 / pm_mirror, deg (45 or more)
     - 55.8 / 80.1 / 62.6
     - 51.8 / 59.9 / 62.3
     - 54.5 / 77.7 / 66.2
     - 52.2 / 58.5 / 65.1
     - 51.9 / 62.0 / 60.2
   * - ota1 DC gain, dB (40 or more)
     - 41.6
     - 43.3
     - 43.2
     - 45.4
     - 45.3
   * - cmrr, dB (30 or more)
     - 38.2
     - 41.2
     - 39.7
     - 57.2
     - 51.8
   * - junction offset, mV (0.5 or less)
     - 0.17
     - 0.004
     - 0.10
     - 0.002
     - 0.004

Three misses stood in ``signoff/pending`` after that run. The first two, a short non-overlap at ff_hot_low and a
long one at ss_cold_high, are met since the clock generator's guard was redrawn and vbnc was tied to vbn (the
section below). The third, both phases' lines near half of VDD together during the supply ramp at the fast process
(1.2 us at 0.45 V and 150 ns at 0.55 V with slow passives), is met since the start-up hold (the last section).

ota1's CMRR at the fast process and the low supply was 25.4 dB before the mirror gates moved to the replica line;
it is now 38.2 dB, and the comparator's 297 ns at ss_cold_rc_low is within its 300 ns, with 3 ns to spare.

Clock generator after the guard change
--------------------------------------

The non-overlap guard now discharges its ramp through a copy of the vbn diode that sits on the ramp, and its sense
inverter drives the NAND4 input directly (xschem/guard.sch). vbnc follows vbn through a long PMOS instead of a
PMOS copy into a diode of its own, and the clockgen bench takes vbnc from the bias block as the modulator does. The
figures below come from ``signoff sim`` of the clockgen bench on the schematic netlists of commit f6032bc, once at
each corner. The failure note on non-overlap tracking has the analysis and the attempts that failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Non-overlap, ns (100 to 500)
     - Early gap, ns (20 or more)
     - Boost ratio, VDD (2 or more)
     - Boost peak, V (1.8 or less)
     - Rails settled, us (200 or less)
   * - tt
     - 245 to 309
     - 147
     - 2.49
     - 1.44
     - 21.7
   * - ss_cold
     - 302 to 431
     - 509
     - 2.59
     - 1.32
     - 33.4
   * - ff_hot
     - 173 to 248
     - 72
     - 2.18
     - 1.49
     - 21.7
   * - ff_hot_low
     - 146 to 183
     - 84
     - 2.20
     - 1.22
     - 21.7
   * - ss_cold_rc_low
     - 230 to 364
     - 485
     - 2.51
     - 1.28
     - 29.5
   * - ff_hot_rc_high
     - 214 to 285
     - 95
     - 2.36
     - 1.52
     - 21.7
   * - ss_cold_high
     - 299 to 420
     - 229
     - 2.57
     - 1.59
     - 21.7
   * - ff_cold
     - 185 to 273
     - 112
     - 2.44
     - 1.53
     - 21.7

Clock generator with the start-up hold
--------------------------------------

Below about 0.3 V at the fast process every tripler's output drifts up to about 0.9 VDD whatever its input, which
was the overlap during the ramp. A W=6 clamp on each boosted line now holds it at ground until the ready detector
sees the bias current, and the phase holds keep the lines low from there to the first clock edge after it (failure
note on the start-up hold). The figures below come from ``signoff sim`` of the clockgen bench on the schematic
netlists of commit ae85042, once at each corner. The bench now runs at trtol = 1, and its rails-settled figure now
counts from the end of the hold, so it is later than before at tt and the slow corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Non-overlap, ns (100 to 500)
     - Early gap, ns (20 or more)
     - Boost ratio, VDD (2 or more)
     - Boost peak, V (1.8 or less)
     - Rails settled, us (200 or less)
     - Overlap during the ramp, ns
   * - tt
     - 286 to 303
     - 152
     - 2.49
     - 1.41
     - 49.1
     - 0
   * - ss_cold
     - 261 to 328
     - 512
     - 2.55
     - 1.29
     - 84.2
     - 0
   * - ff_hot
     - 227 to 240
     - 82
     - 2.17
     - 1.43
     - 21.7
     - 0
   * - ff_hot_low
     - 172 to 179
     - 82
     - 2.14
     - 1.17
     - 21.7
     - 0
   * - ff_hot_rc_high
     - 259 to 275
     - 95
     - 2.32
     - 1.50
     - 21.7
     - 0
   * - ss_cold_rc_low
     - 204 to 262
     - 486
     - 2.46
     - 1.25
     - 68.6
     - 0
   * - ss_cold_high
     - 334 to 403
     - 231
     - 2.55
     - 1.57
     - 84.2
     - 0
   * - ff_cold
     - 229 to 250
     - 115
     - 2.41
     - 1.52
     - 37.4
     - 0
