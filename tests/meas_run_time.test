# tests of the run-time post script
package require tcltest
namespace import ::tcltest::*
set script [file normalize [file join [file dirname [info script]] .. meas run_time.tcl]]

test run-time-1 {the figure comes from the report in the named folder} -setup {
    set folder [makeDirectory runtime_ok]
    makeFile "Total elapsed time (seconds) = 12.25 \n" rusage.txt $folder
} -body {
    exec tclsh $script $folder
} -result {run_time_s = 12.25}

test run-time-2 {a folder with no report fails} -setup {
    set folder [makeDirectory runtime_missing]
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no rusage report*}

test run-time-3 {a report with no elapsed time fails} -setup {
    set folder [makeDirectory runtime_garbled]
    makeFile "Total analysis time (seconds) = x\n" rusage.txt $folder
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no total elapsed time*}

cleanupTests
