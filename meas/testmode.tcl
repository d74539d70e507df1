# testmode bench figures: the controller's latched counts in both runs
source [file join [file dirname [info script]] modulator.tcl]

namespace eval testmode {}

# latched count once done is high, from the bridged outputs at the end of the record;
# the normal-mode controller's columns carry the suffix _normal
proc testmode::latched_count {data {suffix ""}} {
    set supply [lindex [waveform::column $data v(vdd_test)] end]
    set threshold [expr {$supply / 2.0}]
    set times [waveform::column $data time]
    set done [waveform::column $data v(done$suffix)]
    if {[llength [waveform::crossings $times $done $threshold rise]] == 0} {
        error "done$suffix never rose"
    }
    if {[lindex $done end] < $threshold} {
        error "done$suffix fell again before the end of the record"
    }
    set count 0
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set level [lindex [waveform::column $data v(count$bit$suffix)] end]
        set count [expr {2 * $count + ($level > $threshold ? 1 : 0)}]
    }
    return $count
}

proc testmode::main {folder} {
    set data [waveform::read [file join $folder testmode.txt]]
    set test [testmode::latched_count $data]
    set normal [testmode::latched_count $data _normal]
    waveform::figure test_count $test
    waveform::figure normal_count $normal
    waveform::figure count_difference [expr {abs($test - $normal)}]
    waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]
}

if {[info exists argv0] && [file tail $argv0] eq "testmode.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    }
    if {[catch {testmode::main $folder} message]} {
        waveform::fail $message
    }
}
