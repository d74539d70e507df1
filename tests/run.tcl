#!/usr/bin/env tclsh
# Runs every own test of blendsm and prints one closing line.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set misses {}

# tcltest files
foreach path [lsort [glob -nocomplain tests/*.test]] {
    set output [exec -ignorestderr tclsh $path 2>@1]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$path skipped $skip tests, which counts as failed"
            incr failed $skip
        }
    } else {
        puts "$path printed no tcltest summary"
        incr failed
    }
}

# Python tests of the trim procedure
foreach path [lsort [glob -nocomplain tests/test_*.py]] {
    set status [catch {exec python3 -m unittest -v $path 2>@1} output]
    puts $output
    if {[regexp {Ran (\d+) tests?} $output -> ran]} {
        if {$status == 0} {
            incr passed $ran
        } else {
            regexp {failures=(\d+)} $output -> failures
            regexp {errors=(\d+)} $output -> errors
            set bad [expr {[info exists failures] ? $failures : 0}]
            incr bad [expr {[info exists errors] ? $errors : 0}]
            if {$bad == 0} { set bad $ran }
            incr failed $bad
            incr passed [expr {$ran - $bad}]
            unset -nocomplain failures errors
        }
    } else {
        puts "$path ran no test"
        incr failed
    }
}

# other own checks: each script prints 'N passed, N failed' on its last line
foreach path [lsort [glob -nocomplain tests/check_*.tcl]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    set last [lindex [split [string trim $output] "\n"] end]
    if {[regexp {^(\d+) passed, (\d+) failed} $last -> pass fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "$path closed with no count"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
