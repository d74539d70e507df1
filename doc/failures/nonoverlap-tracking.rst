Clock generator: non-overlap guard that did not track the corners
=================================================================

The non-overlap guard discharges a capacitor from vdd through a copy of the vbn diode, and an inverter senses the
ramp. That inverter trips at about vdd/2 plus an offset that is largest at ff_hot (0.37 V at ff, 0.45 V, 70 C and
0.41 V at 0.55 V, from a DC sweep), so the ramp only had 0.05 V to 0.1 V to fall at the fast process. The charge
of the node between the switch and the copy took another 45 mV of it. This made the gap grow about twice from
0.45 V to 0.55 V at ff. At ss_cold the gap was long for another reason: the lvt PMOS of the sense inverter carries
very little current near its trip point, so the inverter followed the ramp about 300 ns late while it drove the NAND4
input. The guard now puts the copy on the ramp and the switch below it, and a wider sense inverter with a feedback
device drives the NAND4 input directly. Three attempts failed on the way. The figures of the first two come from
clockgen bench decks of f5a5e10 with the cell edited by hand, at ff and ss with both supplies, and those of the
third from the clockgen bench of 1146a27 fed from the bias block.

1. A ramp that rises from ground through a PMOS copy, sensed by the same inverter, would use vdd/2 plus the offset
   as its swing. The PMOS mirror cannot span the corners. At ff, 70 C the lvt PMOS diode sits at 40 mV of
   gate drive for 25 nA, and DIBL gives the copy two to three times its current. At ss, 0.45 V, 0 C the diode
   runs out of headroom (its gate fell to 23 mV with W=8, L=1), so the copy carries less than half. The gap
   spread from 50 ns at ff to 1040 ns at ss.
2. A sense chain of three inverters, so that the first one drives only a small load, added about 250 ns at ss,
   0.45 V and gave 650 ns to 737 ns there.
3. With the new guard and the bias block's old vbnc branch (a PMOS copy of the vbp mirror into a half-size diode),
   the gap was 814 ns to 898 ns at ss_cold and 100 ns at ff_hot. At ss, 0.45 V the copy has only vdd - vbn = 34 mV
   across it and sits in triode, while at ff its drain voltage is twice that of the vbp diode. An operating point
   of the bias block put vbnc 31 mV below vbn at ss, 0.45 V and 24 mV above it at ff, 0.55 V. The bench had hidden
   this because it fed the clock generator from a diode of its own. vbnc now follows vbn through a long PMOS, and
   the clockgen bench takes vbnc from the bias block.
