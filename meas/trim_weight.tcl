# trim charge on the drawn first integrator, from x1's drift at five codes and an input step
source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] modulator.tcl]

namespace eval trim_weight {
    variable codes {0 31 32 33 63}

    # x1 is read this long before p2 rises, with phase 1 over and phase 2 not begun
    variable lead 50e-9

    # readings at the phase-2 rises first and first + span, an even span so that the
    # alternating DAC adds nothing
    variable first 1
    variable span 4
}

# x1 before each phase 2 of a record; the supply is p2's high level
proc trim_weight::readings {data} {
    variable lead
    variable first
    variable span

    set times [waveform::column $data time]
    set x1 [waveform::column $data v(x1)]
    set p2 [waveform::column $data v(p2)]
    set input [waveform::column $data v(input)]
    set vdd [tcl::mathfunc::max {*}$p2]
    if {$vdd <= 0.0} {
        error "p2 never rises"
    }
    set rises [waveform::crossings $times $p2 [expr {$vdd / 2.0}] rise]
    set last [expr {$first + $span}]
    if {[llength $rises] <= $last} {
        error "p2 rises [llength $rises] times, the drift needs [expr {$last + 1}]"
    }
    set start [waveform::sample $times $x1 [expr {[lindex $rises $first] - $lead}]]
    set end [waveform::sample $times $x1 [expr {[lindex $rises $last] - $lead}]]
    return [dict create vdd $vdd drift [expr {$end - $start}] input [lindex $input 0]]
}

# Charge of each code in trim steps of VDD/312 at the input, and the largest error
# against code - 32. runs maps each code and "step" to its readings. A run's drift is
# the reference gain times the sum of its code's charge and its input, both in trim
# steps from code 32's run, so the charge is the drift over that gain less the input.
proc trim_weight::figures {runs} {
    variable codes

    foreach name [concat $codes step] {
        if {![dict exists $runs $name]} {
            error "no run for $name"
        }
    }
    set middle [dict get $runs 32]
    set vdd [dict get $middle vdd]
    foreach name [concat $codes step] {
        set input_lsb($name) [expr {([dict get $runs $name input] - [dict get $middle input]) * 312.0 / $vdd}]
    }
    if {abs($input_lsb(step)) < 0.5} {
        error "the step run's input is [format %.3g $input_lsb(step)] trim steps from code 32's"
    }
    set reference [expr {([dict get $runs step drift] - [dict get $middle drift]) / $input_lsb(step)}]
    if {abs($reference) < 1e-6} {
        error "the input step moves x1 by [format %.3g $reference] V a trim step"
    }

    set figures [dict create]
    set worst 0.0
    foreach code $codes {
        set charge [expr {([dict get $runs $code drift] - [dict get $middle drift]) / $reference - $input_lsb($code)}]
        dict set figures charge_code${code}_lsb $charge
        set worst [expr {max($worst, abs($charge - ($code - 32)))}]
    }
    dict set figures trim_error_lsb $worst
    return $figures
}

proc trim_weight::main {folder} {
    variable codes
    set runs [dict create]
    foreach code $codes {
        dict set runs $code [trim_weight::readings [waveform::read [file join $folder trim_code$code.txt]]]
    }
    dict set runs step [trim_weight::readings [waveform::read [file join $folder trim_step.txt]]]
    dict for {name value} [trim_weight::figures $runs] {
        waveform::figure $name $value
    }
    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "trim_weight.tcl"} {
    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[catch {trim_weight::main $folder} message]} {
        waveform::fail $message
    }
}
