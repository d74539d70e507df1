Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it by hand and by
behavioural calculation. Each finding below was checked against the kit's model cards and the plan's loop
equations, and the plan was fixed before the circuits were drawn. A second reading of the plan and the
specification added case T1, and the first whole-modulator runs changed the architecture in two places, T2 and
T3, which were reviewed the same way. The review of the first whole-modulator build added F1 to F12 to the plan,
and the loop's runs after the rescaling added T4. The first amplifier's mirror-gate line (under F2) changed the
architecture again, and a reviewer who saw only the specification, the plan and the changed amplifier's netlist
added T5. That review made its own bias from a 40 nA diode pair, because it did not see the bias block, so its
figures differ from the project's runs. The last column names the run or test that covers each case and where it
stands in the whole run at the commit that last edited this table (schematic figures).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - With the input pair's bodies at mid-rail, each body-source junction is forward-biased by 0.275 V at
       ff_hot, and its current integrates on Cs1 as an offset of 7 mV or more.
     - Blocks density at ff_hot
     - The OTAs' non-inverting inputs and the sampling top plates sit at VCM (about 0.1 V) from the bias
       network. Every MOS carries its junction areas.
     - The junction bench prints the offset from the summing node's current at each corner (budget 0.5 mV),
       and dc runs at ff_hot. Met: 0.006, 0.002 and 0.46 mV at tt, ss_cold and ff_hot, and the density at
       ff_hot is within 0.78% of FS.
   * - R2
     - With the adder and the reference at mid-rail, the comparator's NMOS pair has 0.225 V of gate drive at
       ss_cold and its drain takes about 8 us to fall.
     - Blocks density at ss_cold
     - The adder's top plate and the comparator's reference input are reset to VDD in phase 2.
     - The comparator bench prints the decision time for 1 mV at each corner (budget 300 ns). Met: 39, 289
       and 17 ns.
   * - R3
     - The vdd-side DAC switch with a 1.7 VDD gate leaves the plate 75 mV short of VDD at ss_cold.
     - Blocks density at ss_cold
     - Every switch that passes a level near VDD gets 2 VDD or more after charge sharing.
     - The switch bench prints Ron C of the vdd-side DAC switch with the plate at VDD at each corner
       (budget 100 ns), and dc runs at ss_cold with input_fs 0.5. Met: 5.4, 68.7 and 2.3 ns, and dc at ss_cold
       is within 0.8% of FS.
   * - R4
     - Gate-delay non-overlap spreads 60 to 850 times between ss_cold and ff_hot.
     - Blocks density at ss_cold
     - Non-overlap and early-phase delays come from current-starved stages fed from the bias input. 0.5 V
       logic uses lvt devices at about 0.5 um length.
     - The clockgen bench prints both non-overlap gaps and the early-phase gap at each corner
       (100 ns to 500 ns). Met at the three corners (110 ns to 452 ns). At the fast process and 0.45 V, a
       crossing outside CI, it is 68 ns and stands in the pending list.
   * - R5
     - One count of window-phase error on each side decides model agreement by chance.
     - Blocks model agreement
     - The model takes a static offset from an integrator1 bench, and both sides use the boundary-corrected
       density.
     - The boundary correction has its own tests. The model bench is not built yet and stands in the pending
       list.
   * - R6
     - Two 256-cycle counts of one input that start a few cycles apart differ by up to 3 counts.
     - Leaves testmode_count with no margin
     - The normal-mode reading uses the same ramp, the same test_en timing and the controller's own 256
       cycles.
     - The testmode bench. Met: the counts are equal (127 and 127).
   * - R7
     - About 40 whole-modulator runs of 4 minutes each take CI past its time.
     - Risk of CI timing out
     - A 288-cycle run must take 2 minutes or less on one core. Command benches that chain runs get 60 minutes.
       Benches save only what they measure.
     - Every bench prints run_time_s. Not met: a 288-cycle dc run takes 650 s to 740 s at tt at the trtol that
       T4 needs, and the six attempts and the analysis are recorded in the failure notes. It stands in the
       pending list.
   * - R8
     - The first integrator settles in phase 2 with a feedback factor of 0.73, not 0.9, and reaches only 1.7%.
     - Degrades margin
     - GBW times the phase-2 feedback factor is 0.45 MHz or more, series switch RC 100 ns or less, slewing
       0.5 us or less.
     - The settling bench prints the phase-2 settling error at each corner (budget 0.1%, held at ss_cold). Not
       met: 0.59%, 4.49% and 0.86% at tt, ss_cold and ff_hot with the phases from the clock generator
       (signoff sim at 3287a95). The stability bench puts the first integrator loop's phase-2 crossover at
       249 kHz to 266 kHz, short of 0.45 MHz (failure note on the settling tail). It stands in the pending list.
   * - R9
     - A 1 x 1 um MIM unit is 2.645 fF, not 2.56 fF, so the planned trim constant over-corrects by 3.3%.
     - Degrades offset_trimmed
     - Cs1, Cf1 and the trim array come from one unit, Cs1 is 312 units, and the procedure uses 312/256.
     - The trim bench, and the trim procedure's unit tests. Met: after trim the offset is 0.17% to 0.74% of FS
       over eight samples, against 4%.
   * - R10
     - At ss_cold a -6 dBFS tone is 79.5 mV rms, and the planned noise total misses the 60 dB stretch row.
     - Stretch row only
     - The noise table is held at ss_cold with 73 uV in all.
     - The sndr bench, which is not built yet and stands in the pending list.
   * - T1
     - If the test-mode switch were miswired so that Cs1 still samples vin, a bench that keeps vin at
       mid-rail in both runs would still pass, while on the tester (vin at 0.75 VDD) the count would be near
       192 and the part trimmed about 51 mV wrong.
     - Blocks offset_trimmed on the tester
     - Every test-mode run of the testmode and trim benches drives vin through its 10 kOhm to 0.75 VDD. Only
       the normal-mode reference run has the external short. The adder's input branch follows test_en too.
     - The testmode and trim benches.
   * - T2
     - With the top plates of Cs1 and Cs2 on vcm, each phase 1 kicks vcm by up to 150 mV. A follower that sinks
       only 20 nA rectifies the kicks, vcm wanders by 100 mV, and both integrators overload (found in the first
       whole-modulator run, count 163 of 192).
     - Blocks density
     - vcm comes from a push-pull follower whose sink turns on exponentially, on a 3.2 pF reservoir.
     - The dc bench. Met at the three corners.
   * - T3
     - With the comparator clock the inverse of the early phase 1, the StrongARM stays in evaluation through phase
       2. Once the adder's plates open, its inputs come within millivolts and the latch flips, so 17% of decisions
       were wrong (found in the whole-modulator runs).
     - Blocks density
     - The comparator evaluates only between the early and late ends of phase 1, and the SR latch holds the bit.
     - The dc bench. Met at the three corners.
   * - F1
     - A 288-cycle run takes 260 s to 420 s on one core, 240 s of it in device loading, because 238 of about 370
       MOS sit in the eight clock triplers. About 40 whole runs then take CI past 30 minutes on 8 cores.
     - Risk of CI timing out
     - Fewer devices and fewer internal edges per boosted line. A pumped rail shared by level-shifting drivers
       was built and met every clockgen row at the three corners, but cut the run by only a quarter and failed
       the switch bench, so the triplers stay.
     - The dc bench's run_time_s. Not met, and out of reach on this netlist: with ideal sources in place of the
       whole clock generator, a diagnostic only, the rest of the modulator still needs about 160 s at trtol 1.
       It stands in the pending list. The start-up hold (F4) adds a ninth tripler, the ready cell and nine clamps,
       and ota1's extraction adds its fingers as devices of their own, so one dc run alone at tt took 851 s at
       4bb1044, and 752 s with ota1's schematic.
   * - F2
     - ota1's DC gain was 25.7 dB at tt and 21.4 dB at ff_hot against the plan's 40 dB: M4 at L=0.5 and the
       junctions of the nine M9 units on node first loaded the first stage, and M10 capped the second.
     - Blocks density at ff_hot
     - Longer mirror and second-stage devices, M3 and M4 at W=15 with two fingers, and the mirror's gates on a
       line of their own, vbpm, from a replica diode whose body sits at the error amplifier's balance level, so
       that the trip point of the second stage stays centred at every corner (see the failure note on ota1's
       offset at ss_cold).
     - The stability bench, own row ota1_gain_db, min 40 dB. Met on the schematic (signoff sim at 214e39a):
       44.4, 43.3 and 43.2 dB at tt, ss_cold and ff_hot, with phase margins of 52 deg or more.
   * - F2b
     - CMRR was the first stage's gain times the error amplifier's, 31.4 dB at tt, and x missed ref by 22 mV at
       ff_hot.
     - Blocks cmrr
     - The same changes as F2. The replica's body follows the input common mode, so the mirror's gate line
       carries the common-mode step that the input pair makes.
     - The cmrr bench. Met on the schematic (signoff sim at 214e39a): 53.1, 41.2 and 39.7 dB at tt, ss_cold
       and ff_hot, and 32.0 dB to 62.8 dB over the eight mismatch samples at tt.
   * - F3
     - At a2 = 1/2 the second integrator sits above 0.45 V in about half the cycles at +0.75 FS at tt, and the
       loop equations leave only 0.125 FS of margin there.
     - Blocks transfer_typical
     - a2 = 1/4 (Cs2 76 units against Cf2 302) with the adder at 9 : 72 : 144 units, which keeps a1 b1 = 2 and
       a1 a2 b2 = 1. The dc bench prints the least settled distance of x1 and x2 from either rail.
     - The dc bench, rows headroom (every corner) and headroom_typical (tt), limit 50 mV. Met: 138 mV at least
       at tt, 80 mV at ss_cold and 152 mV at ff_hot, and transfer_typical is met at all four inputs.
   * - F4
     - startup_us printed the record length as a time where x2's swing kept the states outside 10% to 90% of
       VDD, and the first clock edge elsewhere, although the boosted lines settle only near 96 us.
     - Blocks startup
     - The dc bench saves vcm, vbn, vbp, each OTA's y and every boosted line. Start-up is the first cycle after
       which the bias nodes stay within 1% of their band, the boosted phase-end levels within 3%, both states
       inside their steady envelope and a 32-cycle running count within one of the final density; the bands
       come from the counted cycles. A record that never starts gives no figure and fails.
     - The dc bench at every corner, with the measurement's tests. On the schematic (signoff sim at 214e39a)
       the latest start-up was 178 us at ss_cold, +0.5 FS. With the wiring estimates (signoff sim at bc19774)
       it was 217 us there, from a loop overload after power-up (see the failure note on it). After the clock
       generator's tracking guard (77b97cb) the miss moved to tt at +0.5 FS, 256 us. Since the start-up hold
       (ae85042), which resets both integrators to vref for two phase-1 pulses once the bias current is up, the
       nine points give 45.2 us at tt, 84.2 us to 92.0 us at ss_cold and 21.7 us at ff_hot (signoff sim on the
       schematic, failure note on the start-up hold).
   * - F5
     - A settling tail of about 2 us left 1.2% at tt; vbn and vbp rippled by 24 mV and 36 mV, and vbp was still
       25 mV off at the start of the transfer.
     - Blocks settling
     - vbn and vbp are held by 1 pF MIM capacitors, and ota1's capacitor Cm from x to y is 530 fF, which slows the
       error amplifier's loop. Step runs of the bench's deck found two slow tails of opposite sign, from the bias
       lines and from the mirror's loop, and a junction leak at ff_hot that the bench reads over 150 us (failure
       note on the settling tail). The clock generator's delay cells take vbnc, a line of their own that follows vbn
       through a long PMOS link onto 1 pF.
     - The settling bench. Not met on the schematic (signoff sim at 5804a58, with the Miller capacitor at
       400 fF): 0.37%, 0.98% and 0.09% at tt, ss_cold and ff_hot against 0.1% (0.19%, 0.02% and 1.02% with
       240 fF at 480324f), and settling stands in the pending list. A first own line for the clock
       generator, a PMOS copy of vbp into its own diode, was run in the dc bench at tt (0 FS) and ss_cold
       (+0.5 FS), signoff sim at 6908530, with every row met, but it did not calm vbn: over the last 20 cycles at
       tt, 0 FS, vbn moved 15.5 mV peak to peak before it (37ee62e) and 16.3 mV with it, vbp 32.7 mV and
       32.6 mV, and vcm 71 mV in both. That copy also sat in triode at ss, 0.45 V, so the line now follows vbn
       through the link (failure note on the non-overlap tracking). In the settling bench the transfer kicks vbp
       by -12 mV and vbn by -3 mV, and vbp is still 0.54 mV off at the end of phase 2 at tt. With its phases from
       the clock generator (F8) the bench gives 0.59%, 4.49% and 0.86% (signoff sim at 3287a95), because the
       step overshoots by about 5% and at ss_cold the phases leave only 2.0 us between the DAC edge and the
       switch opening.
   * - F6
     - At the fast process, 0.45 V and 70 C the non-overlap was 68 ns and the CMRR 25.4 dB; both phases sat
       near half of VDD together during the ramp; two crossings were not run.
     - Blocks the crossings
     - ``make crossings`` now runs all five crossings. Each non-overlap guard is a cell of its own whose ramp
       starts from a clean edge and whose sense inverter drives the NAND4 directly, on vbnc from the bias block,
       so the gap now spans 146 ns to 431 ns over the three corners and five crossings (clockgen bench at
       f6032bc, failure note on the non-overlap tracking). Since ae85042 a ready detector holds the phases until
       the bias current is up and clamps every boosted line through the ramp, so no line of either phase passes
       half of VDD during the ramp at any of the three corners and five crossings.
     - The crossings page records each bench at each crossing, and the clockgen bench's overlap figure at
       each.
   * - F7
     - ota1 was written from a device list as 183 symbols and 140 labels with no wire.
     - Schematics unreadable
     - Every leaf schematic is drawn with wires in the customary arrangement; the clock generator is a
       hierarchy of one tripler, one starved delay and the gates, each drawn once and instanced. Only the trim
       array, a regular array, comes from a writer.
     - The netlists that every bench runs come from those schematics (make netlists). Done.
   * - F8
     - No deep n-well junction in any netlist; no wire estimate on the boosted lines, cmp_clk or ota1's inner
       nodes; one shared 10 kOhm on the testmode bench's shorted input; the settling bench driven by ideal
       sources.
     - Degrades every figure
     - Each pin of the shorted input has its own 10 kOhm, and vin and vref carry an estimated 1 pF of pad and ESD
       capacitance. The eight boosted lines and cmp_clk carry the clock generator bench's wire estimate (5 fF a
       line and 1 fF a switch) in the modulator, and ota1's x, y and first carry 3 fF, 3 fF and 5 fF. The kit's
       p-well to deep n-well diodes were added and moved the operating point to a second solution above the
       supply, so they are out again (see the failure note on the deep n-well junctions). The settling bench runs
       the modulator's blocks with the loop opened at bit, so its phases come from the clock generator.
     - The testmode bench, every whole-modulator bench and the settling bench. The diodes stand in the pending
       list. Since 23e1d16 the modulator's configuration lists only leaves and drawn blocks and the benches read
       the assemblies, so every whole-modulator run simulates ota1's extraction in place of its estimates (read in
       the run folders' netlists). integrator1's extraction is judged in the drawn core's configuration but is not
       yet in the whole modulator (failure note on integrator1's extraction in the whole modulator).
   * - F9
     - The comparator fired 4 ns to 10 ns before p1e_bst fell, so its kickback stepped vin, x1, x2 and the adder
       top at each decision.
     - Degrades density
     - The comparator clock comes from the boosted early line itself, gated so that only its falling edge starts
       an evaluation (see the failure note on the comparator clock's pulse).
     - The dc bench prints the least margin between the top plates opening and the comparator firing. Positive
       on the schematic: +2.4 ns at tt on a 40-cycle copy, +32 ns at ss_cold and +0.84 ns at ff_hot in whole dc
       runs (signoff sim at 214e39a). It is printed, not a row.
   * - F10
     - The boosted lines peak at 1.59 V at tt, about 1.75 V at 0.55 V, and the boost_peak row was only judged on
       the clock generator bench.
     - Device rating
     - The dc bench prints the highest boosted level of the whole run.
     - Own row boost_peak_modulator, max 1.8 V, at every corner. Met on the schematic (signoff sim at 214e39a):
       1.54 V at ff_hot.
   * - F11
     - The trim bench counted bits itself in a core-only run, and took the untrimmed offset from the test-mode
       run.
     - Blocks offset_trimmed on the tester
     - The trim bench runs the test-mode step on blendsm with the controller in d_cosim, feeds the latched count
       to the trim procedure, and takes the untrimmed offset from a normal-mode run at code 32.
     - The trim bench. At tt, nominal sample (signoff sim at b54bf3d): count 129, untrimmed 128, code 31,
       offset 0.27% of FS before and 0.37% after trim.
   * - F12
     - pm_mirror held node y with 1 F, which cut the main path too, so it followed the integrator loop: the
       Miller-capacitor fault moved it from 55.5 to 28.4 deg.
     - Stability unproven
     - A Tian probe across the strap between M6's drain and y breaks the error amplifier's loop itself, in both
       phases and both OTAs.
     - The stability bench, pm_mirror. Met on the schematic (signoff sim at 214e39a): 63.5, 67.6 and 60.8 deg at
       tt, ss_cold and ff_hot. The planted Miller fault is caught by pm_integrator1.
   * - T4
     - At the default trtol of 7 the solver steps 20 ns to 40 ns across the comparator's regeneration, which no
       breakpoint marks, and some latches come out of the step in the wrong state. At +0.75 FS 6 of 68
       decisions disagreed with the sign of the adder's output, for inputs of up to 162 mV, and the loop moved x2
       to make up for the lost ones.
     - Blocks density and transfer_typical
     - The dc and testmode decks run at trtol = 1 (the trim bench uses the dc deck). Every counted decision then
       agrees with its input, and a 10 ns largest step gives the same bits. Runs take about 1.6 times as long.
     - The dc bench at every corner. Met: the density is within 0.78% of FS at ss_cold and ff_hot and within
       1.56% at tt at all seven inputs.
   * - T5
     - The replica stack has too little supply: VDD is M3r's V_SG plus M1r's V_DS, and M3r's V_SG runs from 36 mV
       at ff_hot to 393 mV at ss_cold, so M1r has 57 mV at ss_cold and M3r 36 mV at ff_hot (51 mV at ff, 0.45 V,
       70 C), against about 4 kT/q for saturation. y then misses g by -57 mV and +142 mV, and the review's
       CMRR at ff_hot is 34.3 dB against 44.0 dB with the old gates. M3r's junctions, forward-biased by 0.35 V
       at ff_hot, put 0.78 nA into g and move the offset by 0.89 mV. The project's own operating point at ff_hot
       gave M3r 54 mV and an offset of -3.1 mV, over the plan's 2.5 mV systematic budget.
     - Degrades cmrr at extraction and the offset budget
     - Not made yet. The review suggests holding M3r's drain at the mirror's drain level in place of a plain
       diode, and M3r's body from a copy of the error amplifier's balance branch.
     - The cmrr bench holds 39.7 dB at ff_hot and 38.2 dB at ff, 0.45 V, 70 C on the schematic. The stack and
       the offset stand in the pending list.
   * - T5b
     - A second error-amplifier loop runs from x through MA, g, M3r's body and vbpm to M3, not through the strap,
       so the stability bench's probe never opens it. Alone, with y held, the review found 28.2 dB of gain and
       29.2 deg of margin at tt and 23.0 deg at ss_cold. With every loop closed, the strap break gives 70.6 deg
       at tt and a 2 mV input step settles after one overshoot, so no instability was shown.
     - Leaves pm_mirror short of the whole mirror
     - ota1 has a metal strap between g and M3r's body, and the stability bench breaks the loop there with a
       Tian probe in both phases of the first integrator, every other loop closed. Where that return ratio
       crosses 1, its margin joins pm_mirror; where it stays below 1 the loop cannot ring on its own, and the
       bench prints its peak as replica_peak_db.
     - The stability bench, pm_mirror and replica_peak_db. On the schematic (signoff sim at the commit that
       added the probe) the return ratio peaks at -8.9, -12.5 and -11.5 dB at tt, ss_cold and ff_hot, so it
       never crosses 1, and pm_mirror stays 63.5, 67.6 and 60.8 deg.
