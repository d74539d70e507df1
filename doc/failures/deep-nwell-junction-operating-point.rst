Deep n-well junctions: the operating point lost
================================================

The isolated p-wells of ota1 and ota2 (the input pair's bodies inn and inp, the second stage's body first, and
the replica's body ref) sit in deep n-well, and nothing in the schematic netlist modelled their junction to it.
The kit's p-well to deep n-well diode (diode_pw2nd_05v5) was added from each of those nodes to vdd, sized as an
estimate before layout (the devices' diffusion plus 1.5 um of p-well and tap on each side: 127 um2 for each
input device of ota1, 181 um2 for the nine units of M9, 37 um2 for the replica).

Alone, such a diode reads right in the configuration's models: 120 fF at 0.25 V reverse for 100 um2, and no
measurable leakage at tt. In the stability bench at tt, though, the operating point moved. With all eight
diodes the first integrator's output went to 3 mV, its summing node to -0.17 V and vcm from 0.117 V to 0.077 V;
the cmrr bench gave -7.5 dB and the junction bench stopped with a time step too small. One diode at a time: the
one on inp alone moved vcm by 40 mV, the one on first alone put x1 on the rail, those on inn and ref left the
operating point alone. The diode itself draws nothing at DC in these models: a sweep from -0.45 V to +0.2 V at ss_cold gives zero
current at every point. What changes is the solver's path. In ota1 alone at ss_cold in unity feedback, with the
diode on first only, the operating point has first at 0.565 V, above the 0.45 V supply, and the offset at -94 mV;
without it, first sits at 0.214 V and the offset is 5.0 mV. With a nodeset of 0.2 V on first, with gmin stepping
left out, and with source stepping, the solver came back to the same point above the supply. So the circuit has
a second solution, with first above vdd and the body junctions of the devices on it forward biased, which these
models allow because their junction currents are nearly zero; the junction's gmin is enough to steer the solver
there. The circuit itself is not shown to be wrong, and this was not pursued further here.

The diodes are out of the schematics again, so the product is as before. The item stays in the pending list.
Next: start each small-signal bench from a transient supply ramp (the physical path), or bound first by a
clamp that the real part has, and then add the diodes again.
