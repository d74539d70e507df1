# clockgen bench figures: gaps between the boosted phases and their levels
source [file join [file dirname [info script]] waveform.tcl]

namespace eval clockgen {
    variable phase1 {p1e_bst p1_bst p1in_bst p1ref_bst}
    variable phase2 {p2e_bst p2_bst dhi_bst dlo_bst}

    # cycles at the start of the record that are left out while the boosters charge
    variable skipped_cycles 1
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

# every figure of the record, times in seconds
proc clockgen::figures {data vdd} {
    variable phase1
    variable phase2
    variable skipped_cycles

    set times [clockgen::column $data time]
    set clock [clockgen::column $data v(clk)]
    set lines {}
    foreach name [concat $phase1 $phase2 cmp_clk] {
        dict set lines $name [clockgen::column $data v($name)]
    }

    set level [expr {$vdd / 2.0}]
    set rising [waveform::crossings $times $clock $level rise]
    set falling [waveform::crossings $times $clock $level fall]
    set start [lindex $rising $skipped_cycles]
    if {$start eq {}} {
        error "the record has [llength $rising] rising clock edges, too few to skip $skipped_cycles"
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
        error "the record holds too few complete phases after the first $skipped_cycles cycles"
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

    return [dict create \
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
    dict for {name value} [clockgen::figures $data $vdd] {
        waveform::figure $name $value
    }
}

if {[info exists argv0] && [file tail $argv0] eq "clockgen.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {clockgen::main $folder} message]} {
        waveform::fail $message
    }
}
