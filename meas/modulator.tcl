# Modulator record measurements: bit count, boundary correction, start-up, headroom and power
source [file join [file dirname [info script]] waveform.tcl]

namespace eval modulator {
    variable settling_cycles 32
    variable counted_cycles 256

    # Cf1/Cs1, 1248 over 312 units
    variable feedback_ratio 4.0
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

# Start-up ends at the first rising edge after which, in every cycle to the end
# of the record, both integrators sit inside 10% to 90% of VDD in phase 1 and
# the boosted gate's phase-2 peak lies within 5% of its final value.
proc modulator::startup_time {times rising ends x1 x2 boosted vdd} {
    set cycles [llength $ends]
    if {$cycles < 40} {
        error "start-up needs at least 40 complete cycles, the record has $cycles"
    }

    set peaks {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [lindex $ends $cycle]
        set to [expr {$cycle + 1 < [llength $rising] ? [lindex $rising [expr {$cycle + 1}]] : [lindex $times end]}]
        lappend peaks [modulator::peak $times $boosted $from $to]
    }
    set tail [lsort -real [lrange $peaks end-31 end]]
    set final [lindex $tail 16]

    set settled_from $cycles
    for {set cycle [expr {$cycles - 1}]} {$cycle >= 0} {incr cycle -1} {
        set value1 [modulator::phase1_value $times $x1 $rising $ends $cycle]
        set value2 [modulator::phase1_value $times $x2 $rising $ends $cycle]
        set peak [lindex $peaks $cycle]
        set inside [expr {$value1 > 0.1 * $vdd && $value1 < 0.9 * $vdd
                          && $value2 > 0.1 * $vdd && $value2 < 0.9 * $vdd
                          && abs($peak - $final) <= 0.05 * $final}]
        if {!$inside} {
            break
        }
        set settled_from $cycle
    }
    if {$settled_from >= $cycles - 32} {
        return -1
    }
    return [lindex $rising $settled_from]
}

proc modulator::peak {times values from to} {
    set highest -1e99
    foreach t $times y $values {
        if {$t >= $from && $t <= $to && $y > $highest} {
            set highest $y
        }
    }
    if {$highest == -1e99} {
        error "no samples between $from and $to"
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
