Clock boosters: boosted nodes leaking back at ff_hot
====================================================

A boosted node's precharge PMOS at 0.5 um length leaked enough at ff_hot to pull the node down during its phase,
and the boosted level fell. The precharge devices that see a boosted node are drawn at 0.75 um, and their wells
sit on the boosted node so that no junction opens. The clockgen bench prints the lowest boosted level at the end
of each phase.
