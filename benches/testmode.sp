* blendsm testmode: one modulator and its controller, in test mode or as the shorted normal-mode reference
.param input_fs=0.5
.param code=32
.param test_mode=1
.param enable=40u
.include benches/stimulus.inc

* assemblies
.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/adder.spice
.include spice/modulator.spice
.include spice/blendsm.spice

* The comparator regenerates at edges that no source marks, so the truncation error is
* held as tight as in the dc deck, to avoid lost decisions.
.option trtol=1

* In test mode the controller counts from the chip's shifted test_en. The normal-mode
* reference keeps test_en low, with vin and vref each through its own 10 kOhm from mid-rail
* (input_fs = 0), and its controller is enabled from the tester at the same time.
Vmode test_en 0 PWL(0 0 {enable} 0 {enable+20n} {vdd*test_mode})
Vtester_en tester_en 0 PWL(0 0 {enable} 0 {enable+20n} {vdd_test})
Bcount_en count_en 0 V={test_mode*v(test_en_shifted) + (1-test_mode)*v(tester_en)}
Xdut vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit clk_shifted bit_shifted test_en_shifted
+ vdd vdd_test 0 blendsm

Vreset rst_n 0 PWL(0 0 5u 0 {5u+20n} {vdd_test})

* controller on the tester supply
Abridge [clk_shifted bit_shifted count_en rst_n] [clk_d bit_d count_en_d rst_n_d] to_logic
.model to_logic adc_bridge(in_low={vdd_test/2} in_high={vdd_test/2})
Acontroller [clk_d bit_d count_en_d rst_n_d]
+ [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d] testctl
.model testctl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/testctl.vvp"])
Aoutputs [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0 done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd_test} t_rise=10n t_fall=10n)

.save v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8)
.control
set wr_singlescale
set wr_vecnames
tran 20n 2.33m 0 200n
wrdata testmode.txt v(vdd_test) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
rusage everything > rusage.txt
.endc
.end
