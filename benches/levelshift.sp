blendsm level shifter, delay and idle current from vdd_test

.param edge = 20n

vsupply vdd 0 {vdd}
vtest vdd_test 0 {vdd_test}
vin in 0 pwl(0 0 5u 0 {5u + edge} {vdd} 25u {vdd} {25u + edge} 0)

xshift in out vdd vdd_test 0 levelshift

* controller input and wire
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.control
save in out vdd_test vtest#branch
tran 5n 45u

let half_in = 0.5 * vecmax(v(in))
let half_out = 0.5 * vecmax(v(out))
meas tran rise_s trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_s trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran high_a avg i(vtest) from=20u to=25u
meas tran low_a avg i(vtest) from=40u to=45u
meas tran out_high find v(out) at=25u
meas tran out_low find v(out) at=45u

let delay_rise_ns = rise_s * 1e9
let delay_fall_ns = fall_s * 1e9
let idle_high_na = -high_a * 1e9
let idle_low_na = -low_a * 1e9
let swing_fraction = (out_high - out_low) / v(vdd_test)[0]
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idle_high_na = $&idle_high_na"
echo "idle_low_na = $&idle_low_na"
echo "swing_fraction = $&swing_fraction"
rusage everything > rusage.txt
.endc

.end
