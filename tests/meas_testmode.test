# tests of the testmode bench's count readout
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas testmode.tcl]

# a record whose outputs show count, with done rising at t = 2 unless told otherwise
proc readout_file {name count {done_rises 1} {supply 1.8}} {
    set header " time v(vdd_test) v(done)"
    for {set bit 0} {$bit <= 8} {incr bit} {
        append header " v(count$bit)"
    }
    set rows [list $header]
    foreach t {0 1 2 3} {
        set done [expr {$done_rises && $t >= 2 ? $supply : 0}]
        set row " $t $supply $done"
        for {set bit 0} {$bit <= 8} {incr bit} {
            set level [expr {$t >= 2 && (($count >> $bit) & 1) ? $supply : 0}]
            append row " $level"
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

proc run_main {test normal} {
    set folder [makeDirectory run_[clock clicks]]
    file copy [readout_file t.txt $test] [file join $folder test_mode.txt]
    file copy [readout_file n.txt $normal] [file join $folder normal_mode.txt]
    set handle [open [file join $folder rusage.txt] w]
    puts $handle "Total elapsed time (seconds) = 100"
    close $handle
    return [exec tclsh [file join [file dirname [info script]] .. meas testmode.tcl] $folder]
}

test main-1 {the difference is the same in both orders} -body {
    list [regexp -inline {count_difference = \S+} [run_main 131 128]] \
         [regexp -inline {count_difference = \S+} [run_main 128 131]]
} -result {{{count_difference = 3}} {{count_difference = 3}}}

test main-2 {a missing record fails the script} -body {
    set folder [makeDirectory empty_run]
    catch {exec tclsh [file join [file dirname [info script]] .. meas testmode.tcl] $folder} message
    string match "*no data file*" $message
} -result 1

cleanupTests
