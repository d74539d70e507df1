blendsm test-mode controller in d_cosim, driven from 1.8 V sources

* The controller is compiled beforehand with
*   iverilog -g2012 -o build/rtl/testctl.vvp rtl/testctl.sv
* Bridge thresholds are equal because a level between them reads as x, and
* a 0-x-1 clock edge is two rising edges to the flops.

.param period = 7.8125u
.param edge = 20n

* tester supply and stimulus
vtest vdd_test 0 {vdd_test}
vclk clk 0 pulse(0 {vdd_test} 2u {edge} {edge} {period/2 - edge} {period})
vreset rst_n 0 pwl(0 0 1u 0 {1u + edge} {vdd_test})
venable test_en 0 pwl(0 0 20u 0 {20u + edge} {vdd_test})

* three ones in every eight cycles, changing 200 ns after clk falls, so 96 of 256
vbit bit_stream 0 pulse(0 {vdd_test} {2u + period/2 + 200n} {edge} {edge} {3*period - edge} {8*period})

* analog to digital
aclock [clk bit_stream test_en rst_n] [clk_d bit_d test_en_d rst_n_d] to_logic
.model to_logic adc_bridge(in_low = {vdd_test/2} in_high = {vdd_test/2})

* controller, inputs then outputs as declared, vectors MSB first
acontroller [clk_d bit_d test_en_d rst_n_d]
+ [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d]
+ testctl_model
.model testctl_model d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/rtl/testctl.vvp"])

* digital to analog
aoutputs [count_d8 count_d7 count_d6 count_d5 count_d4 count_d3 count_d2 count_d1 count_d0 done_d]
+ [count8 count7 count6 count5 count4 count3 count2 count1 count0 done_out] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd_test} t_rise = 10n t_fall = 10n)

* readout as the tester sees it, done scaled to 1 V
bdone done 0 v = u(v(done_out) - {vdd_test/2})
bcount count_value 0 v = u(v(count0) - {vdd_test/2}) + 2 * u(v(count1) - {vdd_test/2})
+ + 4 * u(v(count2) - {vdd_test/2}) + 8 * u(v(count3) - {vdd_test/2})
+ + 16 * u(v(count4) - {vdd_test/2}) + 32 * u(v(count5) - {vdd_test/2})
+ + 64 * u(v(count6) - {vdd_test/2}) + 128 * u(v(count7) - {vdd_test/2})
+ + 256 * u(v(count8) - {vdd_test/2})

.control
save done count_value
tran 50n 2400u

meas tran done_time when v(done)=0.5 rise=1
let read_time = done_time + 1u
meas tran cosim_count find v(count_value) at=$&read_time
let done_us = done_time * 1e6
echo "done_us = $&done_us"
.endc

.end
