Whole-modulator run time above 2 minutes
========================================

A 288-cycle dc run must take 2 minutes or less on one core, so that CI stays near 30 minutes. The first run on the
full transistor netlist (dc at tt, input_fs 0.5, first-cut amplifiers) took 314 s. The netlist holds about 370
MOS, 238 of them in the clock generator's eight triplers, and every one of the sixteen boosted-line edges in a
cycle forces short time steps in the whole matrix.

Six attempts were made and measured:

1. Solver settings. KLU cut the run time by about 27% and is kept, with reltol 1e-3. Gear integration, a larger
   maximum step and looser tolerances gained little.
2. The three level shifters were taken out of the dc bench's netlist (the dc deck instantiates the modulator
   core, the testmode and trim benches the whole blendsm), which saved about 25%.
3. A clock generator with a pumped rail in place of the triplers (see the note on it) cost a third of the CPU time
   per cycle but failed at ss_cold and ff_hot, so the tripler design stays.
4. A maximum step of 200 ns in place of 50 ns, with scratch stand-in amplifiers, took 318 s against 327 s.
5. A fourth pumped-rail clock generator (see the note on it) with 180 MOS in place of 240 took 290 s against 382 s
   for the triplers at input_fs 0.5 under the same load. It cut the cost of each Newton iteration but hardly the
   number of iterations. On 40 cycles the phase logic that both designs share already costs more than three times
   what a 120 s run allows the whole generator.
6. Solver shortcuts on short copies of the dc deck at tt. Device bypass (bypass = 1) ran 2.6 times faster on 40
   cycles but moved x2 to its upper rail and changed the bit stream, so it is wrong for this circuit. A tighter
   charge tolerance (chgtol 1e-15 and 1e-16) in place of a tighter trtol still lost two comparator decisions in 55
   cycles at +0.75 FS.

The dc deck now runs at trtol = 1, because at the default the solver steps across the comparator's regeneration
and loses decisions (see the note on the comparator time step). On a 55-cycle copy at +0.75 FS that costs 1.6
times the Newton iterations of the default (trtol 2 agreed in all 55 cycles at 1.47 times, trtol 3 lost three
decisions). A whole 288-cycle run now takes 620 s to 720 s at tt with two or three other runs on the machine, and
575 s to 1101 s at tt in the whole CI run of 86382cf, where up to 16 runs share 8 cores (453 s to 915 s at the
other corners). That CI run took 3638 s and 448 CPU minutes.

The analysis that leaves the row out of reach on this netlist is the split above. With every boosted line and
logic phase replaced by ideal sources, a diagnostic that no product run may use, the rest of the modulator alone
takes 13.9 s for 40 cycles at the default trtol, about 99 s for 288 cycles, and 1.6 times that, about 160 s, at
the trtol that correct decisions need. A 120 s run therefore needs a cheaper modulator core as well as a clock
generator that costs almost nothing, and the row stays unmet, in the pending list, with the run time that each dc
run prints.

Two later changes made the run longer. The start-up hold adds a ninth tripler, the ready cell and nine clamps, and
the modulator's configuration now simulates ota1's extraction, which holds each finger as a device of its own (71
MOS against 15 instances in the schematic). One dc run alone at tt, 0.5 FS, took 851 s at 4bb1044 and 752 s with
ota1's schematic in the same commit, against 533 s to 738 s for the dc runs of the whole CI run at 6cee59a, which
shared the cores. The testmode and trim benches, which chain such runs, now wait 90 minutes.
