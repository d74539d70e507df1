ota1: gain lost at ff_hot to second-stage junctions
===================================================

At ff_hot the first-stage output sits near 0.32 V to 0.35 V, which forward-biases the body junctions of the
body-driven second-stage NMOS at 70 C. Their conductance, about half of the mirror's output conductance, takes
about half of the first stage's gain there (21 dB against 26 dB at tt). Moving two or three of the error
amplifier's four minus-side units from the replica to the first-stage output raised the gain by 6 to 12 dB with
phase margins above 48 degrees, but the first integrator's junction offset at ff_hot then rose to 0.52 mV and
0.55 mV against 0.5 mV, so that change was not kept. This stays open.
