Trim array bench: numerical error
=================================

Integrating the top-plate current to find the charge per cycle left about 0.2 LSB of numerical error, and code
32 read -0.23 LSB. The bench now ratios each integrator output step to that of a single reference unit, which
brings the error to 0.005 LSB at tt (trim_array bench, schematic).
