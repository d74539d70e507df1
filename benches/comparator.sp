* comparator: 1 mV decisions from capacitive sources near VDD, clocked like cmp_clk
.param period=7.8125u
.param common=20m
.param split=1m
.param source_cap=0.45p

* comparator supply apart from the bench, so its own current is measured
Vcomparator vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* Phase 1 is the first half of each period. The comparator resets early in phase 1 and
* evaluates from just after its end; the inputs are reset to VDD in phase 2, after the
* decision has had 500 ns.
Vclock cmp_clk 0 PULSE(0 {vdd} {period/2+60n} 20n 20n {period/2+220n} {period})
Vreset reset 0 PULSE(0 {2.5*vdd} {period/2+560n} 20n 20n {period/2-600n} {period})

Xreset_p reset vdd_bench inp 0 switch
Xreset_n reset vdd_bench inn 0 switch

* Sources step down by the common move in phase 1, and apart by the split, whose sign
* alternates each cycle (+ in the first), so every decision flips q.
Vcommon_p common_p 0 PULSE(0 {-common} 600n 20n 20n {period/2+80n} {period})
Veven_p even_p common_p PULSE(0 {split/2} 600n 20n 20n {period/2+80n} {2*period})
Vodd_p source_p even_p PULSE(0 {-split/2} {period+600n} 20n 20n {period/2+80n} {2*period})
Vcommon_n common_n 0 PULSE(0 {-common} 600n 20n 20n {period/2+80n} {period})
Veven_n even_n common_n PULSE(0 {-split/2} 600n 20n 20n {period/2+80n} {2*period})
Vodd_n source_n even_n PULSE(0 {split/2} {period+600n} 20n 20n {period/2+80n} {2*period})
Csource_p source_p inp {source_cap}
Csource_n source_n inn {source_cap}

Xdut inp inn cmp_clk q vdd 0 comparator

* clockgen bit input and wiring
Cq q 0 10f

.save v(vdd) v(cmp_clk) v(q) v(inp) v(inn) i(Vcomparator)
.control
tran 0.2n 39.0625u 0 1n
meas tran supply_a avg i(Vcomparator) from=7.8125u to=39.0625u
let supply_na = -supply_a*1e9
echo "supply_na = $&supply_na"
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(vdd) v(cmp_clk) v(q) v(inp) v(inn)
rusage everything > rusage.txt
.endc
.end
