# tests of the testmode bench's count readout
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas testmode.tcl]

# a controller's record: done rises at t = 2 unless told otherwise, and the count shows from then on
proc readout_file {name count {done_rises 1} {supply 1.8}} {
    set header " time v(vdd_test) v(done)"
    for {set bit 0} {$bit <= 8} {incr bit} {
        append header " v(count$bit)"
    }
    set rows [list $header]
    foreach t {0 1 2 3} {
        set row " $t $supply [expr {$done_rises && $t >= 2 ? $supply : 0}]"
        for {set bit 0} {$bit <= 8} {incr bit} {
            append row " [expr {$t >= 2 && (($count >> $bit) & 1) ? $supply : 0}]"
        }
        lappend rows $row
    }
    return [makeFile [join $rows "\n"] $name]
}

test count-1 {a latched count reads back bit by bit, MSB included} -body {
    list [testmode::latched_count [waveform::read [readout_file a.txt 129]]] \
         [testmode::latched_count [waveform::read [readout_file b.txt 256]]] \
         [testmode::latched_count [waveform::read [readout_file c.txt 6]]]
} -result {129 256 6}

test count-2 {the threshold follows the tester supply} -body {
    testmode::latched_count [waveform::read [readout_file d.txt 200 1 1.62]]
} -result 200

test count-3 {a record where done never rose is an error} -body {
    testmode::latched_count [waveform::read [readout_file e.txt 128 0]]
} -returnCodes error -result {done never rose}

# one run folder with a record and a run time
proc run_folder {count seconds} {
    set folder [makeDirectory run_[clock clicks]]
    file copy [readout_file t.txt $count] [file join $folder testmode.txt]
    set handle [open [file join $folder rusage.txt] w]
    puts $handle "Total elapsed time (seconds) = $seconds"
    close $handle
    return $folder
}

proc run_main {test normal {test_seconds 100} {normal_seconds 100}} {
    set script [file join [file dirname [info script]] .. meas testmode.tcl]
    return [exec tclsh $script [run_folder $test $test_seconds] [run_folder $normal $normal_seconds]]
}

test main-1 {the difference is the same in both orders} -body {
    list [regexp -inline {count_difference = \S+} [run_main 131 128]] \
         [regexp -inline {count_difference = \S+} [run_main 128 131]]
} -result {{{count_difference = 3}} {{count_difference = 3}}}

test main-2 {each count comes from its own run} -body {
    set output [run_main 129 200]
    list [regexp -inline {test_count = \S+} $output] [regexp -inline {normal_count = \S+} $output]
} -result {{{test_count = 129}} {{normal_count = 200}}}

test main-3 {the run time is the longer run, in both orders} -body {
    list [regexp -inline {run_time_s = \S+} [run_main 128 128 300 100]] \
         [regexp -inline {run_time_s = \S+} [run_main 128 128 100 300]]
} -result {{{run_time_s = 300}} {{run_time_s = 300}}}

test main-4 {a missing record fails the script} -body {
    set empty [makeDirectory empty_run]
    catch {exec tclsh [file join [file dirname [info script]] .. meas testmode.tcl] $empty [run_folder 128 100]} message
    string match "*no data file*" $message
} -result 1

cleanupTests
