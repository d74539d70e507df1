# dc bench figures from the modulator record
source [file join [file dirname [info script]] modulator.tcl]

proc density_main {folder} {
    set data [waveform::read [file join $folder dc.txt]]
    set times [waveform::column $data time]
    set clock [waveform::column $data v(clk)]
    set bit [waveform::column $data v(bit)]
    set x1 [waveform::column $data v(xdut.x1)]
    set x2 [waveform::column $data v(xdut.x2)]
    set supply_current [waveform::column $data i(Vsupply)]
    set vdd [lindex [waveform::column $data v(vdd)] end]
    set input [lindex [waveform::column $data v(input)] end]

    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    set first $modulator::settling_cycles
    set count $modulator::counted_cycles
    set last [expr {$first + $count}]

    # density over the counted window, raw and boundary-corrected
    set ones [modulator::count_ones $times $bit $rising $vdd $first $count]
    set x1_start [modulator::phase1_value $times $x1 $rising $ends $first]
    set x1_end [modulator::phase1_value $times $x1 $rising $ends $last]
    set corrected [modulator::corrected_count $ones $x1_start $x1_end $vdd]

    waveform::figure count $ones
    waveform::figure corrected_count $corrected
    waveform::figure density_error_pct [modulator::density_error_pct $ones $count $input $vdd]
    waveform::figure corrected_error_pct [modulator::density_error_pct $corrected $count $input $vdd]

    # supply power over the counted window, the bias input included
    set from [lindex $rising $first]
    set to [lindex $rising $last]
    set current [expr {-[modulator::mean $times $supply_current $from $to]}]
    waveform::figure power_uw [expr {$vdd * $current * 1e6}]

    # output headroom of both integrators, settled levels of the counted cycles
    set instants [modulator::settled_instants $rising $ends $first $count]
    set headroom [modulator::headroom $times [list $x1 $x2] $instants $vdd]
    waveform::figure headroom_mv [expr {$headroom * 1e3}]

    set early [waveform::column $data v(xdut.p1e_bst)]
    set comparator [waveform::column $data v(xdut.cmp_clk)]
    set margin [modulator::decision_margin $times $early $comparator $rising $vdd $first $count]
    waveform::figure decision_margin_ns [expr {$margin * 1e9}]

    # start-up, over every complete cycle of the record
    set cycles [expr {min([llength $ends], [llength $rising] - 1)}]
    set edges [lrange $rising 0 $cycles]
    set bits {}
    set x1_levels {}
    set x1_settled {}
    set x2_settled {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set next [lindex $rising [expr {$cycle + 1}]]
        lappend bits [expr {[waveform::sample $times $bit $next] > $vdd / 2.0 ? 1 : 0}]
        lappend x1_levels [modulator::phase1_value $times $x1 $rising $ends $cycle]
    }
    set instants [modulator::settled_instants $rising $ends 0 $cycles]
    foreach at $instants {
        lappend x1_settled [waveform::sample $times $x1 $at]
        lappend x2_settled [waveform::sample $times $x2 $at]
    }

    set bias {}
    foreach node {v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.xintegrator1.xota.y) v(xdut.xintegrator2.xota.y)} {
        lappend bias [waveform::column $data $node]
    }
    set flag_lists [list [modulator::bias_flags $times $edges $bias]]

    # phase-1 lines end at the clock's fall, phase-2 lines at the next rise; the DAC
    # lines are judged only in the cycles whose decision selects them
    set lines {}
    foreach {line phase selection} {p1e_bst 1 always p1_bst 1 always p1in_bst 1 always
                                    p2e_bst 2 always p2_bst 2 always dhi_bst 2 one dlo_bst 2 zero
                                    p1ref_bst 1 never} {
        set values [waveform::column $data v(xdut.$line)]
        lappend lines $values
        if {$selection eq "never"} {
            continue
        }
        set levels {}
        set selected {}
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set end [expr {$phase == 1 ? [lindex $ends $cycle] : [lindex $rising [expr {$cycle + 1}]]}]
            lappend levels [waveform::sample $times $values [expr {$end - 20e-9}]]
            set decision [lindex $bits $cycle]
            lappend selected [expr {$selection eq "always" || ($selection eq "one") == $decision}]
        }
        lappend flag_lists [modulator::line_flags $levels $selected]
    }
    waveform::figure boost_peak_v [modulator::highest $lines]

    lappend flag_lists [modulator::envelope_flags $x1_settled $vdd]
    lappend flag_lists [modulator::envelope_flags $x2_settled $vdd]
    lappend flag_lists [modulator::count_flags $bits $x1_levels [expr {$corrected / double($count)}] $vdd]

    set settled [modulator::startup_time $edges $flag_lists]
    if {$settled < 0} {
        puts stderr "the modulator had not settled 32 cycles before the end of the record, so no start-up time is given"
    } else {
        waveform::figure startup_us [expr {$settled * 1e6}]
    }

    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "density.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    }
    if {[catch {density_main $folder} message]} {
        waveform::fail $message
    }
}
