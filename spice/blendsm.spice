* blendsm: the modulator and its shifters into the tester's 1.8 V domain
.subckt blendsm vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit clk_test bit_test test_en_test
+ vdd vdd_test vss

Xcore vin vref ibias clk test_en t0 t1 t2 t3 t4 t5 bit vdd vss modulator

Xshift_clk clk clk_test vdd vdd_test vss levelshift
Xshift_bit bit bit_test vdd vdd_test vss levelshift
Xshift_test test_en test_en_test vdd vdd_test vss levelshift
.ends blendsm
