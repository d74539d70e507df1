# stability bench figures: phase margin, crossover and low-frequency gain of each loop
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] modulator.tcl]

namespace eval stability {
    # integrator loops in phases 1 and 2, error-amplifier loops, open-loop OTA gains
    variable loops {first1 first2 second1 second2 mirror_first1 mirror_first2 mirror_second1 mirror_second2}
    # ota1's replica loop, broken at M3r's body with the others closed, may stay below 1
    variable local_loops {replica_first1 replica_first2}
    variable amplifiers {ota1 ota2}
}

# Magnitude and unwrapped phase in degrees of the complex response NAME. The phase
# starts in (-180, 180] at the lowest frequency and then moves by less than 180
# degrees from one point to the next.
proc stability::response {data name} {
    set real_part [waveform::column $data re_$name]
    set imaginary_part [waveform::column $data im_$name]
    set magnitudes {}
    set phases {}
    set turns 0.0
    set previous {}
    foreach x $real_part y $imaginary_part {
        if {!($x > -1e30 && $x < 1e30 && $y > -1e30 && $y < 1e30)} {
            error "response '$name' holds '$x $y'"
        }
        set phase [expr {atan2($y, $x) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase + $turns - $previous > 180.0} {
                set turns [expr {$turns - 360.0}]
            }
            while {$phase + $turns - $previous <= -180.0} {
                set turns [expr {$turns + 360.0}]
            }
        }
        set previous [expr {$phase + $turns}]
        lappend magnitudes [expr {hypot($x, $y)}]
        lappend phases $previous
    }
    return [list $magnitudes $phases]
}

# Peak gain in dB, unity-gain frequency and phase margin of one loop. The crossing is
# the first fall of the magnitude through 1 after its peak, interpolated in log
# frequency. The peak stands in for the DC gain, because junction leakage at the
# summing node takes the integrator loops' gain below 1 near DC at ff_hot.
proc stability::margin {frequencies magnitudes phases} {
    if {[llength $frequencies] < 2} {
        error "the response has fewer than two points"
    }
    set peak 0.0
    set start 0
    foreach magnitude $magnitudes index [lsearch -all $magnitudes *] {
        if {$magnitude > $peak} {
            set peak $magnitude
            set start $index
        }
    }
    if {$peak <= 1.0} {
        error "the loop gain peaks at [format %.3g $peak], below 1, so it has no crossover"
    }
    set previous_f {}
    foreach f [lrange $frequencies $start end] magnitude [lrange $magnitudes $start end] phase [lrange $phases $start end] {
        if {$f <= 0} {
            error "frequency $f is not positive"
        }
        if {$previous_f ne {} && $previous_m >= 1.0 && $magnitude < 1.0} {
            set share [expr {log($previous_m) / (log($previous_m) - log($magnitude))}]
            set crossing [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            set crossing_phase [expr {$previous_p + $share * ($phase - $previous_p)}]
            return [list [expr {20.0 * log10($peak)}] $crossing [expr {180.0 + $crossing_phase}]]
        }
        set previous_f $f
        set previous_m $magnitude
        set previous_p $phase
    }
    error "the loop gain stays above 1 up to [lindex $frequencies end] Hz"
}

# Gain in dB at the lowest frequency of an OTA's response. The response is taken as
# out over (non-inverting minus inverting input), so it must start near 0 degrees. One
# near 180 degrees means the inputs or the probe are swapped, and that fails.
proc stability::dc_gain {data name} {
    lassign [stability::response $data $name] magnitudes phases
    set phase [lindex $phases 0]
    if {abs($phase) > 45.0} {
        error "the $name response starts at [format %.0f $phase] degrees, not near 0, so its sign is wrong"
    }
    set magnitude [lindex $magnitudes 0]
    if {$magnitude <= 0.0} {
        error "the $name response is zero at the lowest frequency"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Highest magnitude of a response, in dB
proc stability::peak_db {magnitudes} {
    if {[llength $magnitudes] == 0} {
        error "the response is empty"
    }
    set peak [tcl::mathfunc::max {*}$magnitudes]
    if {$peak <= 0.0} {
        error "the response is zero at every frequency"
    }
    return [expr {20.0 * log10($peak)}]
}

proc stability::figures {data} {
    variable loops
    variable local_loops
    variable amplifiers

    set frequencies [waveform::column $data frequency]
    set result [dict create]
    foreach name [concat $loops $amplifiers] {
        lassign [stability::response $data $name] magnitudes phases
        lassign [stability::margin $frequencies $magnitudes $phases] gain crossing margin
        dict set result $name [dict create gain_db $gain crossing_hz $crossing margin_deg $margin]
    }

    # A local loop whose return ratio stays below 1 at every frequency has no margin to
    # give, because it cannot ring on its own at that break.
    foreach name $local_loops {
        lassign [stability::response $data $name] magnitudes phases
        set peak [stability::peak_db $magnitudes]
        if {$peak > 0.0} {
            lassign [stability::margin $frequencies $magnitudes $phases] gain crossing margin
            dict set result $name [dict create gain_db $peak crossing_hz $crossing margin_deg $margin]
        } else {
            dict set result $name [dict create gain_db $peak]
        }
    }
    return $result
}

# the worse of two loops, by phase margin
proc stability::worst {loops first second} {
    return [expr {min([dict get $loops $first margin_deg], [dict get $loops $second margin_deg])}]
}

proc stability::main {folder} {
    set data [waveform::read [file join $folder stability.txt]]
    set loops [stability::figures $data]

    waveform::figure pm_integrator1_deg [stability::worst $loops first1 first2]
    waveform::figure pm_integrator2_deg [stability::worst $loops second1 second2]
    set mirror [expr {min([stability::worst $loops mirror_first1 mirror_first2],
        [stability::worst $loops mirror_second1 mirror_second2])}]
    set replica_peak {}
    foreach name $stability::local_loops {
        set gain [dict get $loops $name gain_db]
        if {$replica_peak eq {} || $gain > $replica_peak} {
            set replica_peak $gain
        }
        if {[dict exists $loops $name margin_deg]} {
            set mirror [expr {min($mirror, [dict get $loops $name margin_deg])}]
        }
    }
    waveform::figure pm_mirror_deg $mirror
    waveform::figure replica_peak_db $replica_peak
    foreach name [concat $stability::loops $stability::local_loops] {
        if {[dict exists $loops $name margin_deg]} {
            waveform::figure pm_${name}_deg [dict get $loops $name margin_deg]
            waveform::figure ugf_${name}_khz [expr {[dict get $loops $name crossing_hz] / 1e3}]
        }
        waveform::figure loop_gain_${name}_db [dict get $loops $name gain_db]
    }
    foreach name {ota1 ota2} {
        waveform::figure gbw_${name}_khz [expr {[dict get $loops $name crossing_hz] / 1e3}]
        waveform::figure gain_${name}_db [dict get $loops $name gain_db]
        waveform::figure dc_gain_${name}_db [stability::dc_gain $data $name]
    }
    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "stability.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {stability::main $folder} message]} {
        waveform::fail $message
    }
}
