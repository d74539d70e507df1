blendsm trim array, charge per cycle at five codes

* Each top plate sits on the virtual ground of a bench integrator (ideal
* amplifier, kit feedback capacitor). A lone unit stepped by an ideal source
* through the same integrator gives one LSB (Cu VDD at this corner), and each
* code's charge is its integrator's step over phase 2 in those units. We avoid
* integrating the top-plate current, because its sampled spikes leave about 0.2 LSB of error.

.param period = 7.8125u
.param edge = 20n
.param vcm = 0.1

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
vphase p2 0 pulse(0 {vdd} 4.2u {edge} {edge} {3.4u - edge} {period})

* codes 0, 31, 32, 33 and 63
xcode0 0 0 0 0 0 0 p2 top0 vdd 0 trim
xcode31 vdd vdd vdd vdd vdd 0 p2 top31 vdd 0 trim
xcode32 0 0 0 0 0 vdd p2 top32 vdd 0 trim
xcode33 vdd 0 0 0 0 vdd p2 top33 vdd 0 trim
xcode63 vdd vdd vdd vdd vdd vdd p2 top63 vdd 0 trim

.subckt integrator top vcm
eamplifier out 0 vcm top 1e4
xfeedback top out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
rhold top vcm 1e9
.ends

xintegrator0 top0 vcm integrator
xintegrator31 top31 vcm integrator
xintegrator32 top32 vcm integrator
xintegrator33 top33 vcm integrator
xintegrator63 top63 vcm integrator

* one unit, stepped with phase 2
vstep step 0 pulse(0 {vdd} 4.2u {edge} {edge} {3.4u - edge} {period})
xunit reference_top step sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
xintegrator_unit reference_top vcm integrator

.control
save vdd p2 xcode63.plate5 xcode63.plate_fixed xintegrator_unit.out xintegrator0.out xintegrator31.out xintegrator32.out
+ xintegrator33.out xintegrator63.out
tran 2n 15.4u

* second cycle's phase 2, from just before p2 rises until just before it falls
meas tran startunit_v find v(xintegrator_unit.out) at=11.9u
meas tran endunit_v find v(xintegrator_unit.out) at=15.35u
meas tran start0_v find v(xintegrator0.out) at=11.9u
meas tran end0_v find v(xintegrator0.out) at=15.35u
meas tran start31_v find v(xintegrator31.out) at=11.9u
meas tran end31_v find v(xintegrator31.out) at=15.35u
meas tran start32_v find v(xintegrator32.out) at=11.9u
meas tran end32_v find v(xintegrator32.out) at=15.35u
meas tran start33_v find v(xintegrator33.out) at=11.9u
meas tran end33_v find v(xintegrator33.out) at=15.35u
meas tran start63_v find v(xintegrator63.out) at=11.9u
meas tran end63_v find v(xintegrator63.out) at=15.35u

* a rising bottom plate counts as one LSB below code 32, so the unit's step is -1 LSB
let step_unit = endunit_v - startunit_v
let lsb_code0 = (start0_v - end0_v) / step_unit
let lsb_code31 = (start31_v - end31_v) / step_unit
let lsb_code32 = (start32_v - end32_v) / step_unit
let lsb_code33 = (start33_v - end33_v) / step_unit
let lsb_code63 = (start63_v - end63_v) / step_unit

* slowest plate edge, from p2 crossing half supply to within 0.1% of supply of the plate's final level
let half = 0.5 * v(vdd)[0]
let band = 0.001 * v(vdd)[0]
meas tran plate_low find v(xcode63.plate5) at=15.35u
meas tran plate_high find v(xcode63.plate5) at=11.9u
meas tran fixed_high find v(xcode63.plate_fixed) at=15.35u
let near_low = plate_low + band
let near_high = plate_high - band
let near_fixed = fixed_high - band
meas tran settle_fall_s trig v(p2) val=$&half rise=2 targ v(xcode63.plate5) val=$&near_low fall=last
meas tran settle_fixed_s trig v(p2) val=$&half rise=2 targ v(xcode63.plate_fixed) val=$&near_fixed rise=last
meas tran settle_rise_s trig v(p2) val=$&half fall=1 targ v(xcode63.plate5) val=$&near_high rise=last
let plate_settle_us = 1e6 * max(max(settle_fall_s, settle_fixed_s), settle_rise_s)

let errors = vector(5)
let errors[0] = abs(lsb_code0 + 32)
let errors[1] = abs(lsb_code31 + 1)
let errors[2] = abs(lsb_code32)
let errors[3] = abs(lsb_code33 - 1)
let errors[4] = abs(lsb_code63 - 31)
let trim_error_lsb = vecmax(errors)
let supply = v(vdd)[0]
let trim_step_mv = 1000 * supply * (lsb_code63 - lsb_code0) / 63 / 312

echo "charge_code0_lsb = $&lsb_code0"
echo "charge_code31_lsb = $&lsb_code31"
echo "charge_code32_lsb = $&lsb_code32"
echo "charge_code33_lsb = $&lsb_code33"
echo "charge_code63_lsb = $&lsb_code63"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_error_lsb = $&trim_error_lsb"
echo "plate_settle_us = $&plate_settle_us"
rusage everything > rusage.txt
.endc

.end
