ota1: replica ratio set by width
================================

The second-stage replica that sets the error amplifier's reference was drawn as one device of 1/9 the width of
each second-stage device. The kit's models change with width, so the ratio did not hold and ota1 needed about
-4.3 mV at its input to put its output at mid-rail at tt. The second stage is now nine copies of the replica's
devices, which brought that to -0.9 mV at tt (+2.1 mV at ss_cold, +1.2 mV at ff_hot), from the cmrr bench's
set-up in scratch runs.
