# gate helpers for the 0.5 V domain: widths and lengths in um
set count_m 0
set count_c 0
proc mname {} { incr ::count_m; return M$::count_m }
proc cname {} { incr ::count_c; return C$::count_c }

set reason_n "lvt NMOS is the weak device at 0.45 V, 0 C"

proc reason_p {length} {
    return [dict get {
        0.35 "shortest PMOS, for the edge that matters at ss_cold"
        0.42 "L=0.42 trades ff_hot leakage for speed at ss_cold"
        0.5 "L=0.5 keeps PMOS leakage low at ff_hot"
    } $length]
}

proc inv {in out {wn 1} {wp 0.42} {lp 0.5}} {
    nmos [mname] nfet_01v8_lvt $wn 0.5 $out $in vss vss $::reason_n
    pmos [mname] pfet_01v8_lvt $wp $lp $out $in vdd vdd [reason_p $lp]
}

proc nand2 {a b out {wn 2} {wp 0.42} {lp 0.5}} {
    set middle ${out}_stack
    nmos [mname] nfet_01v8_lvt $wn 0.5 $out $a $middle vss "stacked pair, twice the inverter width"
    nmos [mname] nfet_01v8_lvt $wn 0.5 $middle $b vss vss "stacked pair, twice the inverter width"
    pmos [mname] pfet_01v8_lvt $wp $lp $out $a vdd vdd [reason_p $lp]
    pmos [mname] pfet_01v8_lvt $wp $lp $out $b vdd vdd [reason_p $lp]
}

proc nor2 {a b out {wn 1} {wp 0.84} {lp 0.5}} {
    set middle ${out}_stack
    nmos [mname] nfet_01v8_lvt $wn 0.5 $out $a vss vss $::reason_n
    nmos [mname] nfet_01v8_lvt $wn 0.5 $out $b vss vss $::reason_n
    pmos [mname] pfet_01v8_lvt $wp $lp $middle $a vdd vdd "stacked pair, twice the inverter width"
    pmos [mname] pfet_01v8_lvt $wp $lp $out $b $middle vdd "stacked pair, twice the inverter width"
}

# NAND of any width: inputs listed with their NMOS width, the first one nearest the output
proc nand {inputs out {wp 0.42} {lp 0.5}} {
    set above $out
    set count [llength $inputs]
    set index 0
    foreach item $inputs {
        lassign $item input wn
        incr index
        set below [expr {$index == $count ? "vss" : "${out}_stack$index"}]
        nmos [mname] nfet_01v8_lvt $wn 0.5 $above $input $below vss "series stack"
        set above $below
    }
    foreach item $inputs {
        lassign $item input wn
        pmos [mname] pfet_01v8_lvt $wp $lp $out $input vdd vdd [reason_p $lp]
    }
}

# Slow falling edge: the pull-down is a copy of the vbn diode, switched on by the boosted
# gate node of the line whose turn-off starts the delay, so the delay counts from the line
# itself and the switch passes the copy's current with no drop at ss_cold.
proc starved {in trigger out cap_w cap_l copy_l reason} {
    pmos [mname] pfet_01v8_lvt 1 0.5 $out $in vdd vdd "leaks far less than the pull-down at ff_hot"
    nmos [mname] nfet_01v8_lvt 1 0.5 $out $trigger ${out}_source vss "gate at 2 VDD"
    if {$copy_l == 1} {
        set copy_reason "copy of the W=5 L=1 vbn diode, 100 nA"
    } else {
        set copy_reason "L=$copy_l: 30% more current at ss_cold than at ff_hot, which offsets the slow sense there"
    }
    nmos [mname] nfet_01v8_lvt 5 $copy_l ${out}_source vbn vss vss $copy_reason
    cap [cname] $cap_w $cap_l $out vss $reason
}

# Tripler: the first capacitor kicks the second one's bottom plate to 2 VDD, so the line
# reaches about 3 VDD less charge sharing. A small doubler (hold) drives the output-stage
# gates to 2 VDD while the line is low, which keeps the lvt pull-downs fast at ss_cold and
# the PMOS gates above their sources.
proc tripler {enable_b out cap_first cap_second} {
    set first ${out}_first
    set second ${out}_second
    set drive ${out}_drive
    set kick ${out}_kick
    set enable ${out}_enable
    set select ${out}_select
    set hold ${out}_hold
    set hold_kick ${out}_hold_kick
    set gate ${out}_gate

    inv $enable_b $enable 4 2 0.42
    inv $enable $hold_kick 8 2 0.42

    # The first kick waits for the pull-down gates to fall, so no pull-down fights it.
    pmos [mname] pfet_01v8_lvt 6 0.42 ${kick}_stack $hold_kick vdd vdd "drives the first capacitor"
    pmos [mname] pfet_01v8_lvt 6 0.42 $kick $gate ${kick}_stack vdd "off until the gates fall"
    nmos [mname] nfet_01v8_lvt 2 0.5 $kick $hold_kick vss vss "kick falls with the hold kick"

    # The select falls before the hold kick rises and rises after it falls, so the hold's
    # self-gated precharge device is off while the hold is kicked up, and the gates follow
    # the hold down when it is kicked down.
    nor2 $enable_b $hold_kick $select 4 3 0.42

    cap [cname] 9 9 $hold $hold_kick "four times the gate load"
    pmos [mname] pfet_01v8_lvt 1 0.75 vdd $gate $hold $hold "precharge, low leakage while boosted"
    pmos [mname] pfet_01v8_lvt 1 0.5 $gate $select $hold $hold "well on the boosted node"
    nmos [mname] nfet_01v8_lvt 6 0.5 $gate $select vss vss "clears the gates before the first kick lands at tt and ff"

    cap [cname] $cap_first $cap_first $first $kick "about ten times the line load"
    pmos [mname] pfet_01v8_lvt 1 0.75 vdd $drive $first $first "precharge, low leakage while boosted"
    pmos [mname] pfet_01v8_lvt 1 0.5 $drive $gate $first $first "well on the boosted node"
    nmos [mname] nfet_01v8_lvt 1 0.5 $drive $gate vss vss "gate at 2 VDD when off"

    cap [cname] $cap_second $cap_second $second $drive "about ten times the line load"
    pmos [mname] pfet_01v8_lvt 1 0.75 vdd $out $second $second "precharge, low leakage while boosted"
    pmos [mname] pfet_01v8_lvt 2 0.5 $out $gate $second $second "well on the boosted node"
    nmos [mname] nfet_01v8_lvt 1 0.5 $out $gate vss vss "gate at 2 VDD when off"
}
