Whole-modulator run time above 2 minutes
========================================

A 288-cycle dc run must take 2 minutes or less on one core, so that CI stays near 30 minutes. The first run on the
full transistor netlist (dc at tt, input_fs 0.5, first-cut amplifiers) took 314 s. The netlist holds about 370
MOS, 238 of them in the clock generator's eight triplers, and every one of the sixteen boosted-line edges in a
cycle forces short time steps in the whole matrix.

Five attempts were made and measured:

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

The row stays unmet, in the pending list, with the run time that each dc run prints. A further cut needs a leaner
phase logic as well as lighter boosted-line drivers, which is a redesign of the whole clock generator.
