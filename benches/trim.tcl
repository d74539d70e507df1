# trim bench: the test-mode step on blendsm with its controller and a normal-mode run at
# code 32 side by side, the trim procedure on the controller's latched count, then a
# normal-mode run at the chosen code
source [file join [file dirname [info script]] runs.tcl]
source [file join [file dirname [info script]] .. meas testmode.tcl]

# counts and corrected offset of one run, against a mid-rail input
proc measure {folder} {
    set data [waveform::read [file join $folder dc.txt]]
    set times [waveform::column $data time]
    set clock [waveform::column $data v(clk)]
    set bit [waveform::column $data v(bit)]
    set x1 [waveform::column $data v(xdut.x1)]
    set vdd [lindex [waveform::column $data v(vdd)] end]

    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    set first $modulator::settling_cycles
    set count $modulator::counted_cycles
    set ones [modulator::count_ones $times $bit $rising $vdd $first $count]
    set x1_start [modulator::phase1_value $times $x1 $rising $ends $first]
    set x1_end [modulator::phase1_value $times $x1 $rising $ends [expr {$first + $count}]]
    set corrected [modulator::corrected_count $ones $x1_start $x1_end $vdd]
    set offset [modulator::density_offset_pct $corrected $count [expr {$vdd / 2.0}] $vdd]
    return [list $ones $offset [modulator::run_time [file join $folder rusage.txt]]]
}

proc main {} {
    global env
    set folder $env(SIGNOFF_DIR)

    # The test-mode step as the tester runs it: the input pin through its 10 kOhm far
    # from mid-rail, so a missing internal short shows, and the count that the trim
    # procedure reads is the one latched by the controller behind the level shifters.
    # Beside it, the untrimmed offset from a normal-mode run at code 32, input at mid-rail.
    set test_folder [file join $folder test_mode]
    set untrimmed_folder [file join $folder untrimmed]
    runs::write_deck benches/testmode.sp $test_folder {input_fs 0.5 test_mode 1 code 32}
    runs::write_deck benches/dc.sp $untrimmed_folder {input_fs 0 test_mode 0 code 32}
    runs::simulate_together [list $test_folder $untrimmed_folder]
    set test_count [testmode::latched_count [waveform::read [file join $test_folder testmode.txt]]]
    set test_time [modulator::run_time [file join $test_folder rusage.txt]]
    lassign [measure $untrimmed_folder] untrimmed_count untrimmed untrimmed_time

    set code [string trim [exec python3 trim/trim.py $test_count]]

    # normal mode, input at mid-rail, chosen code
    set dc_folder [file join $folder trimmed]
    runs::write_deck benches/dc.sp $dc_folder [list input_fs 0 test_mode 0 code $code]
    runs::simulate $dc_folder
    lassign [measure $dc_folder] dc_count trimmed dc_time

    waveform::figure test_count $test_count
    waveform::figure untrimmed_count $untrimmed_count
    waveform::figure trim_code $code
    waveform::figure offset_untrimmed_pct [expr {abs($untrimmed)}]
    waveform::figure offset_trimmed_pct [expr {abs($trimmed)}]
    waveform::figure run_time_s [expr {max($test_time, $untrimmed_time) + $dc_time}]
}

if {[catch main message]} {
    waveform::fail $message
}
