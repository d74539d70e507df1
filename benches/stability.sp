* stability: loop gain of each integrator and of each OTA's error-amplifier loop, in both phases

* Each loop is a copy of its integrator with the switches held on or off by DC gate
* levels, the next stage's load, and its own bias block, reference and input sources.
* The copies share nothing but the supply, because a shared vref couples them.
* The integrator loops are broken at the OTA output with a Tian probe. In phase 1
* the output also reaches the OTA's own non-inverting input through Cs2 and vcm, and
* only a break at the output takes in both paths. A DC servo through a 1e12 H
* inductor sets the output at mid-rail and does not act above a fraction of a hertz.

* The operating point can take more than ngspice's default 100 Newton steps at ss_cold,
* and 500 were not enough for every device order of ota1's extraction. A failed one falls
* back to a transient one that leaves the servos unsettled and the figures wrong.
.option itl1=2000

.include spice/adder.spice

Vsupply vdd 0 {vdd}

* first integrator in phase 1 or 2, with integrator2's input and the adder on x1
.subckt first_loop vdd phase=1
Vmid mid 0 {vdd/2}
Rmid mid vref 10k
Vinput input 0 {vdd/2}
Rinput input vin 10k
Ibias vdd ibias 100n
Xbias ibias vbn vbp vcm vdd 0 vbnc bias
Vone on_1 0 {(2 - phase) * 2 * vdd}
Vtwo on_2 0 {(phase - 1) * 2 * vdd}
Vlogic logic_2 0 {(phase - 1) * vdd}
Vfloor off 0 0

XCs1 top bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=312 m=312
XCf1 sum x1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1248 m=1248
Xin on_1 bottom vin 0 switch_wide
Xref off bottom vref 0 switch_wide
Xhigh off bottom vdd 0 switch_wide
Xlow on_2 bottom 0 0 switch_wide
Xsample on_1 top vcm 0 switch
Xtransfer on_2 top sum 0 switch
Xtrim 0 0 0 0 0 vdd logic_2 top vdd 0 trim
Xota vcm sum x1_ota vbn vbp vdd 0 ota1
Cwire_top top 0 20f
Cwire_bottom bottom 0 20f
Cwire_sum sum 0 10f
Cwire_x1 x1 0 20f

* integrator2's sampling branch, its summing node held at vcm
XCs2 top2 bottom2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=76 m=76
Xin2 on_1 bottom2 x1 0 switch
Xref2 on_2 bottom2 vref 0 switch
Xsample2 on_1 top2 vcm 0 switch
Xtransfer2 on_2 top2 vcm 0 switch
Cwire_top2 top2 0 10f
Cwire_bottom2 bottom2 0 10f

* adder and comparator, with x2 at mid-rail
Vx2 x2 0 {vdd/2}
Xadder vin vref x1 x2 adder_top reference on_1 off on_1 on_2 vdd 0 adder
Xcomparator adder_top reference off q vdd 0 comparator
Rtop adder_top vdd 1e12
Rreference reference vdd 1e12

Bservo servo 0 V=v(x1) - v(vdd)/2 + v(vcm)
Lservo servo sum 1e12
.ends

* second integrator in phase 1 or 2, with the adder on x2
.subckt second_loop vdd phase=1
Vmid mid 0 {vdd/2}
Rmid mid vref 10k
Vinput input 0 {vdd/2}
Rinput input vin 10k
Ibias vdd ibias 100n
Xbias ibias vbn vbp vcm vdd 0 vbnc bias
Vone on_1 0 {(2 - phase) * 2 * vdd}
Vtwo on_2 0 {(phase - 1) * 2 * vdd}
Vfloor off 0 0
Vx1 x1 0 {vdd/2}

XCs2 top bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=76 m=76
XCf2 sum x2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=302 m=302
Xin on_1 bottom x1 0 switch
Xref on_2 bottom vref 0 switch
Xsample on_1 top vcm 0 switch
Xtransfer on_2 top sum 0 switch
Xota vcm sum x2_ota vbn vbp vdd 0 ota2
Cwire_top top 0 10f
Cwire_bottom bottom 0 10f
Cwire_sum sum 0 10f
Cwire_x2 x2 0 20f

Xadder vin vref x1 x2 adder_top reference on_1 off on_1 on_2 vdd 0 adder
Xcomparator adder_top reference off q vdd 0 comparator
Rtop adder_top vdd 1e12
Rreference reference vdd 1e12

Bservo servo 0 V=v(x2) - v(vdd)/2 + v(vcm)
Lservo servo sum 1e12
.ends

* integrator loops, each with a Tian probe between the OTA output and its loads
Xfirst1 vdd first_loop phase=1
Xfirst2 vdd first_loop phase=2
Xsecond1 vdd second_loop phase=1
Xsecond2 vdd second_loop phase=2
Vprobe_f1 xfirst1.x1 xfirst1.x1_ota DC 0 AC 1
Iprobe_f1 0 xfirst1.x1_ota DC 0 AC 0
Vprobe_f2 xfirst2.x1 xfirst2.x1_ota DC 0 AC 1
Iprobe_f2 0 xfirst2.x1_ota DC 0 AC 0
Vprobe_s1 xsecond1.x2 xsecond1.x2_ota DC 0 AC 1
Iprobe_s1 0 xsecond1.x2_ota DC 0 AC 0
Vprobe_s2 xsecond2.x2 xsecond2.x2_ota DC 0 AC 1
Iprobe_s2 0 xsecond2.x2_ota DC 0 AC 0

* Error-amplifier loops in both phases, each with its integrator loop closed and a
* Tian probe across the strap from the error amplifier's output ea to y. A source in
* parallel with the strap acts as one in series, since the strap's current stays
* inside that pair, and the main path through M4 and Cm is left alone.
Xmirror_first1 vdd first_loop phase=1
Xmirror_first2 vdd first_loop phase=2
Xmirror_second1 vdd second_loop phase=1
Xmirror_second2 vdd second_loop phase=2
Vclose_mf1 xmirror_first1.x1 xmirror_first1.x1_ota 0
Vclose_mf2 xmirror_first2.x1 xmirror_first2.x1_ota 0
Vclose_ms1 xmirror_second1.x2 xmirror_second1.x2_ota 0
Vclose_ms2 xmirror_second2.x2 xmirror_second2.x2_ota 0
Vprobe_mf1 xmirror_first1.xota.y xmirror_first1.xota.ea DC 0 AC 1
Iprobe_mf1 0 xmirror_first1.xota.ea DC 0 AC 0
Vprobe_mf2 xmirror_first2.xota.y xmirror_first2.xota.ea DC 0 AC 1
Iprobe_mf2 0 xmirror_first2.xota.ea DC 0 AC 0
Vprobe_ms1 xmirror_second1.xota.y xmirror_second1.xota.ea DC 0 AC 1
Iprobe_ms1 0 xmirror_second1.xota.ea DC 0 AC 0
Vprobe_ms2 xmirror_second2.xota.y xmirror_second2.xota.ea DC 0 AC 1
Iprobe_ms2 0 xmirror_second2.xota.ea DC 0 AC 0

* The first amplifier's replica loop, from x through the error amplifier's g and
* M3r's body to the mirror's gates, bypasses the strap to y, so it gets a probe of
* its own across the strap between g and M3r's body, with every other loop closed.
Xreplica_first1 vdd first_loop phase=1
Xreplica_first2 vdd first_loop phase=2
Vclose_rf1 xreplica_first1.x1 xreplica_first1.x1_ota 0
Vclose_rf2 xreplica_first2.x1 xreplica_first2.x1_ota 0
Vprobe_rf1 xreplica_first1.xota.gb xreplica_first1.xota.g DC 0 AC 1
Iprobe_rf1 0 xreplica_first1.xota.g DC 0 AC 0
Vprobe_rf2 xreplica_first2.xota.gb xreplica_first2.xota.g DC 0 AC 1
Iprobe_rf2 0 xreplica_first2.xota.g DC 0 AC 0

.control
op
print v(xfirst2.x1) v(xfirst2.sum) v(xfirst2.vcm) v(xsecond2.x2) v(xsecond2.sum) v(xsecond2.vcm)

* voltage injection
ac dec 20 1 100meg
let tv_f1 = -v(xfirst1.x1_ota)/v(xfirst1.x1)
let tv_f2 = -v(xfirst2.x1_ota)/v(xfirst2.x1)
let tv_s1 = -v(xsecond1.x2_ota)/v(xsecond1.x2)
let tv_s2 = -v(xsecond2.x2_ota)/v(xsecond2.x2)
let tv_mf1 = -v(xmirror_first1.xota.ea)/v(xmirror_first1.xota.y)
let tv_mf2 = -v(xmirror_first2.xota.ea)/v(xmirror_first2.xota.y)
let tv_ms1 = -v(xmirror_second1.xota.ea)/v(xmirror_second1.xota.y)
let tv_ms2 = -v(xmirror_second2.xota.ea)/v(xmirror_second2.xota.y)
let tv_rf1 = -v(xreplica_first1.xota.g)/v(xreplica_first1.xota.gb)
let tv_rf2 = -v(xreplica_first2.xota.g)/v(xreplica_first2.xota.gb)
let a_1 = v(xfirst2.x1_ota)/(v(xfirst2.vcm) - v(xfirst2.sum))
let a_2 = v(xsecond2.x2_ota)/(v(xsecond2.vcm) - v(xsecond2.sum))

* current injection
alter @vprobe_f1[acmag] = 0
alter @vprobe_f2[acmag] = 0
alter @vprobe_s1[acmag] = 0
alter @vprobe_s2[acmag] = 0
alter @iprobe_f1[acmag] = 1
alter @iprobe_f2[acmag] = 1
alter @iprobe_s1[acmag] = 1
alter @iprobe_s2[acmag] = 1
alter @vprobe_mf1[acmag] = 0
alter @vprobe_mf2[acmag] = 0
alter @vprobe_ms1[acmag] = 0
alter @vprobe_ms2[acmag] = 0
alter @iprobe_mf1[acmag] = 1
alter @iprobe_mf2[acmag] = 1
alter @iprobe_ms1[acmag] = 1
alter @iprobe_ms2[acmag] = 1
alter @vprobe_rf1[acmag] = 0
alter @vprobe_rf2[acmag] = 0
alter @iprobe_rf1[acmag] = 1
alter @iprobe_rf2[acmag] = 1
ac dec 20 1 100meg

* Middlebrook's combination of the two injections
let ti_f1 = (1 + i(vprobe_f1))/(-i(vprobe_f1))
let ti_f2 = (1 + i(vprobe_f2))/(-i(vprobe_f2))
let ti_s1 = (1 + i(vprobe_s1))/(-i(vprobe_s1))
let ti_s2 = (1 + i(vprobe_s2))/(-i(vprobe_s2))
let t_f1 = (ac1.tv_f1*ti_f1 - 1)/(ac1.tv_f1 + ti_f1 + 2)
let t_f2 = (ac1.tv_f2*ti_f2 - 1)/(ac1.tv_f2 + ti_f2 + 2)
let t_s1 = (ac1.tv_s1*ti_s1 - 1)/(ac1.tv_s1 + ti_s1 + 2)
let t_s2 = (ac1.tv_s2*ti_s2 - 1)/(ac1.tv_s2 + ti_s2 + 2)
let ti_mf1 = (1 + i(vprobe_mf1))/(-i(vprobe_mf1))
let ti_mf2 = (1 + i(vprobe_mf2))/(-i(vprobe_mf2))
let ti_ms1 = (1 + i(vprobe_ms1))/(-i(vprobe_ms1))
let ti_ms2 = (1 + i(vprobe_ms2))/(-i(vprobe_ms2))
let t_mf1 = (ac1.tv_mf1*ti_mf1 - 1)/(ac1.tv_mf1 + ti_mf1 + 2)
let t_mf2 = (ac1.tv_mf2*ti_mf2 - 1)/(ac1.tv_mf2 + ti_mf2 + 2)
let t_ms1 = (ac1.tv_ms1*ti_ms1 - 1)/(ac1.tv_ms1 + ti_ms1 + 2)
let t_ms2 = (ac1.tv_ms2*ti_ms2 - 1)/(ac1.tv_ms2 + ti_ms2 + 2)
let ti_rf1 = (1 + i(vprobe_rf1))/(-i(vprobe_rf1))
let ti_rf2 = (1 + i(vprobe_rf2))/(-i(vprobe_rf2))
let t_rf1 = (ac1.tv_rf1*ti_rf1 - 1)/(ac1.tv_rf1 + ti_rf1 + 2)
let t_rf2 = (ac1.tv_rf2*ti_rf2 - 1)/(ac1.tv_rf2 + ti_rf2 + 2)
let a_1 = ac1.a_1
let a_2 = ac1.a_2

let re_first1 = real(t_f1)
let im_first1 = imag(t_f1)
let re_first2 = real(t_f2)
let im_first2 = imag(t_f2)
let re_second1 = real(t_s1)
let im_second1 = imag(t_s1)
let re_second2 = real(t_s2)
let im_second2 = imag(t_s2)
let re_mirror_first1 = real(t_mf1)
let im_mirror_first1 = imag(t_mf1)
let re_mirror_first2 = real(t_mf2)
let im_mirror_first2 = imag(t_mf2)
let re_mirror_second1 = real(t_ms1)
let im_mirror_second1 = imag(t_ms1)
let re_mirror_second2 = real(t_ms2)
let im_mirror_second2 = imag(t_ms2)
let re_replica_first1 = real(t_rf1)
let im_replica_first1 = imag(t_rf1)
let re_replica_first2 = real(t_rf2)
let im_replica_first2 = imag(t_rf2)
let re_ota1 = real(a_1)
let im_ota1 = imag(a_1)
let re_ota2 = real(a_2)
let im_ota2 = imag(a_2)
set wr_singlescale
set wr_vecnames
wrdata stability.txt re_first1 im_first1 re_first2 im_first2 re_second1 im_second1 re_second2 im_second2
+ re_mirror_first1 im_mirror_first1 re_mirror_first2 im_mirror_first2
+ re_mirror_second1 im_mirror_second1 re_mirror_second2 im_mirror_second2
+ re_replica_first1 im_replica_first1 re_replica_first2 im_replica_first2 re_ota1 im_ota1 re_ota2 im_ota2
rusage everything > rusage.txt
.endc
.end
