# clockgen bench figures: start-up, gaps between the boosted phases and their levels
source [file join [file dirname [info script]] modulator.tcl]

namespace eval clockgen {
    variable phase1 {p1e_bst p1_bst p1in_bst p1ref_bst}
    variable phase2 {p2e_bst p2_bst dhi_bst dlo_bst}

    # lines that pulse in every cycle, which show when the pumped rails have settled
    variable every_cycle {p1e_bst p1_bst p2e_bst p2_bst}

    # A line has settled once its level at each phase end stays this close to its final
    # level, the mean over the last settled_ends phase ends. The levels of a settled line
    # still move by about 1% from cycle to cycle with the bit pattern.
    variable settle_share 0.03
    variable settled_ends 3

    # cycles at the end of the record over which the supply current is averaged
    variable supply_cycles 4
}

# a column that holds only finite numbers, since ngspice writes nan where a run fails
proc clockgen::column {data name} {
    set values [waveform::column $data $name]
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            error "vector '$name' holds '$value'"
        }
    }
    return $values
}

# first crossing of a line in the window from .. to, or an empty string
proc clockgen::first_edge {times values level edge from to} {
    foreach t [waveform::crossings $times $values $level $edge] {
        if {$t >= $from && $t < $to} {
            return $t
        }
    }
    return {}
}

# Falls of a phase's lines and rises of the next phase's lines in one window, which
# starts at the clock edge that ends the phase. The early line falls first, the
# others after it, and only lines that pulse in this cycle take part.
proc clockgen::window_gaps {times lines falling rising level from to} {
    set falls {}
    foreach name $falling {
        set t [clockgen::first_edge $times [dict get $lines $name] $level fall $from $to]
        if {$t ne {}} {
            dict set falls $name $t
        }
    }
    set rises {}
    foreach name $rising {
        set t [clockgen::first_edge $times [dict get $lines $name] $level rise $from $to]
        if {$t ne {}} {
            dict set rises $name $t
        }
    }

    set early [lindex $falling 0]
    if {![dict exists $falls $early] || [dict size $falls] < 2 || [dict size $rises] < 2} {
        error "the window from $from s to $to s has falls on [dict keys $falls] and rises on [dict keys $rises]"
    }
    set early_fall [dict get $falls $early]
    set later [dict remove $falls $early]
    set early_gap [expr {[tcl::mathfunc::min {*}[dict values $later]] - $early_fall}]
    set last_fall [expr {[tcl::mathfunc::max {*}[dict values $falls]]}]
    set first_rise [expr {[tcl::mathfunc::min {*}[dict values $rises]]}]
    return [list [expr {$first_rise - $last_fall}] $early_gap]
}

# Time from which every line that pulses each cycle is high at the end of its phase,
# within settle_share of its final level. A phase end where the line is low counts as
# unsettled, and a line must hold its final level for settled_ends phase ends.
proc clockgen::settled_time {times lines rising falling vdd} {
    variable phase1
    variable every_cycle
    variable settle_share
    variable settled_ends

    set settled 0.0
    foreach name $every_cycle {
        set values [dict get $lines $name]
        set ends [expr {$name in $phase1 ? $falling : $rising}]
        set samples {}
        foreach t $ends {
            lappend samples $t [waveform::sample $times $values $t]
        }
        if {[llength $samples] < 2 * $settled_ends} {
            error "$name has [expr {[llength $samples] / 2}] phase ends, too few to tell its final level"
        }
        set last [lindex $samples end]
        if {$last < $vdd / 2.0} {
            error "$name is not high at the end of the last phase"
        }
        set final 0.0
        foreach {t value} [lrange $samples end-[expr {2 * $settled_ends - 1}] end] {
            set final [expr {$final + $value / $settled_ends}]
        }
        set since {}
        set count 0
        foreach {t value} $samples {
            if {abs($value - $final) > $settle_share * $final} {
                set since {}
                set count 0
            } else {
                if {$since eq {}} {
                    set since $t
                }
                incr count
            }
        }
        if {$count < $settled_ends} {
            error "$name holds its final level for only $count phase ends, so it has not settled"
        }
        set settled [expr {max($settled, $since)}]
    }
    return $settled
}

# Time over the whole record, start-up included, in which a line of each phase is high
proc clockgen::overlap_time {times lines level} {
    variable phase1
    variable phase2

    set both {}
    foreach index [lsearch -all $times *] {
        set high1 0
        foreach name $phase1 {
            if {[lindex [dict get $lines $name] $index] > $level} {
                set high1 1
            }
        }
        set high2 0
        foreach name $phase2 {
            if {[lindex [dict get $lines $name] $index] > $level} {
                set high2 1
            }
        }
        lappend both [expr {$high1 && $high2}]
    }

    # Intervals with one flagged end count half, which splits the edge sample evenly.
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            flag0 [lrange $both 0 end-1] flag1 [lrange $both 1 end] {
        set total [expr {$total + ($t1 - $t0) * ($flag0 + $flag1) / 2.0}]
    }
    return $total
}

# every figure of the record, times in seconds
proc clockgen::figures {data vdd} {
    variable phase1
    variable phase2
    variable supply_cycles

    set times [clockgen::column $data time]
    set clock [clockgen::column $data v(clk)]
    set supply [clockgen::column $data i(Vclockgen)]
    set lines {}
    foreach name [concat $phase1 $phase2 cmp_clk] {
        dict set lines $name [clockgen::column $data v($name)]
    }

    set level [expr {$vdd / 2.0}]
    set rising [waveform::crossings $times $clock $level rise]
    set falling [waveform::crossings $times $clock $level fall]

    # gaps and levels only on the cycles after start-up
    set settled [clockgen::settled_time $times $lines $rising $falling $vdd]
    set start {}
    foreach t $rising {
        if {$t >= $settled} {
            set start $t
            break
        }
    }
    if {$start eq {}} {
        error "no rising clock edge follows the settling at $settled s"
    }

    # gaps after each clock edge, up to the next edge
    set edges {}
    foreach t $rising {
        lappend edges [list $t rise]
    }
    foreach t $falling {
        lappend edges [list $t fall]
    }
    set edges [lsort -real -index 0 $edges]
    set gaps {}
    set early_gaps {}
    set windows {}
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        lassign $edge from kind
        set to [lindex $next 0]
        if {$from < $start} {
            continue
        }
        if {$kind eq "fall"} {
            lassign [clockgen::window_gaps $times $lines $phase1 $phase2 $level $from $to] gap early
            set comparator [clockgen::first_edge $times [dict get $lines cmp_clk] $level rise $from $to]
            set dac {}
            foreach name {dhi_bst dlo_bst} {
                set t [clockgen::first_edge $times [dict get $lines $name] $level rise $from $to]
                if {$t ne {}} {
                    lappend dac $t
                }
            }
            if {$comparator eq {} || $dac eq {}} {
                error "no comparator clock or DAC rise after the clock fall at $from s"
            }
            lappend windows [expr {[tcl::mathfunc::min {*}$dac] - $comparator}]
        } else {
            lassign [clockgen::window_gaps $times $lines $phase2 $phase1 $level $from $to] gap early
        }
        lappend gaps $gap
        lappend early_gaps $early
    }
    if {[llength $windows] == 0 || [llength $gaps] < 2} {
        error "the record holds too few complete phases after the lines settle at $settled s"
    }

    # high level of each line where its phase ends, after charge sharing and droop
    set levels {}
    set peak 0.0
    foreach name [concat $phase1 $phase2] {
        set values [dict get $lines $name]
        set ends [expr {$name in $phase1 ? $falling : $rising}]
        foreach t $ends {
            if {$t < $start} {
                continue
            }
            set value [waveform::sample $times $values $t]
            if {$value > $level} {
                lappend levels $value
            }
        }
        foreach value $values {
            set peak [expr {max($peak, $value)}]
        }
    }
    if {[llength $levels] == 0} {
        error "no boosted line is high at the end of a phase"
    }

    # supply current over the last cycles, drawn current positive
    if {[llength $rising] <= $supply_cycles} {
        error "the record has too few clock cycles to average the supply over $supply_cycles"
    }
    set supply_ua [expr {-1e6 * [modulator::mean $times $supply [lindex $rising end-$supply_cycles] [lindex $rising end]]}]

    return [dict create \
        rail_settled_us [expr {$settled * 1e6}] \
        overlap_ns [expr {[clockgen::overlap_time $times $lines $level] * 1e9}] \
        supply_ua $supply_ua \
        nonoverlap_ns [expr {[tcl::mathfunc::min {*}$gaps] * 1e9}] \
        nonoverlap_max_ns [expr {[tcl::mathfunc::max {*}$gaps] * 1e9}] \
        early_gap_ns [expr {[tcl::mathfunc::min {*}$early_gaps] * 1e9}] \
        decision_window_ns [expr {[tcl::mathfunc::min {*}$windows] * 1e9}] \
        boost_ratio [expr {[tcl::mathfunc::min {*}$levels] / $vdd}] \
        boost_peak_v $peak]
}

proc clockgen::main {folder} {
    set data [waveform::read [file join $folder clockgen.txt]]
    set vdd [lindex [clockgen::column $data v(vdd)] end]
    set figures [clockgen::figures $data $vdd]

    # run time, also per clock period of the record
    set clock [clockgen::column $data v(clk)]
    set times [clockgen::column $data time]
    set rising [waveform::crossings $times $clock [expr {$vdd / 2.0}] rise]
    set period [expr {([lindex $rising end] - [lindex $rising 0]) / ([llength $rising] - 1)}]
    set run_time [modulator::run_time [file join $folder rusage.txt]]
    dict set figures run_time_s $run_time
    dict set figures cycle_time_s [expr {$run_time * $period / ([lindex $times end] - [lindex $times 0])}]

    dict for {name value} $figures {
        waveform::figure $name $value
    }
}

if {[info exists argv0] && [file tail $argv0] eq "clockgen.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {clockgen::main $folder} message]} {
        waveform::fail $message
    }
}
