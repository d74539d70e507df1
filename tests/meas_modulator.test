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

test settled-1 {settled from the first index of the final run of ones} -body {
    list [modulator::settled_from [concat [lrepeat 10 0] [lrepeat 40 1]]] \
         [modulator::settled_from [concat [lrepeat 3 1] 0 [lrepeat 40 1]]]
} -result {10 4}

test settled-2 {a condition that holds for fewer than 32 cycles at the end never settled} -body {
    list [modulator::settled_from [concat [lrepeat 20 0] [lrepeat 31 1]]] \
         [modulator::settled_from [concat [lrepeat 20 0] [lrepeat 32 1]]] \
         [modulator::settled_from [concat [lrepeat 40 1] 0]]
} -result {-1 20 -1}

test means-1 {cycle means of a step and a ramp} -body {
    set times {0 1 2 3 4}
    list [modulator::cycle_means $times {0 0 1 1 1} {0 1 2 4}] \
         [modulator::cycle_means $times {0 1 2 3 4} {0 2 4}]
} -result {{0.0 0.5 1.0} {1.0 3.0}}

test means-2 {a cycle past the record is an error} -body {
    modulator::cycle_means {0 1 2} {0 0 0} {0 1 3}
} -returnCodes error -match glob -result {cycle 1 to 3 lies outside the record}

# a node at 0.1 that moves by the given amount before the given cycle, sampled at 4 points a cycle
proc bias_node {cycles settle offset} {
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach fraction {0.0 0.25 0.5 0.75} {
            lappend times [expr {$cycle + $fraction}]
            lappend values [expr {$cycle < $settle ? 0.1 + $offset : 0.1}]
        }
    }
    lappend times $cycles
    lappend values 0.1
    set edges {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        lappend edges $cycle
    }
    return [list $times $values $edges]
}

test bias-1 {a bias node off by 2% until cycle 10 settles there, 0.5% off counts as settled} -body {
    lassign [bias_node 80 10 0.002] times late edges
    lassign [bias_node 80 10 0.0005] times near edges
    list [modulator::settled_from [modulator::bias_flags $times $edges [list $late]]] \
         [modulator::settled_from [modulator::bias_flags $times $edges [list $near]]]
} -result {10 0}

test bias-3 {a node that ripples with the pattern is judged against its band} -body {
    lassign [bias_node 80 10 0.002] times late edges
    # a ripple of 3% in alternate cycles from cycle 20 widens the band upwards only
    set rippled {}
    foreach t $times value $late {
        lappend rippled [expr {$t >= 20 && int($t) % 2 ? $value + 0.003 : $value}]
    }
    list [modulator::settled_from [modulator::bias_flags $times $edges [list $rippled]]] \
         [modulator::settled_from [modulator::bias_flags $times $edges [list $late]]]
} -result {0 10}

test bias-4 {a move early in the counted cycles widens the band, one before them does not} -body {
    lassign [bias_node 80 10 0.002] times late edges
    set early_move {}
    set counted_move {}
    foreach t $times value $late {
        lappend early_move [expr {$t >= 31 && $t < 32 ? 0.103 : $value}]
        lappend counted_move [expr {$t >= 33 && $t < 34 ? 0.103 : $value}]
    }
    list [modulator::settled_from [modulator::bias_flags $times $edges [list $early_move]]] \
         [modulator::settled_from [modulator::bias_flags $times $edges [list $counted_move]]]
} -result {32 0}

test bias-5 {a record too short for the bias band fails} -body {
    lassign [bias_node 63 10 0.002] times late edges
    modulator::bias_flags $times $edges [list $late]
} -returnCodes error -result {the record has 63 cycles, fewer than 64 for the bias band}

test bias-2 {the later of two bias nodes decides, in both orders} -body {
    lassign [bias_node 80 10 0.002] times early edges
    lassign [bias_node 80 15 -0.002] times late edges
    list [modulator::settled_from [modulator::bias_flags $times $edges [list $early $late]]] \
         [modulator::settled_from [modulator::bias_flags $times $edges [list $late $early]]]
} -result {15 15}

test line-1 {a line within 3% passes, 4% low does not, unselected cycles pass} -body {
    set levels [concat {0.96 0.98 0.5} [lrepeat 40 1.0]]
    list [modulator::line_flags $levels [lrepeat 43 1]] \
         [modulator::line_flags $levels [concat 1 1 0 [lrepeat 40 1]]]
} -result [list [concat 0 1 0 [lrepeat 40 1]] [concat 0 1 1 [lrepeat 40 1]]]

test line-2 {a line never selected in the last 32 cycles is an error} -body {
    modulator::line_flags [lrepeat 40 1.0] [concat [lrepeat 8 1] [lrepeat 32 0]]
} -returnCodes error -result {a boosted line is never selected in the last 32 cycles}

test line-3 {the final level is read from the selected cycles only} -body {
    set levels [concat [lrepeat 10 1.0] [lrepeat 15 1.0 0.2]]
    set selected [concat [lrepeat 10 1] [lrepeat 15 1 0]]
    modulator::settled_from [modulator::line_flags $levels $selected]
} -result 0

test envelope-1 {levels outside the counted cycles' range widened by 5% of VDD fail} -body {
    set levels [concat {0.05 0.30 0.10 0.30} [lrepeat 128 0.25 0.30]]
    modulator::envelope_flags $levels 0.5
} -result [concat 0 0 [lrepeat 128 1]]

test envelope-2 {a low level early in the counted cycles sets the range, one just below it fails} -body {
    set levels [lrepeat 140 0.25 0.30]
    lset levels 80 0.15
    lset levels 10 0.124
    lset levels 12 0.126
    lrange [modulator::envelope_flags $levels 0.5] 4 7
} -result {1 0 1 1}

test envelope-3 {a level before the counted cycles does not set the range} -body {
    set levels [lrepeat 140 0.25 0.30]
    lset levels 62 0.15
    lrange [modulator::envelope_flags $levels 0.5] 30 32
} -result {1 0 1}

test envelope-4 {a record too short for the steady envelope fails} -body {
    modulator::envelope_flags [lrepeat 63 0.25 0.30] 0.5
} -returnCodes error -result {the record has 63 cycles of state levels, fewer than 64 for the steady envelope}

test count-4 {the corrected count of 32 cycles from each cycle against the final density} -body {
    set bits [concat {1 1 1 1} [lrepeat 40 1 0]]
    set x1 [lrepeat [expr {[llength $bits] + 1}] 0.25]
    # two counts over in the windows from cycles 0 and 1, one from cycle 2
    lrange [modulator::count_flags $bits $x1 0.5 0.5] 0 6
} -result {0 0 1 1 1 1 1}

test count-5 {the x1 change over the window corrects the count, with its sign} -body {
    set bits [lrepeat 40 1 0]
    set x1 [lrepeat 81 0.25]
    # two extra ones in the window from cycle 0, which a fall of x1 by 0.25 V (two counts) undoes
    lset bits 1 1
    lset bits 3 1
    lset x1 32 0.0
    set undone [lindex [modulator::count_flags $bits $x1 0.5 0.5] 0]
    lset x1 32 0.5
    set doubled [lindex [modulator::count_flags $bits $x1 0.5 0.5] 0]
    list $undone $doubled
} -result {1 0}

# an early phase high from 2 to 5 in each cycle of 8, and a comparator clock high for 0.8 from the given time
proc margin_record {cycles fire {skip -1}} {
    set times {}
    set early {}
    set comparator {}
    set rising {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        lappend rising [expr {1.0 + 8.0 * $cycle}]
    }
    for {set step 0} {$step <= 80 * $cycles} {incr step} {
        set t [expr {1.0 + 0.1 * $step}]
        set cycle [expr {min(int(($t - 1.0) / 8.0), $cycles - 1)}]
        set local [expr {$t - 1.0 - 8.0 * $cycle}]
        set fire_at [expr {[llength $fire] > 1 ? [lindex $fire $cycle] : $fire}]
        lappend times $t
        lappend early [expr {$local > 2.0 && $local < 5.0 ? 0.5 : 0.0}]
        lappend comparator [expr {$cycle != $skip && $local > $fire_at - 0.05 && $local < $fire_at + 0.8 ? 0.5 : 0.0}]
    }
    return [list $times $early $comparator $rising]
}

test margin-1 {comparator 1.5 after the plates open, and 0.5 before them, with the sign} -body {
    lassign [margin_record 4 6.5] times early comparator rising
    set after [modulator::decision_margin $times $early $comparator $rising 0.5 0 4]
    lassign [margin_record 4 4.5] times early comparator rising
    set before [modulator::decision_margin $times $early $comparator $rising 0.5 0 4]
    list [format %.2f $after] [format %.2f $before]
} -result {1.50 -0.50}

test margin-2 {the least margin over the cycles, wherever it lies} -body {
    lassign [margin_record 4 {6.5 5.5 6.5 6.5}] times early comparator rising
    set second [modulator::decision_margin $times $early $comparator $rising 0.5 0 4]
    lassign [margin_record 4 {6.5 6.5 6.5 5.5}] times early comparator rising
    set last [modulator::decision_margin $times $early $comparator $rising 0.5 0 4]
    list [format %.2f $second] [format %.2f $last]
} -result {0.50 0.50}

test margin-3 {a cycle where the comparator never fires is an error} -body {
    lassign [margin_record 4 6.5 2] times early comparator rising
    modulator::decision_margin $times $early $comparator $rising 0.5 0 4
} -returnCodes error -result {cycle 2 has no early-phase fall or no comparator clock rise}

test highest-1 {the highest of two lines, in both orders} -body {
    list [modulator::highest {{0.5 1.6 1.0} {1.2 1.4}}] [modulator::highest {{1.2 1.4} {0.5 1.6 1.0}}]
} -result {1.6 1.6}

test highest-2 {an empty line is an error} -body {
    modulator::highest {{1.0} {}}
} -returnCodes error -result {an empty signal has no highest value}

test startup-1 {start-up is the latest condition's settled cycle, in both orders} -body {
    set early [concat [lrepeat 5 0] [lrepeat 45 1]]
    set late [concat [lrepeat 12 0] [lrepeat 38 1]]
    set rising {}
    for {set cycle 0} {$cycle <= 50} {incr cycle} {
        lappend rising [expr {10.0 + 8.0 * $cycle}]
    }
    list [modulator::startup_time $rising [list $early $late]] [modulator::startup_time $rising [list $late $early]]
} -result {106.0 106.0}

test startup-2 {a condition that never settles gives -1} -body {
    set never [concat [lrepeat 40 1] 0 [lrepeat 9 1]]
    modulator::startup_time [lrepeat 51 0.0] [list [lrepeat 50 1] $never]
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
