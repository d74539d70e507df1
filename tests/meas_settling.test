# tests of the settling bench measurement
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas settling.tcl]

set script [file normalize [file join [file dirname [info script]] .. meas settling.tcl]]
set vdd 0.5
set period 8e-6

# 0 before and 1 after an edge at time at, with a 10 ns ramp centred on it
proc edge {t at} {
    return [expr {min(1.0, max(0.0, ($t - $at + 5e-9) / 10e-9))}]
}

# Four cycles from 1 us, then a phase 2 held to 150 us after the last fall. p2e_bst is
# high at 2 VDD from 300 ns after each fall to opening after the next rise. x1 sits at
# 0.25 V plus a leak in V/s from time zero, and from 500 ns after the last fall it
# moves by step with a decaying tail of share tail at that instant and time constant
# 1 us. reference.txt holds the same run without the step, on a grid of its own.
proc record {folder args} {
    global vdd period
    set shape [dict merge [dict create step 0.1 tail 0.0 leak 0.0 opening 100e-9 hold 150e-6 \
        columns {time v(clk) v(x1) v(p2e_bst)} garble 0 reference_grid 50e-9] $args]
    dict with shape {}

    set rises {}
    for {set k 0} {$k < 4} {incr k} {
        lappend rises [expr {1e-6 + $k * $period}]
    }
    set last_fall [expr {[lindex $rises end] + $period / 2.0}]
    set start [expr {$last_fall + 500e-9}]
    set stop [expr {$last_fall + $hold}]

    set handle [open [file join $folder settling.txt] w]
    puts $handle [join $columns " "]
    set fine_end [expr {$last_fall + 10e-6}]
    for {set index 0} {1} {incr index} {
        set t [expr {$index * 10e-9}]
        if {$t > $fine_end} {
            set t [expr {$fine_end + ($index - $fine_end / 10e-9) * 200e-9}]
        }
        if {$t > $stop} {
            break
        }
        set clock 0.0
        set transfer 0.0
        foreach rise $rises {
            set fall [expr {$rise + $period / 2.0}]
            set clock [expr {$clock + $vdd * ([edge $t $rise] - [edge $t $fall])}]
            set on [expr {$fall + 300e-9}]
            set off [expr {$rise == [lindex $rises end] ? $stop + 1.0 : $rise + $period + $opening}]
            set transfer [expr {$transfer + 2.0 * $vdd * ([edge $t $on] - [edge $t $off])}]
        }
        set x1 [expr {0.25 + $leak * $t}]
        if {$t > $start} {
            set x1 [expr {$x1 + $step * (1.0 + $tail * exp(-($t - $start) / 1e-6))}]
        }
        set row [list $t $clock $x1 $transfer]
        if {$garble && $index == 200} {
            lset row 2 0.25x
        }
        puts $handle [join [lrange $row 0 [expr {[llength $columns] - 1}]] " "]
    }
    close $handle

    set handle [open [file join $folder reference.txt] w]
    puts $handle "time v(x1)"
    for {set index 0} {$index * $reference_grid <= $stop} {incr index} {
        set t [expr {$index * $reference_grid}]
        puts $handle "$t [expr {0.25 + $leak * $t}]"
    }
    puts $handle "$stop [expr {0.25 + $leak * $stop}]"
    close $handle
    makeFile "Total elapsed time (seconds) = 9.5 \n" rusage.txt $folder
}

# tail share at the start that leaves error_pct of the step where the switch opens,
# 3.5 us plus opening after x1 starts to move
proc tail_for {error_pct opening} {
    return [expr {$error_pct / 100.0 * exp((3.5e-6 + $opening) / 1e-6)}]
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

test settling-1 {a tail that leaves 0.5% where the switch opens reads 0.5%} -setup {
    set folder [makeDirectory settling_overshoot]
    record $folder tail [tail_for 0.5 100e-9]
} -body {
    set output [exec tclsh $script $folder]
    list [format %.4f [figure $output settling_error_pct]] [format %.3f [figure $output step_vdd]] \
        [format %.2f [figure $output window_us]] [figure $output run_time_s]
} -result {0.5000 0.200 4.10 9.5}

test settling-2 {an undershoot on a falling step reads the same 0.5%} -setup {
    set folder [makeDirectory settling_falling]
    record $folder step -0.1 tail [expr {-[tail_for 0.5 100e-9]}]
} -body {
    format %.4f [figure [exec tclsh $script $folder] settling_error_pct]
} -result 0.5000

test settling-3 {a leak alone reads no settling error, whatever its sign} -setup {
    set rising [makeDirectory settling_leak_rising]
    set falling [makeDirectory settling_leak_falling]
    record $rising leak 20.0
    record $falling leak -20.0
} -body {
    list [format %.4f [figure [exec tclsh $script $rising] settling_error_pct]] \
        [format %.4f [figure [exec tclsh $script $falling] settling_error_pct]]
} -result {0.0000 0.0000}

test settling-4 {the run without the step is taken out, not added, on its own grid} -setup {
    set folder [makeDirectory settling_tail_leak]
    record $folder tail [tail_for 0.3 100e-9] leak -20.0 reference_grid 130e-9
} -body {
    format %.4f [figure [exec tclsh $script $folder] settling_error_pct]
} -result 0.3000

test settling-5 {the reading waits for the switch to open, 700 ns after the rise} -setup {
    set folder [makeDirectory settling_late_opening]
    record $folder tail [tail_for 0.5 700e-9] opening 700e-9
} -body {
    format %.4f [figure [exec tclsh $script $folder] settling_error_pct]
} -result 0.5000

test settling-6 {a folder with no record fails} -setup {
    set folder [makeDirectory settling_missing]
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no data file*}

test settling-6b {a folder with no run without the step fails} -setup {
    set folder [makeDirectory settling_no_reference]
    record $folder
    file delete [file join $folder reference.txt]
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no data file*reference.txt*}

test settling-7 {a record with a field that is not a number fails} -setup {
    set folder [makeDirectory settling_garbled]
    record $folder garble 1
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*is not a number*}

test settling-8 {a record without p2e_bst fails} -setup {
    set folder [makeDirectory settling_no_transfer]
    record $folder columns {time v(clk) v(x1)}
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no vector 'v(p2e_bst)'*}

test settling-9 {a held phase too short for the final level fails} -setup {
    set folder [makeDirectory settling_short_hold]
    record $folder hold 120e-6
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*too short for the final level*}

test settling-10 {a record where x1 never steps fails} -setup {
    set folder [makeDirectory settling_no_step]
    record $folder step 0.0
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no charge was transferred*}

cleanupTests
