Clock generator: non-overlap counted from the wrong edge
========================================================

When a current-starved delay started from the logic phase, the slow turn-off of a boosted line at ss_cold was
not part of the gap, which came out short on the lines themselves. Each delay now starts from the boosted gate node
of the line whose turn-off it follows, so the gap counts from that line itself. The clockgen bench measures the
gaps on the boosted lines, not on the logic phases.
