* blendsm testmode: controller count in test mode against a normal-mode count of a shorted input
.param input_fs=0.5
.param code=32
.param enable=40u
.include benches/stimulus.inc

* Both comparators regenerate at edges that no source marks, so the truncation error is
* held as tight as in the dc deck, to avoid lost decisions.
.option trtol=1

* Two modulators share the supply ramp, the clock and the enable edge. The first runs in
* test mode with its input pin at 0.75 VDD, the second in normal mode with vin and vref
* shorted outside the chip. Each has its own controller in one Icarus run, so both
* counts cover the same cycles.
Vmode test_en 0 PWL(0 0 {enable} 0 {enable+20n} {vdd})
Xtest vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit clk_test bit_test test_en_test
+ vdd vdd_test 0 blendsm

Ibias_normal vdd ibias_normal 100n
Rmid_normal mid shorted 10k
Vnormal_en test_en_normal 0 0
Xnormal shorted shorted ibias_normal clk test_en_normal t0 t1 t2 t3 t4 t5 bit_normal
+ clk_test_normal bit_test_normal test_en_test_normal vdd vdd_test 0 blendsm

Vreset rst_n 0 PWL(0 0 5u 0 {5u+20n} {vdd_test})

* controllers on the tester supply, enabled by the test-mode modulator's shifted test_en
Abridge [clk_test bit_test test_en_test rst_n clk_test_normal bit_test_normal]
+ [clk_d bit_d test_en_d rst_n_d clk_normal_d bit_normal_d] to_logic
.model to_logic adc_bridge(in_low={vdd_test/2} in_high={vdd_test/2})
Acontroller [clk_d bit_d test_en_d rst_n_d clk_normal_d bit_normal_d]
+ [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d
+ normal_d8 normal_d7 normal_d6 normal_d5 normal_d4 normal_d3 normal_d2 normal_d1 normal_d0 done_normal_d]
+ testctl_pair
.model testctl_pair d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/testctl_pair.vvp"])
Aoutputs [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d
+ normal_d8 normal_d7 normal_d6 normal_d5 normal_d4 normal_d3 normal_d2 normal_d1 normal_d0 done_normal_d]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0 done
+ count8_normal count7_normal count6_normal count5_normal count4_normal count3_normal count2_normal
+ count1_normal count0_normal done_normal] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd_test} t_rise=10n t_fall=10n)

.save v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(done_normal) v(count0_normal) v(count1_normal) v(count2_normal)
+ v(count3_normal) v(count4_normal) v(count5_normal) v(count6_normal) v(count7_normal) v(count8_normal)
.control
set wr_singlescale
set wr_vecnames
tran 20n 2.33m 0 50n
wrdata testmode.txt v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(done_normal) v(count0_normal) v(count1_normal) v(count2_normal) v(count3_normal) v(count4_normal) v(count5_normal) v(count6_normal) v(count7_normal) v(count8_normal)
rusage everything > rusage.txt
.endc
.end
