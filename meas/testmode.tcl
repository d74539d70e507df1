# testmode bench figures: the controller's latched counts in both runs
source [file join [file dirname [info script]] modulator.tcl]

namespace eval testmode {}

# latched count once done is high, from the bridged outputs at the end of the record
proc testmode::latched_count {data} {
    set supply [lindex [waveform::column $data v(vdd_test)] end]
    set threshold [expr {$supply / 2.0}]
    set times [waveform::column $data time]
    set done [waveform::column $data v(done)]
    if {[llength [waveform::crossings $times $done $threshold rise]] == 0} {
        error "done never rose"
    }
    if {[lindex $done end] < $threshold} {
        error "done fell again before the end of the record"
    }
    set count 0
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set level [lindex [waveform::column $data v(count$bit)] end]
        set count [expr {2 * $count + ($level > $threshold ? 1 : 0)}]
    }
    return $count
}

proc testmode::main {test_folder normal_folder} {
    set test [testmode::latched_count [waveform::read [file join $test_folder testmode.txt]]]
    set normal [testmode::latched_count [waveform::read [file join $normal_folder testmode.txt]]]
    set test_time [modulator::run_time [file join $test_folder rusage.txt]]
    set normal_time [modulator::run_time [file join $normal_folder rusage.txt]]
    waveform::figure test_count $test
    waveform::figure normal_count $normal
    waveform::figure count_difference [expr {abs($test - $normal)}]
    waveform::figure run_time_s [expr {max($test_time, $normal_time)}]
}

if {[info exists argv0] && [file tail $argv0] eq "testmode.tcl" && [llength $argv] == 2} {
    if {[catch {testmode::main {*}$argv} message]} {
        waveform::fail $message
    }
}
