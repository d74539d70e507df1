* cmrr: DC common-mode rejection of ota1 alone

* The inputs take their DC levels through 1e12 H inductors and their AC through 1 F
* capacitors. inp sits at vcm from the bias block, and a servo on inn holds out at
* mid-rail, so the operating point is the integrator's. At 10 mHz the inductors are
* open and the capacitors short, so the OTA runs open loop there.

Vsupply vdd 0 {vdd}
Ibias vdd ibias 100n
Xbias ibias vbn vbp vcm vdd 0 vbnc bias

Xdut inp inn out vbn vbp vdd 0 ota1
Cload out 0 1p

Lbias_p vcm inp 1e12
Bservo servo 0 V=v(out) - v(vdd)/2 + v(vcm)
Lbias_n servo inn 1e12

Vac_p drive_p 0 DC 0 AC 1
Vac_n drive_n 0 DC 0 AC 1
Ccouple_p drive_p inp 1
Ccouple_n drive_n inn 1

.include benches/cmrr.inc
.end
