* cmrr_ota1: DC common-mode rejection of ota1 alone, for its extracted layout

* The inputs take their DC levels through 1e12 H inductors and their AC through 1 F
* capacitors. inp sits at vcm, and a servo on inn holds out at mid-rail, so the
* operating point is the integrator's. At 10 mHz the inductors are open and the
* capacitors short, so the OTA runs open loop there.

* The bias block is not drawn, so this bench builds vbn, vbp and vcm from kit devices
* sized as in the bias block: a 100 nA diode, a 50 nA PMOS diode and the vcm follower.
Vsupply vdd 0 {vdd}
Ibn vdd vbn 100n
Xdiode_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibp vbp 0 50n
Xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xfollower vdd vbn vcm 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=470 nf=1 ad=136.3 as=136.3 pd=940.58 ps=940.58
Xsink vcm vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

Xdut inp inn out vbn vbp vdd 0 ota1
Cload out 0 1p

Lbias_p vcm inp 1e12
Bservo servo 0 V=v(out) - v(vdd)/2 + v(vcm)
Lbias_n servo inn 1e12

Vac_p drive_p 0 DC 0 AC 1
Vac_n drive_n 0 DC 0 AC 1
Ccouple_p drive_p inp 1
Ccouple_n drive_n inn 1

.control
op
print v(out) v(inp) v(inn) v(vcm)

* common mode: both inputs move together
ac lin 1 10m 10m
let common = v(out)

* difference: inputs move apart by 1 V
alter @vac_p[acmag] = 0.5
alter @vac_n[acmag] = 0.5
alter @vac_n[acphase] = 180
ac lin 1 10m 10m
let difference = v(out)

let ad_db = db(difference)
let ac_db = db(ac1.common)
let cmrr = db(difference/ac1.common)
echo "ad_db = $&ad_db"
echo "ac_db = $&ac_db"
echo "cmrr_db = $&cmrr"
rusage everything > rusage.txt
.endc
.end
