* blendsm testmode: controller count in test mode against a normal-mode count of a shorted input
.param input_fs=0.5
.param code=32
.param test_mode=1
.param enable=40u
.include benches/stimulus.inc

* The pin follows test_en only in the test-mode run. The controller gets the same
* edge in both runs through its own shifter, so both counts cover the same cycles.
Vmode test_en 0 PWL(0 0 {enable} 0 {enable+20n} {vdd*test_mode})
Vcontrol control_en 0 PWL(0 0 {enable} 0 {enable+20n} {vdd})
Xdut vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit clk_test bit_test test_en_test
+ vdd vdd_test 0 blendsm
Xshift_control control_en control_en_test vdd vdd_test 0 levelshift
Vreset rst_n 0 PWL(0 0 5u 0 {5u+20n} {vdd_test})

* controller on the tester supply
Aclock [clk_test bit_test control_en_test rst_n] [clk_d bit_d test_en_d rst_n_d] to_logic
.model to_logic adc_bridge(in_low={vdd_test/2} in_high={vdd_test/2})
Acontroller [clk_d bit_d test_en_d rst_n_d]
+ [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d] testctl
.model testctl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/testctl.vvp"])
Aoutputs [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd_test} t_rise=10n t_fall=10n)

.save v(clk) v(bit) v(vdd) v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4)
+ v(count5) v(count6) v(count7) v(count8)
.control
set wr_singlescale
set wr_vecnames

* test mode, input pin at 0.75 VDD
tran 20n 2.33m 0 50n
wrdata test_mode.txt v(clk) v(bit) v(vdd) v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)

* normal mode, input shorted to mid-rail outside the chip
alterparam test_mode=0
alterparam input_fs=0
reset
tran 20n 2.33m 0 50n
wrdata normal_mode.txt v(clk) v(bit) v(vdd) v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
rusage everything > rusage.txt
.endc
.end
