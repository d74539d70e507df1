# tests of the testmode bench's count readout
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas testmode.tcl]

# A record with both controllers' outputs: done rises at t = 2 unless told otherwise,
# and each count shows from then on.
proc readout_file {name count {normal {}} {done_rises 1} {normal_rises 1} {supply 1.8}} {
    if {$normal eq {}} {
        set normal $count
    }
    set header " time v(vdd_test)"
    foreach suffix {"" _normal} {
        append header " v(done$suffix)"
        for {set bit 0} {$bit <= 8} {incr bit} {
            append header " v(count$bit$suffix)"
        }
    }
    set rows [list $header]
    foreach t {0 1 2 3} {
        set row " $t $supply"
        foreach value [list $count $normal] rises [list $done_rises $normal_rises] {
            append row " [expr {$rises && $t >= 2 ? $supply : 0}]"
            for {set bit 0} {$bit <= 8} {incr bit} {
                append row " [expr {$t >= 2 && (($value >> $bit) & 1) ? $supply : 0}]"
            }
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
    testmode::latched_count [waveform::read [readout_file d.txt 200 {} 1 1 1.62]]
} -result 200

test count-3 {a record where done never rose is an error} -body {
    testmode::latched_count [waveform::read [readout_file e.txt 128 {} 0]]
} -returnCodes error -result {done never rose}

test count-4 {each controller is read from its own columns} -body {
    set data [waveform::read [readout_file f.txt 129 200]]
    list [testmode::latched_count $data] [testmode::latched_count $data _normal]
} -result {129 200}

test count-5 {a normal-mode controller that never finished is an error} -body {
    testmode::latched_count [waveform::read [readout_file g.txt 128 128 1 0]] _normal
} -returnCodes error -result {done_normal never rose}

proc run_main {test normal} {
    set folder [makeDirectory run_[clock clicks]]
    file copy [readout_file t.txt $test $normal] [file join $folder testmode.txt]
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
