ota1: error amplifier referenced to the first-stage output
==========================================================

Holding the mirror's diode side at the first-stage output, as the reference circuit does, adds a positive loop
from y through the mirror output back into the error amplifier. On the schematic it gave latch states at tt and
ss_cold and a positive local loop at ff_hot, also with the output's share cut to 3/4 and then to 1/2. The error
amplifier now holds x at the trip point of a 1/9 replica of the second stage, which costs about 12 dB of DC gain.
