Start-up hold: timer, clamps and reset count
============================================

The clock generator now holds both phases after the supply ramp until a ready detector sees the bias current, and
then resets both integrators to vref for two phase-1 pulses (xschem/ready.sch, the reset switches in the
integrator assemblies). Six versions failed on the way. Their figures come from ``signoff sim`` of the clockgen bench
on the schematic, with the cells edited in the working tree on top of d754c24 and not committed, and from hand runs
of the same decks with more nodes saved. The version that works is ae85042.

Where the integrators are reset to
----------------------------------

Shorting Cf1 and Cf2 puts x1 and x2 at vcm (0.1 V at 0.5 V, or -0.6 FS), which is the state the loop already starts
from after the ramp, so it would not shorten the overload. In the loop equations of the architecture (a1 = a2 = 1/4,
adder 1 : 8 : 16, outputs clipped to -0.85 FS and +0.9 FS) a start from -0.6 FS leaves the steady ranges (x1
within ±0.45 FS, x2 within ±0.39 FS) for 18 cycles at +0.5 FS, 9 at 0 FS and 12 at -0.5 FS, while a start from
mid-rail is in the steady pattern from the first cycle. The reset
therefore forces each output to vref and its summing node to vcm, so each integrating capacitor holds vref - vcm,
and it does so in phase 1, when the transfer switch is open.

Attempts that failed
--------------------

1. Timer on a capacitor from vdd, discharged by a W=0.5 L=8 copy of vbn (8 x 8 um capacitor). At the start of both
   benches the operating point, taken with the supply at zero, leaves vbnc at 0.31 V at ff, 0.45 V, 70 C and
   0.37 V at tt, so the copy conducts through the whole ramp. At ff it took about 7 nA, as much as the ramp pushes
   through the capacitor, the timer node never rose above 0.09 V, ready followed vdd and the latches powered up
   released. Phase 2 then ran from 8 us until the clock started, and the overlap at ff_hot_low stayed at 1250 ns.
2. Timer charged from ground through a PMOS mirror of the same copy. At ss, 0.45 V, 0 C the PMOS diode and the
   NMOS copy do not both fit under the supply (as in the failure note on non-overlap tracking), and the lines
   settled only at 166 us on the clockgen bench against 53 us at tt.
3. With either timer the overlap at ff_hot_low remained, because below about 0.3 V at the fast process every
   tripler's output drifts up to about 0.9 VDD whatever its input. NMOS clamps of W=1 on the phase-2 lines sank
   6 nA and left p2_bst at 0.24 V with vdd at 0.26 V, still above the 0.225 V level (900 ns of overlap). The clamps
   are now W=6 on every line. An lvt W=1 device leaks 17 pA at 1.5 V and 70 C at ff, so the boosted levels lose
   about 1 mV in a phase.
4. Clamp gates on the phase-hold latch outputs. At ff_hot the rising phase-1 lines kicked hold1 through the clamps'
   gate-drain capacitance while its latch was opaque, the latch flipped back to hold at 29.9 us, and the lines
   settled only at 115 us. The clamps now take their own inverter output (clamp) from ready.
5. Reset count clocked by clk, with the reset latch released while p1 was low. The third latch set at a rising
   clock edge while p2 of the previous cycle was still high, so the reset latch let go before the second phase-1
   pulse and the integrators got one reset pulse at tt. The count is now clocked by p1 and p2_b, which never
   overlap.
6. At the clockgen bench's default trtol of 7 the count latches flipped at phase edges in a record where nothing
   disturbed them, giving 11 reset pulses at ff_hot and 12 at ff_hot_rc_high. With trtol = 1 (a hand run of the
   ff_hot deck, then the bench) every corner gives exactly two. The clockgen bench now holds trtol at 1, as the dc
   bench does.

Known behaviour of the version kept
-----------------------------------

ready is asynchronous to the clock. At tt it rose within a few nanoseconds of a rising edge, and the first phase 1
came as an 80 ns runt followed by a phase 1 that started 0.9 us after the edge (clockgen bench at ae85042). Both
fall inside the reset, which still gave two whole phase-1 pulses, so nothing was integrated from them. At the fast
process the copy outruns the ramp's current through the timer capacitor and ready rises at about 5 us, before the
ramp ends. There the clamps carry the lines through the low part of the ramp and the phase holds keep them low
until the first clock edge at 13.9 us, with the bias long up.

Density at ff_hot, 0 FS
-----------------------

With the hold the dc run at ff_hot, 0 FS counts 125 ones (2.34% of FS against 2%), where the same run at d754c24
counted 126 (1.56%). Both runs give a boundary-corrected count of 125.86, and the runs at -0.5 and +0.5 FS give
61.96 and 189.89, so the offset at ff_hot is about -2.1 counts at every input, as before the hold. The raw count of
a window carries up to one count from the first integrator's state at its ends, and the loop now reaches the
window from a different state, so the raw count fell from 126 to 125 with the same offset (signoff sim dc at
ae85042 and at d754c24, ff_hot, input_fs=0). The row stands in the pending list until the offset at ff_hot is
reduced (the pending item on ota1's mirror-gate stack).

In the whole modulator with ota1's extraction (the whole CI run at 7b25cab) all three inputs at ff_hot count three
ones off, 61, 125 and 189 (2.34% of FS each), where the same configuration without the hold gave 0.78% to 1.56%
(signoff sim dc at 45b76e3). The hold was kept, because it removes the overload after the ramp and the ramp overlap
at the fast crossings, and the density row waits for the offset's fix. The hold also costs run time (failure note on
the whole-modulator run time).
