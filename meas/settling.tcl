# settling bench figures: x1 where the transfer switch opens, against its level late in a held phase 2
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] modulator.tcl]

namespace eval settling {
    # The step is x1 less x1 of the same run without the step, which takes out the summing
    # node's junction leak, the charge that the switches inject and the boosted lines'
    # droop in the held phase. In the loop the first two are an offset of every cycle, and
    # the droop only comes with the held phase. At ff_hot the leak alone moves x1 by
    # 37 V/s while the transfer switch is fully on and 5.6 V/s once its gate has drooped.
    # The final level is the mean of that difference over the last final_window of the
    # record, which must start at least final_start after the last clock fall.
    variable final_start 100e-6
    variable final_window 40e-6
    variable final_points 20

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

# mean of a waveform over from .. to, by the trapezoid rule
proc settling::mean {times values from to} {
    variable final_points
    set count 0
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            incr count
        }
    }
    if {$count < $final_points} {
        error "$count samples from $from s to $to s, too few for the final level"
    }
    return [modulator::mean $times $values $from $to]
}

# Figures of the last cycle. Its phase 2 is held open to the end of the record and
# ends, for the reading, one period after the last rise plus the delay from that rise
# to the fall of p2e_bst through VDD, which the cycle before shows.
proc settling::figures {data reference} {
    variable final_start
    variable final_window
    variable least_step

    set times [settling::column $data time]
    set clock [settling::column $data v(clk)]
    set transfer [settling::column $data v(p2e_bst)]
    set x1 [settling::column $data v(x1)]
    set reference_times [settling::column $reference time]
    set reference_x1 [settling::column $reference v(x1)]
    set step_x1 {}
    foreach t $times value $x1 {
        lappend step_x1 [expr {$value - [waveform::sample $reference_times $reference_x1 $t]}]
    }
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
    set from [expr {$record_end - $final_window}]
    if {$from < $last_fall + $final_start} {
        error "the held phase 2 ends [expr {$record_end - $last_fall}] s after the clock falls, too short for the final level"
    }
    foreach t [waveform::crossings $times $transfer $vdd fall] {
        if {$t > $last_fall && $t < $end} {
            error "p2e_bst falls at $t s, before the reading"
        }
    }

    set final [settling::mean $times $step_x1 $from $record_end]
    set before [waveform::sample $times $step_x1 $last_rise]
    set settled [waveform::sample $times $step_x1 $end]
    set step [expr {$final - $before}]
    if {abs($step) < $least_step * $vdd} {
        error "x1 steps by [expr {abs($step) / $vdd}] VDD, so no charge was transferred"
    }
    return [dict create \
        step_vdd [expr {abs($step) / $vdd}] \
        settling_error_pct [expr {100.0 * abs($settled - $final) / abs($step)}] \
        window_us [expr {($end - $last_fall) * 1e6}]]
}

proc settling::main {folder} {
    set data [waveform::read [file join $folder settling.txt]]
    set reference [waveform::read [file join $folder reference.txt]]
    set figures [settling::figures $data $reference]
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
