#!/usr/bin/env tclsh
# Icarus run of the test-mode controller's testbench
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests testctl]

proc finish {passed failed} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts "FAIL $tool is not installed"
        finish 0 1
    }
}
file mkdir $work

# compile and run
set sources [list [file join $root rtl testctl.sv] [file join $root tests testctl_tb.sv]]
set image [file join $work testctl_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts $message
    puts "FAIL testbench does not compile"
    finish 0 1
}
set status [catch {exec vvp -n $image 2>@1} output]
if {$status} {
    puts $output
    puts "FAIL vvp exited with an error"
    finish 0 1
}

# tally the testbench's own verdicts
set passed 0
set failed 0
set summary {}
foreach line [split $output "\n"] {
    if {[string match "ok *" $line]} {
        puts $line
        incr passed
    } elseif {[string match "FAIL *" $line]} {
        puts $line
        incr failed
    } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> bench_passed bench_failed]} {
        set summary [list $bench_passed $bench_failed]
    }
}
if {$summary eq ""} {
    puts "FAIL testbench printed no summary"
    incr failed
} elseif {$summary ne [list $passed $failed]} {
    puts "FAIL testbench summary '$summary' disagrees with its lines ($passed, $failed)"
    incr failed
}

# the controller alone, as d_cosim loads it
set alone [file join $work testctl.vvp]
if {[catch {exec iverilog -g2012 -o $alone [file join $root rtl testctl.sv] 2>@1} message]} {
    puts $message
    puts "FAIL testctl does not compile alone"
    incr failed
} else {
    puts "ok   testctl compiles alone"
    incr passed
}

finish $passed $failed
