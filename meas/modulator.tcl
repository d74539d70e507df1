# Modulator record measurements: bit count, boundary correction, start-up, headroom and power
source [file join [file dirname [info script]] waveform.tcl]

namespace eval modulator {
    variable settling_cycles 32
    variable counted_cycles 256

    # Cf1/Cs1, 1248 over 312 units
    variable feedback_ratio 4.0

    # cycles that a start-up condition must hold at the end of the record
    variable settled_cycles 32
}

# rising and falling clock edges at half the supply
proc modulator::clock_edges {times clock vdd} {
    set rising [waveform::crossings $times $clock [expr {$vdd / 2.0}] rise]
    set falling [waveform::crossings $times $clock [expr {$vdd / 2.0}] fall]
    return [list $rising $falling]
}

# the falling edge that ends the phase 1 begun at each rising edge
proc modulator::phase1_ends {rising falling} {
    set ends {}
    set index 0
    foreach edge $rising {
        while {$index < [llength $falling] && [lindex $falling $index] <= $edge} {
            incr index
        }
        if {$index >= [llength $falling]} {
            break
        }
        lappend ends [lindex $falling $index]
    }
    return $ends
}

# ones decided in cycles first .. first+count-1, each read at the next rising edge
proc modulator::count_ones {times bit rising vdd first count} {
    if {[llength $rising] < $first + $count + 1} {
        error "the record has [llength $rising] rising clock edges, [expr {$first + $count + 1}] are needed"
    }
    set ones 0
    foreach edge [lrange $rising [expr {$first + 1}] [expr {$first + $count}]] {
        if {[waveform::sample $times $bit $edge] > $vdd / 2.0} {
            incr ones
        }
    }
    return $ones
}

# first integrator output late in phase 1 of a cycle, where it is held
proc modulator::phase1_value {times values rising ends cycle} {
    if {$cycle >= [llength $ends]} {
        error "cycle $cycle has no complete phase 1 in the record"
    }
    set start [lindex $rising $cycle]
    set end [lindex $ends $cycle]
    return [waveform::sample $times $values [expr {$start + 0.75 * ($end - $start)}]]
}

# count corrected by the first integrator's state change over the window
proc modulator::corrected_count {ones x1_start x1_end vdd} {
    variable feedback_ratio
    return [expr {$ones + $feedback_ratio * ($x1_end - $x1_start) / $vdd}]
}

# input-referred error of a density, in percent of full scale (FS = VDD/2)
proc modulator::density_error_pct {ones count input vdd} {
    set measured [expr {2.0 * $ones / $count - 1.0}]
    set ideal [expr {2.0 * $input / $vdd - 1.0}]
    return [expr {abs($measured - $ideal) * 100.0}]
}

proc modulator::density_offset_pct {ones count input vdd} {
    set measured [expr {2.0 * $ones / $count - 1.0}]
    set ideal [expr {2.0 * $input / $vdd - 1.0}]
    return [expr {($measured - $ideal) * 100.0}]
}

# Start-up ends at the first rising edge from which every one of these holds to the end
# of the record: the bias nodes' cycle means within 1% of their band over the counted
# cycles, each boosted line's phase-end level within 3% of its final level, both
# integrators' settled levels inside their range over the counted cycles widened by 5%
# of VDD, and the boundary-corrected count of every 32 cycles from there within one of
# the final density. A condition must hold over the
# last 32 cycles at least, or the record never settled and -1 is returned.
# first index from which every entry of a 0/1 list is 1, or -1
proc modulator::settled_from {flags} {
    variable settled_cycles
    set cycles [llength $flags]
    set from $cycles
    for {set index [expr {$cycles - 1}]} {$index >= 0} {incr index -1} {
        if {![lindex $flags $index]} {
            break
        }
        set from $index
    }
    if {$from > $cycles - $settled_cycles} {
        return -1
    }
    return $from
}

proc modulator::median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# mean of y over each interval between successive edges, in one pass
proc modulator::cycle_means {times values edges} {
    set means {}
    set index 0
    set count [llength $times]
    foreach from [lrange $edges 0 end-1] to [lrange $edges 1 end] {
        if {$to <= $from} {
            error "edges out of order at $from"
        }
        set area 0.0
        while {$index + 1 < $count && [lindex $times [expr {$index + 1}]] <= $from} {
            incr index
        }
        set j $index
        while {$j + 1 < $count && [lindex $times $j] < $to} {
            set t0 [lindex $times $j]
            set t1 [lindex $times [expr {$j + 1}]]
            set y0 [lindex $values $j]
            set y1 [lindex $values [expr {$j + 1}]]
            set a [expr {max($t0, $from)}]
            set b [expr {min($t1, $to)}]
            if {$b > $a} {
                set ya [expr {$y0 + ($y1 - $y0) * ($a - $t0) / ($t1 - $t0)}]
                set yb [expr {$y0 + ($y1 - $y0) * ($b - $t0) / ($t1 - $t0)}]
                set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
            incr j
        }
        if {[lindex $times 0] > $from || [lindex $times end] < $to} {
            error "cycle $from to $to lies outside the record"
        }
        lappend means [expr {$area / ($to - $from)}]
    }
    return $means
}

# per cycle: every bias node's cycle mean inside the band of its means over the counted
# cycles (from cycle settling_cycles to the end), widened by 1% of their median. The
# band, not one final value, because vcm, vbp and each OTA's y move with the bit
# pattern: at ss_cold, +0.5 FS, y2's cycle mean reached 0.1626 V in cycle 247 against
# 0.1539 V to 0.1607 V over the last 32 cycles.
proc modulator::bias_flags {times rising nodes} {
    variable settling_cycles
    variable settled_cycles
    if {[llength $rising] - 1 < $settling_cycles + $settled_cycles} {
        error "the record has [expr {[llength $rising] - 1}] cycles, fewer than [expr {$settling_cycles + $settled_cycles}] for the bias band"
    }
    set node_flags {}
    foreach values $nodes {
        set means [modulator::cycle_means $times $values $rising]
        set tail [lrange $means $settling_cycles end]
        set margin [expr {0.01 * abs([modulator::median $tail])}]
        set low [expr {[tcl::mathfunc::min {*}$tail] - $margin}]
        set high [expr {[tcl::mathfunc::max {*}$tail] + $margin}]
        set flags {}
        foreach mean $means {
            lappend flags [expr {$mean >= $low && $mean <= $high}]
        }
        lappend node_flags $flags
    }
    set flags {}
    for {set cycle 0} {$cycle < [llength $rising] - 1} {incr cycle} {
        set inside 1
        foreach node $node_flags {
            set inside [expr {$inside && [lindex $node $cycle]}]
        }
        lappend flags $inside
    }
    return $flags
}

# per cycle: a boosted line's level 20 ns before its phase ends within 3% of its final
# level, the median of the last cycles in which it is selected; unselected cycles pass
proc modulator::line_flags {levels selected} {
    variable settled_cycles
    set chosen {}
    foreach level [lrange $levels end-[expr {$settled_cycles - 1}] end] \
            use [lrange $selected end-[expr {$settled_cycles - 1}] end] {
        if {$use} {
            lappend chosen $level
        }
    }
    if {[llength $chosen] == 0} {
        error "a boosted line is never selected in the last $settled_cycles cycles"
    }
    set final [modulator::median $chosen]
    set flags {}
    foreach level $levels use $selected {
        lappend flags [expr {!$use || abs($level - $final) <= 0.03 * $final}]
    }
    return $flags
}

# per cycle: both settled levels of a state inside the range of its levels over the
# counted cycles (from cycle settling_cycles to the end), widened by 5% of VDD on each
# side. The states' pattern at a dc input changes over more than 128 cycles: at +0.5 FS
# at ff_hot x1 fell to 0.140 V in cycle 55 and 0.155 V in cycle 108 of a settled record
# whose last 128 cycles stayed above 0.176 V.
proc modulator::envelope_flags {levels vdd} {
    variable settling_cycles
    variable settled_cycles
    set cycles [expr {[llength $levels] / 2}]
    if {$cycles < $settling_cycles + $settled_cycles} {
        error "the record has $cycles cycles of state levels, fewer than [expr {$settling_cycles + $settled_cycles}] for the steady envelope"
    }
    set tail [lsort -real [lrange $levels [expr {2 * $settling_cycles}] end]]
    set low [expr {[lindex $tail 0] - 0.05 * $vdd}]
    set high [expr {[lindex $tail end] + 0.05 * $vdd}]
    set flags {}
    foreach {first second} $levels {
        lappend flags [expr {$first >= $low && $first <= $high && $second >= $low && $second <= $high}]
    }
    return $flags
}

# per cycle: the corrected count of the 32 cycles from there within one of the final
# density; cycles too late for a whole window pass
proc modulator::count_flags {bits x1_values density vdd} {
    variable settled_cycles
    variable feedback_ratio
    set cycles [llength $bits]
    set flags {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set last [expr {$cycle + $settled_cycles}]
        if {$last >= [llength $x1_values]} {
            lappend flags 1
            continue
        }
        set ones 0
        foreach bit [lrange $bits $cycle [expr {$last - 1}]] {
            incr ones $bit
        }
        set change [expr {[lindex $x1_values $last] - [lindex $x1_values $cycle]}]
        set corrected [expr {$ones + $feedback_ratio * $change / $vdd}]
        lappend flags [expr {abs($corrected - $settled_cycles * $density) <= 1.0}]
    }
    return $flags
}

# the latest of the conditions' settled cycles, as the time of its rising edge, or -1
proc modulator::startup_time {rising flag_lists} {
    set latest 0
    foreach flags $flag_lists {
        set from [modulator::settled_from $flags]
        if {$from < 0} {
            return -1
        }
        set latest [expr {max($latest, $from)}]
    }
    return [lindex $rising $latest]
}

# Least time from the early phase's fall (the top plates opening) to the comparator
# clock's rise, both at half the supply, over the given cycles. It is negative where
# the comparator fires while the plates are still closed.
proc modulator::decision_margin {times early comparator rising vdd first count} {
    if {$first + $count >= [llength $rising]} {
        error "the record has no complete cycle [expr {$first + $count - 1}]"
    }
    set falls [waveform::crossings $times $early [expr {$vdd / 2.0}] fall]
    set rises [waveform::crossings $times $comparator [expr {$vdd / 2.0}] rise]
    set least {}
    for {set cycle $first} {$cycle < $first + $count} {incr cycle} {
        set from [lindex $rising $cycle]
        set to [lindex $rising [expr {$cycle + 1}]]
        set opened {}
        set fired {}
        foreach t $falls {
            if {$t > $from && $t < $to} {
                set opened $t
                break
            }
        }
        foreach t $rises {
            if {$t > $from && $t < $to} {
                set fired $t
                break
            }
        }
        if {$opened eq {} || $fired eq {}} {
            error "cycle $cycle has no early-phase fall or no comparator clock rise"
        }
        set margin [expr {$fired - $opened}]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# highest value of any of the signals over the whole record
proc modulator::highest {signals} {
    set highest {}
    foreach values $signals {
        if {[llength $values] == 0} {
            error "an empty signal has no highest value"
        }
        set top [tcl::mathfunc::max {*}$values]
        if {$highest eq {} || $top > $highest} {
            set highest $top
        }
    }
    return $highest
}

# Instants three quarters into each phase of the given cycles, where the integrator
# outputs have settled. The kicks at the phase edges are left out on purpose, since
# x1 dips below ground for a few nanoseconds at the start of a transfer.
proc modulator::settled_instants {rising ends first count} {
    if {$first + $count >= [llength $rising] || $first + $count > [llength $ends]} {
        error "the record has no complete cycle [expr {$first + $count - 1}]"
    }
    set instants {}
    for {set cycle $first} {$cycle < $first + $count} {incr cycle} {
        set start [lindex $rising $cycle]
        set middle [lindex $ends $cycle]
        set next [lindex $rising [expr {$cycle + 1}]]
        lappend instants [expr {$start + 0.75 * ($middle - $start)}]
        lappend instants [expr {$middle + 0.75 * ($next - $middle)}]
    }
    return $instants
}

# least distance from either rail that any of the signals shows at the instants
proc modulator::headroom {times signals instants vdd} {
    if {[llength $instants] == 0} {
        error "no instants to read the headroom at"
    }
    set least {}
    foreach values $signals {
        foreach at $instants {
            set y [waveform::sample $times $values $at]
            set distance [expr {min($y, $vdd - $y)}]
            if {$least eq {} || $distance < $least} {
                set least $distance
            }
        }
    }
    return $least
}

# mean of y between two times, trapezoidal
proc modulator::mean {times values from to} {
    if {$to <= $from} {
        error "empty averaging window $from to $to"
    }
    set area 0.0
    set previous_t {}
    foreach t $times y $values {
        if {$previous_t ne {}} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                set ya [expr {$previous_y + ($y - $previous_y) * ($a - $previous_t) / ($t - $previous_t)}]
                set yb [expr {$previous_y + ($y - $previous_y) * ($b - $previous_t) / ($t - $previous_t)}]
                set area [expr {$area + 0.5 * ($ya + $yb) * ($b - $a)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    return [expr {$area / ($to - $from)}]
}

# total elapsed time that ngspice's rusage wrote
proc modulator::run_time {path} {
    if {![file readable $path]} {
        error "no rusage report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "$path has no total elapsed time"
    }
    return $seconds
}
