# tests of the modulator record measurements
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas modulator.tcl]

set period 8.0
set vdd 0.5

# a clock that rises at 1, 9, 17 ... and falls half a period later
proc clock_record {cycles bits} {
    global period vdd
    set times {}
    set clock {}
    set bit {}
    set previous 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [expr {1.0 + $cycle * $period}]
        set fall [expr {$rise + $period / 2.0}]
        # bit of the previous cycle during phase 1, this cycle's after the fall
        set this [lindex $bits $cycle]
        foreach t [list $rise [expr {$rise + 0.1}] $fall [expr {$fall + 0.1}] [expr {$fall + 0.2}]] \
                c [list 0 $vdd $vdd 0 0] \
                b [list $previous $previous $previous $previous $this] {
            lappend times $t
            lappend clock $c
            lappend bit [expr {$b * $vdd}]
        }
        set previous $this
    }
    return [list $times $clock $bit]
}

test edges-1 {rising and falling edges at half the supply} -body {
    lassign [clock_record 3 {0 0 0}] times clock
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    list [llength $rising] [format %.3f [lindex $rising 1]] [format %.3f [lindex $falling 0]]
} -result {3 9.050 5.050}

test count-1 {a known pattern counts exactly its ones, each read at the next rising edge} -body {
    # cycles 0 and 1 are settling, 2..5 counted, 6 only closes the window
    lassign [clock_record 7 {1 1 1 0 1 0 1}] times clock bit
    lassign [modulator::clock_edges $times $clock $vdd] rising
    modulator::count_ones $times $bit $rising $vdd 2 4
} -result 2

test count-2 {shifting the window by one cycle changes the count, so edges are not swapped} -body {
    lassign [clock_record 7 {1 1 1 0 1 0 1}] times clock bit
    lassign [modulator::clock_edges $times $clock $vdd] rising
    modulator::count_ones $times $bit $rising $vdd 1 4
} -result 3

test count-3 {too few edges for the window is an error} -body {
    lassign [clock_record 4 {1 1 1 1}] times clock bit
    lassign [modulator::clock_edges $times $clock $vdd] rising
    modulator::count_ones $times $bit $rising $vdd 2 4
} -returnCodes error -match glob -result {*rising clock edges*}

test error-1 {density error in percent of full scale, both signs} -body {
    list [format %.4f [modulator::density_error_pct 160 256 0.3 0.5]] \
         [format %.4f [modulator::density_error_pct 96 256 0.2 0.5]] \
         [format %.4f [modulator::density_offset_pct 131 256 0.25 0.5]]
} -result {5.0000 5.0000 2.3438}

test corrected-1 {boundary correction adds Cf1/Cs1 times the state change over VDD} -body {
    list [format %.3f [modulator::corrected_count 128 0.25 0.30 0.5]] \
         [format %.3f [modulator::corrected_count 128 0.30 0.25 0.5]]
} -result {128.400 127.600}

test mean-1 {trapezoidal mean over a window inside a ramp} -body {
    format %.6f [modulator::mean {0 1 2 3 4} {0 1 2 3 4} 1 3]
} -result 2.000000

test mean-2 {an empty window is an error} -body {
    modulator::mean {0 1 2} {0 1 2} 2 2
} -returnCodes error -match glob -result {empty averaging window*}

# integrators that leave the rails at a known cycle
proc startup_record {cycles settle} {
    global period vdd
    lassign [clock_record $cycles [lrepeat $cycles 0]] times clock
    set x1 {}
    set x2 {}
    set boosted {}
    foreach t $times {
        set cycle [expr {int(($t - 1.0) / $period)}]
        lappend x1 [expr {$cycle < $settle ? 0.02 : 0.26}]
        lappend x2 [expr {$cycle < $settle - 2 ? 0.49 : 0.24}]
        lappend boosted [expr {$cycle < 5 ? 0.7 : 1.0}]
    }
    return [list $times $clock $x1 $x2 $boosted]
}

test startup-1 {start-up ends at the first cycle from which every state is inside} -body {
    lassign [startup_record 60 12] times clock x1 x2 boosted
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    format %.2f [modulator::startup_time $times $rising $ends $x1 $x2 $boosted $vdd]
} -result 97.05

test startup-2 {the second integrator settling last decides the time} -body {
    lassign [startup_record 60 12] times clock x1 x2 boosted
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    # swap the roles: x2 now leaves the rail last
    format %.2f [modulator::startup_time $times $rising $ends $x2 $x1 $boosted $vdd]
} -result 97.05

test startup-3 {a record that never settles gives -1} -body {
    lassign [startup_record 60 200] times clock x1 x2 boosted
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    modulator::startup_time $times $rising $ends $x1 $x2 $boosted $vdd
} -result -1

test instants-1 {settled instants lie three quarters into each phase} -body {
    lassign [clock_record 4 {0 0 0 0}] times clock
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    lmap at [modulator::settled_instants $rising $ends 1 2] {format %.2f $at}
} -result {12.05 16.05 20.05 24.05}

test instants-2 {a window past the record is an error} -body {
    lassign [clock_record 4 {0 0 0 0}] times clock
    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    modulator::settled_instants $rising $ends 1 3
} -returnCodes error -match glob -result {*no complete cycle 3}

# One signal sits 70 mV above vss at t = 5, the other 40 mV below vdd at t = 8.
# Both spike closer to a rail between the instants 2, 5 and 8.
set headroom_times {0 1 2 3 4 5 6 7 8 9 10}
set headroom_low {0.25 0.25 0.25 0.001 0.25 0.07 0.25 0.25 0.30 0.25 0.25}
set headroom_high {0.25 0.25 0.30 0.25 0.25 0.25 0.499 0.25 0.46 0.25 0.25}
set headroom_instants {2 5 8}

test headroom-1 {distance from vss at the instants} -body {
    format %.4f [modulator::headroom $headroom_times [list $headroom_low] $headroom_instants $vdd]
} -result 0.0700

test headroom-2 {distance from vdd at the instants} -body {
    format %.4f [modulator::headroom $headroom_times [list $headroom_high] $headroom_instants $vdd]
} -result 0.0400

test headroom-3 {the least of two signals, in both orders} -body {
    list [format %.4f [modulator::headroom $headroom_times [list $headroom_low $headroom_high] $headroom_instants $vdd]] \
         [format %.4f [modulator::headroom $headroom_times [list $headroom_high $headroom_low] $headroom_instants $vdd]]
} -result {0.0400 0.0400}

test headroom-4 {the least of two signals when the other one is the closer} -body {
    set far {0.3 0.3 0.3 0.3 0.3 0.2 0.3 0.3 0.3 0.3 0.3}
    list [format %.4f [modulator::headroom $headroom_times [list $headroom_low $far] $headroom_instants $vdd]] \
         [format %.4f [modulator::headroom $headroom_times [list $far $headroom_low] $headroom_instants $vdd]]
} -result {0.0700 0.0700}

test headroom-5 {no instants is an error} -body {
    modulator::headroom $headroom_times [list $headroom_low] {} $vdd
} -returnCodes error -match glob -result {no instants*}

test headroom-6 {an instant outside the record is an error} -body {
    modulator::headroom $headroom_times [list $headroom_low] {2 11} $vdd
} -returnCodes error -match glob -result {time 11 lies outside the record*}

test headroom-7 {a garbled sample is an error} -body {
    modulator::headroom {0 1 2} {{0.2 x 0.3}} {0.5} $vdd
} -returnCodes error -match glob -result {*non-numeric*}

test headroom-8 {the dc script fails on a record without x2} -setup {
    set lines [list " time v(clk) v(bit) v(vdd) v(input) v(xdut.x1) v(xdut.p2_bst) i(Vsupply)"]
    for {set row 0} {$row < 4} {incr row} {
        lappend lines " $row 0 0 0.5 0.25 0.25 0 0"
    }
    set folder [makeDirectory no_x2_run]
    makeFile [join $lines "\n"] [file join $folder dc.txt]
} -body {
    list [catch {exec tclsh [file join [file dirname [info script]] .. meas density.tcl] $folder} message] \
         [string match "*no vector 'v(xdut.x2)'*" $message]
} -result {1 1}

test runtime-1 {run time from the rusage report} -setup {
    set path [makeFile "Total analysis time (seconds) = 3.1\nTotal elapsed time (seconds) = 42.5 \n" rusage_ok.txt]
} -body {
    modulator::run_time $path
} -result 42.5

test runtime-2 {a report with no elapsed time is an error} -setup {
    set path [makeFile "Total analysis time (seconds) = 3.1\n" rusage_bad.txt]
} -body {
    modulator::run_time $path
} -returnCodes error -match glob -result {*no total elapsed time}

test read-1 {a garbled data row is an error} -setup {
    set path [makeFile " time v(a)\n 0 1\n 1 x2\n 2 3\n" garbled.txt]
} -body {
    waveform::read $path
} -returnCodes error -match glob -result {*is not a number}

test read-2 {a missing data file is an error} -body {
    waveform::read /nonexistent/dc.txt
} -returnCodes error -match glob -result {no data file*}

test read-3 {a short row is an error} -setup {
    set path [makeFile " time v(a)\n 0 1\n 1\n 2 3\n" short.txt]
} -body {
    waveform::read $path
} -returnCodes error -match glob -result {*fields*}

test crossings-1 {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [waveform::crossings $times $values 0.5 rise] [waveform::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test sample-1 {linear interpolation, and outside the record is an error} -body {
    list [waveform::sample {0 1 2} {0 10 30} 1.5] [catch {waveform::sample {0 1 2} {0 10 30} 3}]
} -result {20.0 1}

test main-1 {the dc script fails on a run folder with no record} -body {
    set folder [makeDirectory empty_dc_run]
    list [catch {exec tclsh [file join [file dirname [info script]] .. meas density.tcl] $folder} message] \
         [string match "*no data file*" $message]
} -result {1 1}

cleanupTests
