Level shifter: slow mirror
==========================

The first level shifter used regular-Vt PMOS devices for the whole mirror and took 0.4 us to rise even at tt.
The diode and the series device stacked two thresholds of about 0.9 V under the 1.8 V supply. The diode and
mirror devices are now lvt, and the series device stays regular-Vt to block leakage. The levelshift bench
(schematic) gives 22 ns at tt and 174 ns at ss_cold.
