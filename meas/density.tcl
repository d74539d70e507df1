# dc bench figures from the modulator record
source [file join [file dirname [info script]] modulator.tcl]

proc density_main {folder} {
    set data [waveform::read [file join $folder dc.txt]]
    set times [waveform::column $data time]
    set clock [waveform::column $data v(clk)]
    set bit [waveform::column $data v(bit)]
    set x1 [waveform::column $data v(xdut.x1)]
    set x2 [waveform::column $data v(xdut.x2)]
    set boosted [waveform::column $data v(xdut.p2_bst)]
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

    set settled [modulator::startup_time $times $rising $ends $x1 $x2 $boosted $vdd]
    if {$settled < 0} {
        puts stderr "the modulator did not settle within the record, so start-up is given as the record length"
        set settled [lindex $times end]
    }
    waveform::figure startup_us [expr {$settled * 1e6}]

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
