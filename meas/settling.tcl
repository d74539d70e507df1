# settling bench figures: x1 where the transfer switch opens, against its level late in a held phase 2
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] modulator.tcl]

namespace eval settling {
    # The final level is a straight line fitted to x1 from fit_start after the last clock
    # fall to the end of the record and read at the end of the phase. The summing node's
    # junction leak moves x1 in a straight line over the held phase (about 20 V/s at
    # ff_hot), and in the loop it is an offset that every cycle sees, so it is not
    # settling error.
    variable fit_start 20e-6
    variable fit_points 20

    # a step smaller than this share of VDD means the transfer never happened
    variable least_step 0.05
}

# a column that holds only finite numbers
proc settling::column {data name} {
    set values [waveform::column $data $name]
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            error "vector '$name' holds '$value'"
        }
    }
    return $values
}

# least-squares line through the samples from .. to, as slope and value at the time at
proc settling::line {times values from to at} {
    variable fit_points
    set count 0
    set sum_t 0.0
    set sum_y 0.0
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            incr count
            set sum_t [expr {$sum_t + $t - $at}]
            set sum_y [expr {$sum_y + $y}]
        }
    }
    if {$count < $fit_points} {
        error "$count samples from $from s to $to s, too few for the final level"
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_y [expr {$sum_y / $count}]
    set moment 0.0
    set spread 0.0
    foreach t $times y $values {
        if {$t >= $from && $t <= $to} {
            set dt [expr {$t - $at - $mean_t}]
            set moment [expr {$moment + $dt * ($y - $mean_y)}]
            set spread [expr {$spread + $dt * $dt}]
        }
    }
    set slope [expr {$moment / $spread}]
    return [list $slope [expr {$mean_y - $slope * $mean_t}]]
}

# Figures of the last cycle. Its phase 2 is held open to the end of the record and
# ends, for the reading, one period after the last rise plus the delay from that rise
# to the fall of p2e_bst through VDD, which the cycle before shows.
proc settling::figures {data} {
    variable fit_start
    variable least_step

    set times [settling::column $data time]
    set clock [settling::column $data v(clk)]
    set transfer [settling::column $data v(p2e_bst)]
    set x1 [settling::column $data v(x1)]
    set vdd [tcl::mathfunc::max {*}$clock]
    if {$vdd <= 0.0} {
        error "the clock never rises"
    }

    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    if {[llength $rising] < 2 || [llength $falling] < 1} {
        error "the record has [llength $rising] rising and [llength $falling] falling clock edges"
    }
    set last_rise [lindex $rising end]
    set period [expr {$last_rise - [lindex $rising end-1]}]
    set last_fall [lindex $falling end]
    if {$last_fall < $last_rise} {
        error "the clock does not fall after its last rise, so no phase 2 is held"
    }

    set opening {}
    foreach t [waveform::crossings $times $transfer $vdd fall] {
        if {$t > $last_rise} {
            set opening [expr {$t - $last_rise}]
            break
        }
    }
    if {$opening eq {} || $opening > $last_fall - $last_rise} {
        error "p2e_bst does not fall through VDD in the phase 1 of the last cycle"
    }
    set end [expr {$last_rise + $period + $opening}]

    set record_end [lindex $times end]
    set from [expr {$last_fall + $fit_start}]
    if {$from < $end || $record_end - $from < $fit_start / 2.0} {
        error "the held phase 2 ends at [expr {$record_end - $last_fall}] s, too short for the final level"
    }
    foreach t [waveform::crossings $times $transfer $vdd fall] {
        if {$t > $last_fall} {
            error "p2e_bst falls at $t s, inside the held phase 2"
        }
    }

    lassign [settling::line $times $x1 $from $record_end $end] slope final
    set before [waveform::sample $times $x1 $last_rise]
    set settled [waveform::sample $times $x1 $end]
    set step [expr {$final - $before}]
    if {abs($step) < $least_step * $vdd} {
        error "x1 steps by [expr {abs($step) / $vdd}] VDD, so no charge was transferred"
    }
    return [dict create \
        step_vdd [expr {abs($step) / $vdd}] \
        settling_error_pct [expr {100.0 * abs($settled - $final) / abs($step)}] \
        window_us [expr {($end - $last_fall) * 1e6}] \
        leak_v_per_s $slope]
}

proc settling::main {folder} {
    set data [waveform::read [file join $folder settling.txt]]
    set figures [settling::figures $data]
    foreach name {step_vdd settling_error_pct window_us} {
        waveform::figure $name [dict get $figures $name]
    }
    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "settling.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {settling::main $folder} message]} {
        waveform::fail $message
    }
}
