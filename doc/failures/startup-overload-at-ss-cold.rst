Start-up at ss_cold: the loop overloads from its power-up state
================================================================

With the wiring estimates on the boosted lines, the comparator clock and ota1's inner nodes, the dc run at
ss_cold, +0.5 FS, gives a start-up of 217 us against 200 us (signoff sim on the schematic at bc19774; the same
run without the estimates gave 178 us at 214e39a). The density, 193 counts against 192, and every other row of
that run are met.

Cause. Reading the settled x1 and x2 of each cycle and each bias node's cycle mean from that run shows the
sequence. After the supply ramp both integrators sit near the lower rail (x1 at 0.10 V, x2 at 0.08 V), so the
comparator gives zeros for the first six cycles although the input asks for three ones in four. x1 climbs to the
upper rail (0.445 V with VDD at 0.45 V) in cycles 5 to 8, x2 follows to 0.44 V in cycles 12 to 24, and x1 swings
down to 17 mV in cycle 24 before the loop recovers. The bias nodes move with that overload (vcm by 6 mV, vbp by
5 mV and ota1's y by 13 mV in cycle 25), so the bias band is the last to settle, at cycle 26. This is a
large-signal recovery of the second-order loop from a state far from its steady one, and how long it lasts
depends on small changes of the start (178 us and 217 us above; 240 us at 480324f, after ota1's
capacitor Cm from x to y went from 350 fF to 530 fF).

After the clock generator's tracking guard (77b97cb) ss_cold at +0.5 FS starts up in 178 us, and tt at +0.5 FS
misses instead, at 256 us, while the other points take 69 us to 186 us (signoff sim dc on the schematic). The
miss moves between corners with the start, as above.

With ota1's extracted layout in the modulator (45b76e3) the nine points took 84 us to 186 us, all within the row,
but still by the same overload.

Fix. A ready detector in the clock generator holds both phases, clamps every boosted line until the bias current
is up, and then closes reset switches that put x1 and x2 at vref and both summing nodes at vcm for two phase-1
pulses, so the loop starts from mid-rail, where it sits in steady operation. Shorting Cf1 and Cf2 instead would
have started the outputs at vcm, which is the overloaded start itself. The dc bench on the schematic of ae85042
then gives 45 us at tt, 84 us to 92 us at ss_cold and 22 us at ff_hot (failure note on the start-up hold).
