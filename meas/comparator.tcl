# comparator bench figures: decision time and sign of each 1 mV decision
source [file join [file dirname [info script]] modulator.tcl]

namespace eval comparator {
    # the first decision starts from an unknown latch state and is left out
    variable skipped_decisions 1

    # q has settled once it is within this share of the supply from its rail
    variable settle_share 0.1
}

# a column that holds only finite numbers, since ngspice writes nan where a run fails
proc comparator::column {data name} {
    set values [waveform::column $data $name]
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            error "vector '$name' holds '$value'"
        }
    }
    return $values
}

# Decision time and correctness of the decision that starts at one rising clock edge
# and ends at the next falling one. The right answer is the sign of inp - inn just
# before the edge.
proc comparator::decision {times q difference vdd from to} {
    variable settle_share

    set expected [expr {[waveform::sample $times $difference [expr {$from - 5e-9}]] > 0}]
    set final [expr {[waveform::sample $times $q [expr {$to - 5e-9}]] > $vdd / 2.0}]
    if {$expected} {
        set level [expr {(1.0 - $settle_share) * $vdd}]
        set edge rise
    } else {
        set level [expr {$settle_share * $vdd}]
        set edge fall
    }
    set settled $from
    foreach t [waveform::crossings $times $q $level $edge] {
        if {$t > $from && $t < $to} {
            set settled $t
        }
    }
    return [list [expr {$settled - $from}] [expr {$final == $expected}]]
}

proc comparator::figures {data vdd} {
    variable skipped_decisions

    set times [comparator::column $data time]
    set clock [comparator::column $data v(cmp_clk)]
    set q [comparator::column $data v(q)]
    set difference {}
    foreach p [comparator::column $data v(inp)] n [comparator::column $data v(inn)] {
        lappend difference [expr {$p - $n}]
    }

    set rising [waveform::crossings $times $clock [expr {$vdd / 2.0}] rise]
    set falling [waveform::crossings $times $clock [expr {$vdd / 2.0}] fall]
    set slowest 0.0
    set wrong 0
    set smallest {}
    set count 0
    foreach from [lrange $rising $skipped_decisions end] {
        set to {}
        foreach t $falling {
            if {$t > $from} {
                set to $t
                break
            }
        }
        if {$to eq {}} {
            break
        }
        lassign [comparator::decision $times $q $difference $vdd $from $to] time right
        set slowest [expr {max($slowest, $time)}]
        if {!$right} {
            incr wrong
        }
        set input [expr {abs([waveform::sample $times $difference [expr {$from - 5e-9}]])}]
        set smallest [expr {$smallest eq {} ? $input : min($smallest, $input)}]
        incr count
    }
    if {$count < 2} {
        error "the record holds $count complete decisions after the first $skipped_decisions, at least 2 are needed"
    }
    return [dict create decision_ns [expr {$slowest * 1e9}] wrong_decisions $wrong input_mv [expr {$smallest * 1e3}]]
}

proc comparator::main {folder} {
    set data [waveform::read [file join $folder comparator.txt]]
    set vdd [lindex [comparator::column $data v(vdd)] end]
    dict for {name value} [comparator::figures $data $vdd] {
        waveform::figure $name $value
    }
    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "comparator.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {comparator::main $folder} message]} {
        waveform::fail $message
    }
}
