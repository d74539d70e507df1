dc bench: headroom read on the transfer kicks
=============================================

The first headroom measurement took the least distance from either rail over every sample of the counted cycles. At
+0.75 FS and tt it gave -32 mV, because x1 dips below ground for a few nanoseconds some 580 ns after clk falls,
where the transfer of Cs1's charge starts. It came within 50 mV of ground, for about 20 ns at a time, in 34 of 256
cycles. The settled levels of x1 stay between 0.185 V and 0.325 V in the same run. The headroom is now read three
quarters into each phase of every counted cycle, where the integrators have settled and where Cs2, the adder and
the next transfer take their values. The dip is ota1's output answering the start of the transfer and is not part
of the settled swing.
