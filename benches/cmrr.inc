* cmrr measurement: open-loop common-mode and difference gains at 10 mHz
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
