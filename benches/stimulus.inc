* blendsm bench stimulus: supply ramp, bias, input and reference through 10 kOhm, clock, trim pins
.param period=7.8125u
.param ramp=10u

* supply ramp, tester supply, bias drawn from vdd
Vsupply vdd 0 PWL(0 0 {ramp} {vdd})
Vtest vdd_test 0 {vdd_test}
Ibias vdd ibias 100n

* input and reference, each through 10 kOhm
Vinput input 0 {vdd/2*(1+input_fs)}
Rinput input vin 10k
Vmid mid 0 {vdd/2}
Rmid mid vref 10k

* pad and ESD capacitance of each analog pin, an estimate
Cpad_vin vin 0 1p
Cpad_vref vref 0 1p

* 128 kHz clock with 20 ns edges, first rising edge half a period after the ramp
Vclock clk_source 0 PULSE(0 {vdd} {ramp+period/2} 20n 20n {period/2-20n} {period})
Rclock clk_source clk 1k

* trim code
Vt5 t5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vt4 t4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
