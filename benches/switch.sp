* switch: Ron C of the vdd-side DAC switch, gate from a real dhi_bst
.param period=7.8125u
.param plate_cap=1.07p

* the plate must settle to 0.1% of VDD, finer than the usual tolerance
.options reltol=1e-5

Vclockgen vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* vbn from the reference diode and a 100 nA bench current
Ibias vdd_bench vbn 100n
Xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* 128 kHz clock with 20 ns edges, low for the first half period
* bit held at 1, so dhi_bst fires every cycle
Vclock clk_source 0 PULSE(0 {vdd} {period/2} 20n 20n {period/2-20n} {period})
Rclock clk_source clk 1k
Vbit bit 0 {vdd}
Vtest test_en 0 0

Xclockgen clk vbn bit 0 p1 p2 p1e_bst p1_bst p2e_bst p2_bst p1in_bst p1ref_bst dhi_bst dlo_bst cmp_clk
+ rst_bst vdd 0 clockgen

* The Cs1 bottom plate samples vin = 0 in phase 1 and is pulled to vdd by the DAC switch
* in phase 2, with the far plate at VDD.
Vin vin 0 0
Xsample p1in_bst vin plate 0 switch_wide
Xdac dhi_bst vdd_bench plate 0 switch_wide
Cplate plate vdd_bench {plate_cap}

* the other lines carry their usual loads
Xp1e_wide p1e_bst 0 0 0 switch_wide
Xp1e_small p1e_bst 0 0 0 switch
Xp1in_small p1in_bst 0 0 0 switch
Xp1ref_wide p1ref_bst 0 0 0 switch_wide
Xp1ref_small p1ref_bst 0 0 0 switch
Xp1_small1 p1_bst 0 0 0 switch
Xp1_small2 p1_bst 0 0 0 switch
Xp1_small3 p1_bst 0 0 0 switch
Xp2e_wide p2e_bst 0 0 0 switch_wide
Xp2e_small p2e_bst 0 0 0 switch
Xp2_small1 p2_bst 0 0 0 switch
Xp2_small2 p2_bst 0 0 0 switch
Xp2_small3 p2_bst 0 0 0 switch
Xp2_small4 p2_bst 0 0 0 switch
Xp2_small5 p2_bst 0 0 0 switch
Xp2_small6 p2_bst 0 0 0 switch
Xdlo_wide dlo_bst 0 0 0 switch_wide
Xrst_wide rst_bst 0 0 0 switch_wide
Xrst_small1 rst_bst 0 0 0 switch
Xrst_small2 rst_bst 0 0 0 switch
Xrst_small3 rst_bst 0 0 0 switch
* wiring estimate, 5 fF a line and 1 fF a switch
Cwire_p1e p1e_bst 0 7f
Cwire_p1in p1in_bst 0 7f
Cwire_p1ref p1ref_bst 0 7f
Cwire_p1 p1_bst 0 8f
Cwire_p2e p2e_bst 0 7f
Cwire_p2 p2_bst 0 11f
Cwire_dhi dhi_bst 0 6f
Cwire_dlo dlo_bst 0 6f
Cwire_rst rst_bst 0 9f

* logic loads: trim plate drivers on p1 and p2, the comparator clock input
Cp1 p1 0 10f
Cp2 p2 0 10f
Ccmp cmp_clk 0 20f

.save v(dhi_bst) v(plate) v(vdd)
.control
tran 5n 31.25u 0 5n

* One charge of the plate, in the fourth cycle, timed from the plate's own 1% point so
* that the gate's rise counts in the non-overlap, not here. The larger of the two time
* constants is given.
let start = 0.01*v(vdd)[0]
let level63 = 0.632*v(vdd)[0]
let level999 = 0.999*v(vdd)[0]
let half = v(vdd)[0]/2
meas tran tau63 trig v(plate) val=$&start td=20u rise=1 targ v(plate) val=$&level63 td=20u rise=1
meas tran settle trig v(plate) val=$&start td=20u rise=1 targ v(plate) val=$&level999 td=20u rise=1
let tau63_ns = tau63*1e9
let settle_ns = settle/ln(1000)*1e9
let ron_c_ns = tau63_ns
if settle_ns > tau63_ns
  let ron_c_ns = settle_ns
end

* gate level 100 ns before the same pulse ends, after charge sharing
meas tran plate_start when v(plate)=$&start td=20u rise=1
meas tran gate_off when v(dhi_bst)=$&half td=$&plate_start fall=1
let late = gate_off - 100n
meas tran gate_v find v(dhi_bst) at=$&late
let gate_ratio = gate_v/v(vdd)[0]
echo "ron_c_ns = $&ron_c_ns"
echo "tau63_ns = $&tau63_ns"
echo "gate_ratio = $&gate_ratio"
rusage everything > rusage.txt
.endc
.end
