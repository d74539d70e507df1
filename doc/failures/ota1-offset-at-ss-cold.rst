ota1: systematic offset at ss_cold from the error amplifier's range
===================================================================

After ota1's gain was raised to 40 dB or more (longer second stage, M3 and M4 at W=15), the dc runs at ss_cold
gave 196 and 68 counts at +0.5 and -0.5 FS and 132 at 0 FS, four counts over at every input: 3.1% of FS against
2% (signoff sim dc on the schematic; the same run on the netlist before that change gave 128 at 0 FS). A run on
each commit in between put the step at the amplifier change, not at the comparator clock or the bias capacitors.

Cause. ota1 alone at ss_cold, in unity feedback with its output at mid-rail (an operating-point deck on the
run's own netlist), had +5.4 mV of systematic offset, against +1.0 mV at tt and -2.8 mV at ff_hot. The error
amplifier holds x at 3/4 first + 1/4 ref only up to its own gain, about 12: its balance level is g, the gate of
its NMOS load, and the mirror's bodies y had to sit at 0.11 V at ss_cold and 0.35 V at ff_hot, 0.19 V below and
0.16 V above g. x then missed first by -19 mV and +14 mV, and the mirror's drain mismatch, divided by the first
stage's gain, is the offset. The spread of y comes from the mirror's gates on vbp: the bias block's PMOS carries
its unit current with its body at vdd, while the input devices carry theirs with their bodies forward-biased at
vcm, which helps most at low temperature.

Attempts, each an operating point at the three corners:

1. M3 and M4 longer at the same W/L (L=1 and 1.5): weaker, so y fell further; offset +6.6 mV and +47 mV at
   ss_cold.
2. M3 and M4 at W=18, 22 and 26: y moves, but its spread over the corners stays, so the offset only shifts from
   one end to the other (+4.5/-4.1, +3.7/-6.2 and +3.0/-9.2 mV at ss_cold/ff_hot).
3. Kept: the mirror's gates on their own line vbpm, the gate of a diode M3r (one finger of M3) whose body is g and
   which carries the current of M1r (one finger of M1, gate on vbn, body on inp). y then balances the mirror near
   the error amplifier's own balance level at every corner: offset -0.4, +1.7 and -3.1 mV at tt, ss_cold and
   ff_hot, for 0.19 uA more supply current at tt. Because M1r's body follows the input common mode, the gate line
   also carries the common-mode step that the input pair makes, and the CMRR rose from 33.0, 31.2 and 30.3 dB to
   53.1, 41.2 and 39.7 dB (eight mismatch samples at tt: 32.0 dB to 62.8 dB).

With attempt 3 the dc runs at ss_cold give 65, 129 and 194 counts at -0.5, 0 and +0.5 FS (0.78%, 0.78% and
1.56% of FS), and at ff_hot 126 and 190 at 0 and +0.5 FS (1.56%); the start-up at ss_cold, +0.5 FS, is 178 us.
The phase margins stay at 52 deg or more. What is left: at ff_hot vbpm sits 54 mV below vdd, so M3r is not quite
in saturation and y settles 0.12 V above g; that is the -3.1 mV there, and the settling bench's tail at ff_hot
grew from 0.70% to 1.93% (it fell from 1.39% to 0.20% at ss_cold).
