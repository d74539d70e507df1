blendsm datasheet
=================

blendsm is a single-bit, second-order switched-capacitor delta-sigma modulator for SKY130 that runs from a 0.5 V
rail. It samples a single-ended input at 128 kHz and puts out a bit stream whose ones density is vin/VDD, so full
scale is ±VDD/2 about mid-rail and follows the supply. A test mode shorts the input to vref inside the chip, and a
1.8 V controller counts ones over 256 cycles, from which the trim procedure picks the offset code in one pass.

Every figure here is from transistor-level runs. In the modulator's benches ota1 is simulated from its extracted
layout (capacitance only) and the other blocks from the schematic netlists (xschem leaves and hand-written SPICE
assemblies, with estimated wire loads). The rows of the drawn core's configuration (signoff/core.toml) run on the
extracted layouts of ota1 and integrator1. Each figure names its bench, and the whole-run figures come from one whole
``.ci/run`` in a fresh clone of commit 7b25cab. The dc numbers are counts of 256 after 32 settling cycles.

Operation
---------

Each clock period has two phases. In phase 1 (clk high) Cs1 samples vin against vcm, Cs2 samples x1 against vref,
and the passive adder forms u + 8 x1 + 16 x2 on a top plate that phase 2 resets to VDD. The comparator decides in
the gap between the early and late ends of phase 1, and its SR latch holds the bit for the rest of the period. In
phase 2 Cs1's bottom plate goes to the rail that the bit selects (1 selects vdd) and both integrators update. All
switches are NMOS with gates boosted to 2.2 VDD to 2.6 VDD. The comparator starts evaluating on the fall of the
boosted early phase 1 itself, so the top plates are open before its kickback arrives.

The first amplifier, ota1, is a two-stage OTA built for the 0.5 V rail. Its input pair is a body-driven, tail-less
NMOS pair in deep n-well, and its load is an enhanced body-driven current mirror: a body-input PMOS error amplifier
holds the diode side's drain x at the output side's level by driving the mirror's bodies y, which matches the two
mirror devices and raises the CMRR by the error amplifier's gain. The mirror's gates sit on their own line, the
gate of a one-finger replica diode whose body is the error amplifier's balance level, so y stays near that level at
every corner and the amplifier's systematic offset stays within a few millivolts. A Miller-compensated body-driven
inverter is the second stage. The second amplifier, ota2, is ota1 at half the width and current, with a 120 fF
Miller capacitor against ota1's 400 fF and its mirror's gates still on vbp. Every device is gate-biased from the
100 nA input, and vbn and vbp are held by 1 pF MIM capacitors. The clock generator's starved delay cells take vbnc,
a bias line of their own that follows vbn through a long PMOS and sits on 1 pF, so the kicks of their rail-to-rail
edges are filtered before they reach the amplifiers' vbn.

Both integrators have a gain of 1/4 a cycle (Cs1 312 units against Cf1 1248, Cs2 76 against Cf2 302, all of one
1 x 1 um MIM unit), and the adder's branches are 9, 72 and 144 units against a 225-unit reference side. With these
weights the noise transfer is (1 - z^-1)^2, and in the loop equations x2 stays within -0.05 FS to +0.19 FS of
mid-rail for inputs up to ±0.75 FS, which leaves the second OTA well inside its output range.

At power-up the clock generator holds both phases off. A small ready detector inside it lets a timer capacitor ride
up with vdd and discharges it through a 1/80 copy of the vbn diode, so ready rises only once the bias current flows
(about 37 us after the start of the ramp at tt, on the clockgen bench). Until then a clamp holds every boosted line
at ground, because below about 0.3 V at the fast process the triplers' outputs drift up on their own. Latches then
start phase 1 at a rising clock edge and phase 2 at a falling one. For the first two phase-1 pulses a reset line
closes a switch from each integrator's output to vref and one from its summing node to vcm, so Cf1 and Cf2 hold vref
minus vcm and the loop starts from mid-rail, where it sits in steady operation. The reset lets go in the following
phase 2. The detector draws only leakage once ready has risen.

In test mode (test_en high) Cs1 and the adder's input branch take vref in place of vin. The controller waits 32
cycles after its synchronised enable, counts ones over the next 256 rising clock edges, latches the 9-bit count and
raises done. The trim code is 32 - round(1.21875 (count - 128)), clamped to 0 to 63, because one count is VDD/256
and one trim step is VDD/312.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - vdd, vss
     - 0.5 V
     - Supply (0.45 V to 0.55 V) and ground
   * - vdd_test
     - 1.8 V
     - Tester supply for the level shifters and the controller
   * - vin
     - analog
     - Input, 0 to VDD, through 10 kOhm
   * - vref
     - analog
     - Mid-rail reference through 10 kOhm
   * - ibias
     - analog
     - 100 nA into the chip
   * - clk
     - 0.5 V
     - 128 kHz clock
   * - t0 to t5
     - 0.5 V
     - Trim code, 32 injects nothing
   * - test_en
     - 0.5 V
     - Test mode
   * - bit
     - 0.5 V
     - Bit stream. It is the comparator latch's own output and also selects the DAC, so load it with at most 50 fF
       besides its level shifter and buffer it before a longer wire, logic or a pad (a 1 pF load fails the
       conversion at ss_cold).
   * - clk_test, bit_test, test_en_test
     - 1.8 V
     - The same signals shifted to the tester supply

Layout
------

ota1 is drawn by layout/ota1.tcl, a Magic Tcl script that places the kit's device generators and wires them
(``make layout``). The PMOS row sits under the vdd rail and the NMOS row over the vss rail, with one metal-2 track
per net in the channel between them and both MIM capacitors to the right. The input pair is common-centroid
(A B B A) in one deep n-well. inp's fingers sit in the two outer p-wells, each with a dummy poly on field tied to
its well, and inn's two fingers share the middle p-well and one vss column, so the summing node's well holds no
field edge of vss diffusion (failure note on the summing-node junction area). The mirror's fingers run x, first,
first, x, and the error amplifier's eight units run A F A R F A F A, each in its own n-well. The cell is 8270 um^2.
``signoff run signoff/core.toml`` at commit 3f8779a passes DRC (Magic and KLayout), LVS against the schematic
without its wire estimates, and the CMRR rows on the extracted netlist (capacitance only), with ota1's bias built
from kit devices in the bench. The extracted rows in the table under Characteristics are from that run.

.. image:: ota1-layout.png

The extraction puts about 190 fF on first, 86 fF on x and 66 fF on y, far above the schematic's wire estimates,
mostly from the body wells. The Miller capacitor is sized for that load. Every bench of the modulator's
configuration simulates this extraction in place of ota1's schematic. Its configuration lists only the leaves and
the drawn blocks, and the benches read the hand-written assemblies themselves, because signoff simulates a listed
assembly from the schematics of every cell below it.
The pictures are written by ``make picture`` (layout/picture.tcl).

integrator1 is drawn by layout/integrator1.tcl, which reads ota1 in from its GDS as a subcell and draws the rest
around it. Cs1, Cf1 and the trim capacitors are one array of 1 x 1 um MIM units on a 2.5 um pitch, 52 by 32, in a
ring of dummy units whose plates are both tied to vss. From the bottom the inner rows are Cf1 (12), Cs1 (3), the two
trim rows, Cs1 (3) and Cf1 (12), so Cs1, Cf1 and the trim share one centroid. plate0's single unit starts the first
trim row beside an empty slot, into whose gap its plate reaches for its via, because metal 3 in a gap beside another
plate's unit would lie within 1.34 um of its MIM (capm.11). The eight spare units at that row's end are tied to the
ring. Bottom plates leave the array on metal 2 under it and top plates on metal 5 over it. Below the array a metal-2
channel carries one lane a net, with top and sum next to the array between vss, vcm and vdd, the bottom plate ten
lanes away and the boosted gates, rst_bst among them, in the lowest lane. The 40 trim devices, the eight switches
and three shorted dummies sit in one row under the channel, each in its own guard ring, with the supplies on rails
below the row. The two start-up reset switches follow the transfer switch, and the one on the summing node has a
single 1 um finger with only its source on sum. ota1 sits to the right of the array, with its pins falling to the
channel at its left edge. The cell is 36,200 um^2, of which the array takes 11,200 um^2. The three shorted dummies
at the row's end take the vss diffusion area that Magic's netlister hands to one device on a net (failure note on
the summing-node junction area).

``signoff run signoff/core.toml`` at commit bf74ea7 passes Magic's and KLayout's DRC and LVS against
spice/integrator1.spice without its wire estimates. The extracted integrator (capacitance only, 1962 fF of wiring)
meets the junction offset row with 0.005, 0.003 and 0.15 mV at tt, ss_cold and ff_hot, where the schematic gives
0.005, 0.002 and 0.17 mV. It meets the trim charge row with 0.157, 0.121 and 0.220 trim LSB, the worst code being
31 at every corner, and bit 0 weighs 0.97, 0.98 and 0.96 steps. The schematic gives 0.012 trim LSB at tt. The trim
bench runs each code with the input that cancels it, at four times the modulator's period so that every transfer
settles (failure note on trim bit 0). The benches build the bias block from kit devices at its sizes, because the
bias block is not drawn.

The extraction puts 303 fF between sum and x1 and 75 fF between top and bottom, the same 0.24 fF beside each unit
of Cf1 and Cs1, so Cs1/Cf1 stays 0.2499. Each trim plate couples 0.21 fF to 0.25 fF a unit to top and plate0
0.15 fF. sum has 52 fF to vss and 18 fF to top, and the boosted gate lines couple less than 1 fF into top or sum. The settling bench on the extracted integrator, run by hand at tt with
``signoff sim signoff/core.toml settling --corner tt`` at 3f8779a, gives 0.13% against 0.1%, where the schematic
gives 0.36%. The same run on the layout of 085eb51, with the input pair's old dummy fingers, gave 0.084%. It is not
a row of the configuration, and ss_cold and ff_hot were not run on the layout.

The start-up reset switches of integrator1 (rst_bst, one on x1 and one on sum) sit in the device row beside the
transfer switch, and rst_bst runs in the lowest lane with the other boosted gates, 0.52 fF from sum. With them,
``signoff run signoff/core.toml`` on the merge of both drawings still passes, with at most 0.15 mV of junction
offset at ff_hot, and the junction bench ties rst_bst to 0 so the reset switches are open.

.. image:: integrator1-layout.png

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Ones density error at -0.5, 0, +0.5 FS, % of FS
     - 2
     - 0, 0.78, 0.78
     - 0, 0, 0.78
     - 2.34, 2.34, 2.34 (misses)
     - dc
   * - Ones density error at -0.75, -0.25, +0.25, +0.75 FS, % of FS
     - 2
     - 0, 0, 0.78, 0.78
     -
     -
     - dc
   * - Least settled distance of x1 and x2 from a rail at -0.5, 0, +0.5 FS, mV
     - 50 (at least)
     - 133, 138, 124
     - 96, 95, 71
     - 160, 149, 151
     - dc
   * - The same at -0.75, -0.25, +0.25, +0.75 FS, mV
     - 50 (at least)
     - 167, 148, 115, 165
     -
     -
     - dc
   * - Power, uW
     - 5
     - 2.47
     -
     -
     - dc
   * - Highest boosted line in the whole modulator, V
     - 1.8
     - 1.47
     - 1.34
     - 1.44
     - dc
   * - Least time from the plates opening to the comparator clock, ns
     -
     - 3.2
     - 45.5
     - 1.0
     - dc
   * - Start-up at -0.5, 0, +0.5 FS, us
     - 200
     - 45.2, 45.2, 45.2
     - 92.0, 92.0, 84.2
     - 21.7, 21.7, 21.7
     - dc
   * - Run time of a 288-cycle dc run, up to 16 runs on 8 cores, s
     - 120
     - 996 to 1632 (misses)
     - 717 to 830 (misses)
     - 1048 to 1404 (misses)
     - dc
   * - Test-mode count against normal-mode count, counts
     - 2
     - 0
     -
     -
     - testmode
   * - Offset after trim, 8 samples, % of FS
     - 4
     - 0.01 to 0.56
     -
     -
     - trim
   * - Offset before trim, 8 samples, % of FS
     - 20 (stretch)
     - 0.04 to 10.74
     -
     -
     - trim
   * - Phase margin, first integrator, deg
     - 45
     - 50.1
     - 51.6
     - 47.6
     - stability
   * - Phase margin, second integrator, deg
     - 45
     - 62.2
     - 60.6
     - 77.7
     - stability
   * - Phase margin, error-amplifier loops, deg
     - 45
     - 63.5
     - 67.6
     - 60.8
     - stability
   * - ota1 DC gain, dB
     - 40
     - 44.6
     - 43.2
     - 43.3
     - stability
   * - DC CMRR of ota1 with the bias block, dB
     - 30
     - 51.5
     - 45.4
     - 34.8
     - cmrr
   * - DC CMRR of ota1 with the bias block, 8 mismatch samples, dB
     - 30 (stretch)
     - 34.0 to 61.4
     -
     -
     - cmrr
   * - DC CMRR of ota1, drawn core's bench with the bias from kit devices, dB
     - 30
     - 51.5
     - 45.4
     - 34.8
     - core's cmrr
   * - The same, 8 mismatch samples, dB
     - 30 (stretch)
     - 31.7 to 54.8
     -
     -
     - core's cmrr
   * - First integrator settling in phase 2, %
     - 0.1
     - 0.22 (misses)
     - 11.1 (misses)
     - 2.01 (misses)
     - settling
   * - Junction offset at the summing node, mV
     - 0.5
     - 0.006
     - 0.003
     - 0.17
     - junction
   * - Trim charge error over codes 0, 31, 32, 33, 63, extracted integrator1, trim LSB
     - 0.25
     - 0.157
     - 0.121
     - 0.220
     - core's trim_array
   * - Junction offset at the summing node, extracted integrator1, mV
     - 0.5
     - 0.005
     - 0.003
     - 0.15
     - core's junction
   * - Non-overlap of the boosted phases, ns
     - 100 to 500
     - 286 to 303
     - 261 to 328
     - 227 to 240
     - clockgen
   * - Early phase off before its late phase, ns
     - 20 (at least)
     - 152
     - 512
     - 82
     - clockgen
   * - Boosted line after charge sharing, VDD
     - 2
     - 2.49
     - 2.55
     - 2.17
     - clockgen
   * - Boosted lines settled after the supply ramp, us
     - 200
     - 49.1
     - 84.2
     - 21.7
     - clockgen
   * - Highest boosted line on the clockgen bench, V
     - 1.8
     - 1.41
     - 1.29
     - 1.43
     - clockgen
   * - Comparator decision on 1 mV, ns
     - 300
     - 39
     - 289
     - 17
     - comparator
   * - Ron C of the vdd-side DAC switch, ns
     - 100
     - 6.1
     - 83.2
     - 2.5
     - switch
   * - Boosted gate of that switch after charge sharing, VDD
     - 2
     - 2.62
     - 2.75
     - 2.31
     - switch
   * - Level shifter delay, rise / fall, ns
     - 1000
     - 22 / 24
     - 135 / 174
     - 15 / 5
     - levelshift
   * - Level shifter idle current from vdd_test, input high / low, nA
     - 20
     - 0.14 / 0.02
     - 0.11 / 0.02
     - 3.0 / 0.08
     - levelshift
   * - Trim charge error over codes 0, 31, 32, 33, 63, trim LSB
     - 0.25
     - 0.005
     - 0.004
     - 0.03
     - trim_array

Known limits
------------

The first integrator's phase-2 step misses 0.1% (0.22%, 11.1% and 2.01% at tt, ss_cold and ff_hot on the settling bench, which takes its phases from
the clock generator). The step overshoots by about 5% some 2 us after the DAC edge, the first integrator's loop
crosses over near 250 kHz in phase 2 against the plan's 0.45 MHz, and at ss_cold the clock generator leaves only
about 2 us between the DAC edge and the switch opening. Speeding up the mirror's loop takes damping from the main
loop, so the fix needs more first-stage transconductance together with a smaller mirror tail.

The ones density at ff_hot misses 2% of FS at all three inputs (2.34%, three counts off). It also fails at the fast
process at 0.45 V and 70 C, a crossing that CI does not run. The loop's offset at ff_hot is about -2.1 counts,
mostly ota1's systematic offset from its replica stack, which leaves a device out of saturation at the ends of the
range. Before the start-up hold the raw counts landed one count closer, with the same boundary-corrected counts. A
288-cycle dc run takes up to 1632 s in CI against its 2-minute budget, because the clock triplers hold most of the
devices and the comparator needs a tight time step. These rows and items stand in ``signoff/pending`` with their
figures, and doc/failures and the design review explain them.

Every whole-modulator bench runs at trtol = 1. At ngspice's default the solver steps across the comparator's
regeneration, which no source edge marks, and loses decisions (6 in 68 cycles at +0.75 FS, some with 160 mV at
the input), which the loop then hides as a drift of x2. The tighter setting costs about 1.6 times the run time.
