Crossings
=========

The corners in CI are tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C) and ff_hot (ff, 0.55 V, 70 C). The ranges of the
specification also allow corners that cross them, and ``make crossings`` runs the shortest block benches once at
three of those, outside CI, from ``signoff/crossings/blendsm-crossings.toml``. The figures below come from that
target on the schematic netlists of the commit that added this page. The dc, testmode and trim benches were not
run at these corners.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_hot_low (ff, 0.45 V, 70 C, fast passives)
     - ss_cold_rc_low (ss, 0.45 V, 0 C, fast passives)
     - ff_hot_rc_high (ff, 0.55 V, 70 C, slow passives)
   * - clockgen non-overlap, ns (100 to 500)
     - **68** to 82
     - 296 to 328
     - 171 to 229
   * - clockgen early gap, ns
     - 65
     - 480
     - 64
   * - clockgen boost ratio, VDD (2 or more)
     - 2.17
     - 2.57
     - 2.37
   * - clockgen overlap during the supply ramp, ns
     - **1200**
     - 0
     - **200**
   * - comparator decision on 1 mV, ns (300 or less)
     - 30
     - 297
     - 17
   * - switch Ron C, ns (100 or less)
     - 3.6
     - 69.7
     - 2.2
   * - levelshift delay rise / fall, ns (1000 or less)
     - 18 / 18
     - 135 / 173
     - 15 / 5
   * - stability pm_integrator1 / pm_integrator2 / pm_mirror, deg (45 or more)
     - 64 / 80 / 63
     - 50 / 59 / 61
     - 64 / 76 / 56
   * - cmrr, dB (30 or more)
     - **25.4**
     - 32.3
     - 31.8
   * - junction offset, mV (0.5 or less)
     - 0.39
     - 0.004
     - 0.27

Three misses stand in ``signoff/pending``. At the fast process and the low supply the non-overlap runs short
(68 ns) and ota1's CMRR falls to 25.4 dB. Neither cause has been analysed yet. During the supply ramp at
the fast process both phases' lines sit near half of VDD together for a while, before the clock starts. The
crossings of the slow process at 0.55 V and of the fast process at 0 C are not run yet.
