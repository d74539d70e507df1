# tests of the clockgen bench measurement
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas clockgen.tcl]

set folder [makeDirectory clockgen_records]
set vdd 0.5
set period 8e-6
set edge 10e-9

# value of a piecewise-linear waveform, given as time value pairs, at t
proc pwl {points t} {
    set previous_t [lindex $points 0]
    set previous_y [lindex $points 1]
    if {$t <= $previous_t} {
        return $previous_y
    }
    foreach {t1 y1} [lrange $points 2 end] {
        if {$t <= $t1} {
            return [expr {$previous_y + ($y1 - $previous_y) * ($t - $previous_t) / ($t1 - $previous_t)}]
        }
        set previous_t $t1
        set previous_y $y1
    }
    return $previous_y
}

# a line that is high (at level) between each start and stop, with 10 ns edges
proc pulses {starts stops level} {
    global edge
    set points [list 0.0 0.0]
    foreach start $starts stop $stops {
        lappend points $start 0.0 [expr {$start + $edge}] $level $stop $level [expr {$stop + $edge}] 0.0
    }
    return $points
}

# Clock periods (five unless given), high first from 1 us. Delays in seconds after the
# clock edge: phase-1 falls, phase-2 rises (after a fall), phase-2 falls, phase-1 rises
# (after a rise). The first low_cycles cycles have every line at low_share of its level,
# as while the rails charge, late overrides that count for single lines, and a startup_overlap long p2_bst pulse may start 500 ns
# into the first phase 1. The supply draws a steady current.
proc record {name args} {
    global folder vdd period edge
    set delays [dict create \
        p1e_fall 50e-9 p1_fall 150e-9 p1in_fall 170e-9 cmp_rise 60e-9 \
        p2e_rise 420e-9 p2_rise 430e-9 dac_rise 450e-9 \
        p2e_fall 40e-9 p2_fall 120e-9 dac_fall 130e-9 \
        p1_rise 330e-9 p1in_rise 340e-9 p2_level 1.1 level 1.25 \
        cycles 5 low_cycles 0 low_share 0.6 late {} startup_overlap 0 supply -0.75e-6]
    set delays [dict merge $delays $args]
    dict with delays {}

    set clock [list 0.0 0.0]
    set lines [dict create]
    foreach name {p1e_bst p1_bst p1in_bst p1ref_bst p2e_bst p2_bst dhi_bst dlo_bst cmp_clk} {
        dict set lines $name [list {} {}]
    }
    for {set k 0} {$k < $cycles} {incr k} {
        set rise [expr {1e-6 + $k * $period}]
        set fall [expr {$rise + $period / 2.0}]
        set next [expr {$rise + $period}]
        lappend clock $rise 0.0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0.0
        set select [expr {$k < 2 ? "p1in_bst" : "p1ref_bst"}]
        set dac [expr {$k % 2 ? "dhi_bst" : "dlo_bst"}]
        foreach {line on off} [list \
                p1e_bst [expr {$rise + $p1_rise}] [expr {$fall + $p1e_fall}] \
                p1_bst [expr {$rise + $p1_rise}] [expr {$fall + $p1_fall}] \
                $select [expr {$rise + $p1in_rise}] [expr {$fall + $p1in_fall}] \
                p2e_bst [expr {$fall + $p2e_rise}] [expr {$next + $p2e_fall}] \
                p2_bst [expr {$fall + $p2_rise}] [expr {$next + $p2_fall}] \
                $dac [expr {$fall + $dac_rise}] [expr {$next + $dac_fall}] \
                cmp_clk [expr {$fall + $cmp_rise}] [expr {$next + $p1_rise}]] {
            lassign [dict get $lines $line] starts stops
            dict set lines $line [list [concat $starts $on] [concat $stops $off]]
        }
    }

    set waves [dict create v(clk) $clock]
    dict for {line span} $lines {
        lassign $span starts stops
        set high [expr {$line eq "p2_bst" ? $p2_level : $line eq "cmp_clk" ? $vdd : $level}]
        set points [pulses $starts $stops $high]

        # Early cycles at a lower level. A phase-2 pulse belongs to the cycle in which
        # it starts and ends 300 ns at most into the next.
        if {$line ne "cmp_clk"} {
            set low [expr {[dict exists $late $line] ? [dict get $late $line] : $low_cycles}]
            set end [expr {1e-6 + $low * $period + 300e-9}]
            set scaled {}
            foreach {t y} $points {
                lappend scaled $t [expr {$t < $end ? $y * $low_share : $y}]
            }
            set points $scaled
        }
        if {$line eq "p2_bst" && $startup_overlap > 0} {
            set on [expr {1.5e-6}]
            set points [concat [list 0.0 0.0 $on 0.0 [expr {$on + $edge}] $high \
                [expr {$on + $startup_overlap}] $high [expr {$on + $startup_overlap + $edge}] 0.0] \
                [lrange $points 2 end]]
        }
        dict set waves v($line) $points
    }
    dict set waves i(Vclockgen) [list 0.0 $supply]

    # the union of every breakpoint is the time grid
    set grid {}
    dict for {wave points} $waves {
        foreach {t y} $points {
            lappend grid $t [expr {$t + 1e-9}]
        }
    }
    lappend grid [expr {$cycles * $period + 2e-6}]
    for {set t 0.0} {$t < $cycles * $period} {set t [expr {$t + 250e-9}]} {
        lappend grid $t
    }
    set grid [lsort -real -unique $grid]

    set names [concat time v(vdd) [dict keys $waves]]
    set handle [open [file join $folder $name] w]
    puts $handle [join $names " "]
    foreach t $grid {
        set row [list $t $vdd]
        dict for {wave points} $waves {
            lappend row [pwl $points $t]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return [file join $folder $name]
}

# Crossings are at half VDD on 10 ns edges, so a 1.25 V line crosses 2 ns into its rise
# and 8 ns into its fall, and the 1.1 V p2_bst 7.727 ns into its fall: every gap below
# is the nominal one less 6 ns.
proc figures_of {path} {
    set data [waveform::read $path]
    set result {}
    dict for {name value} [clockgen::figures $data 0.5] {
        lappend result $name [format %.3f $value]
    }
    return $result
}

test gaps-1 {known gaps, early gaps, decision window and levels} -body {
    figures_of [record known.txt]
} -result {rail_settled_us 9.005 overlap_ns 0.000 supply_ua 0.750 nonoverlap_ns 194.000 nonoverlap_max_ns 244.000 early_gap_ns 79.727 decision_window_ns 387.000 boost_ratio 2.200 boost_peak_v 1.250}

test gaps-2 {the smaller and larger gaps are found when the phases swap roles} -body {
    # phase 1 to 2 is now 100 ns nominal and phase 2 to 1 still 200 ns
    set figures [figures_of [record swapped.txt p2e_rise 270e-9 p2_rise 280e-9 dac_rise 300e-9]]
    list [dict get $figures nonoverlap_ns] [dict get $figures nonoverlap_max_ns]
} -result {94.000 194.000}

test gaps-3 {the larger gap is the other one in the other order} -body {
    dict get [figures_of [record larger.txt p2e_rise 720e-9 p2_rise 730e-9 dac_rise 750e-9]] nonoverlap_max_ns
} -result 544.000

test gaps-4 {an overlap comes out negative} -body {
    dict get [figures_of [record overlap.txt p2e_rise 100e-9 p2_rise 110e-9 dac_rise 120e-9]] nonoverlap_ns
} -result -76.000

test early-1 {a bottom-plate line that falls before the early line gives a negative early gap} -body {
    dict get [figures_of [record early.txt p1e_fall 200e-9]] early_gap_ns
} -result -50.000

test early-2 {the smaller early gap is taken from either phase} -body {
    dict get [figures_of [record early2.txt p2_fall 60e-9 dac_fall 70e-9]] early_gap_ns
} -result 19.727

test level-1 {the lowest high level sets the ratio, whichever line has it} -body {
    dict get [figures_of [record level.txt p2_level 1.3 level 1.05]] boost_ratio
} -result 2.100

# With every line low for two cycles, phase 1 settles at the clock fall of cycle 2
# (21.005 us) and phase 2 at the rise of cycle 3 (25.005 us).
test settle-1 {lines at 60% for two cycles settle at the third cycle's end} -body {
    set figures [figures_of [record settle.txt cycles 7 low_cycles 2]]
    list [dict get $figures rail_settled_us] [dict get $figures nonoverlap_ns] [dict get $figures boost_ratio]
} -result {25.005 194.000 2.200}

test settle-2 {the latest line sets the settling time, an early line here} -body {
    dict get [figures_of [record late1.txt cycles 7 late {p1e_bst 3 p2_bst 1}]] rail_settled_us
} -result 29.005

test settle-3 {the latest line sets the settling time, a late line here} -body {
    dict get [figures_of [record late2.txt cycles 7 late {p1e_bst 1 p2_bst 3}]] rail_settled_us
} -result 33.005

test settle-4 {a line still moving at the end of the record fails} -body {
    figures_of [record moving.txt cycles 7 late {p2_bst 5}]
} -returnCodes error -match glob -result {p2_bst holds its final level for only 0 phase ends*}

# The 1.1 V p2_bst pulse is above half VDD for 5.5 ns more than its nominal length, and
# the edge samples of the record add up to 3.5 ns more.
test overlap-1 {a p2_bst pulse during the first phase 1 is counted as overlap} -body {
    set figures [figures_of [record overlap_start.txt cycles 7 low_cycles 2 startup_overlap 200e-9]]
    list [expr {abs([dict get $figures overlap_ns] - 204.0) < 5.0}] [dict get $figures nonoverlap_ns]
} -result {1 194.000}

test supply-1 {the supply current is the drawn current in uA} -body {
    dict get [figures_of [record supply.txt supply -1.2e-6]] supply_ua
} -result 1.200

test time-1 {run time and run time per clock period from the rusage report} -body {
    set path [file join $folder timed]
    file mkdir $path
    file copy -force [record timed.txt] [file join $path clockgen.txt]
    set handle [open [file join $path rusage.txt] w]
    puts $handle "Total analysis time (seconds) = 1.9\nTotal elapsed time (seconds) = 2.1 \n"
    close $handle
    clockgen::main $path
} -output "rail_settled_us = 9.005\noverlap_ns = 0\nsupply_ua = 0.75\nnonoverlap_ns = 194\nnonoverlap_max_ns = 244\nearly_gap_ns = 79.7273\ndecision_window_ns = 387\nboost_ratio = 2.2\nboost_peak_v = 1.25\nrun_time_s = 2.1\ncycle_time_s = 0.4\n"

test time-2 {a run without its rusage report fails} -body {
    set path [file join $folder untimed]
    file mkdir $path
    file copy -force [record untimed.txt] [file join $path clockgen.txt]
    clockgen::main $path
} -returnCodes error -match glob -result {no rusage report*}

test bad-1 {a missing record fails} -body {
    clockgen::main [file join $folder nowhere]
} -returnCodes error -match glob -result {no data file*}

test bad-2 {a garbled record fails} -body {
    set path [file join $folder garbled]
    file mkdir $path
    set handle [open [file join $path clockgen.txt] w]
    puts $handle "time v(vdd) v(clk)\n0 0.5 0\n1e-9 0.5 x"
    close $handle
    clockgen::main $path
} -returnCodes error -match glob -result {*is not a number}

test bad-3 {a record without a boosted line fails} -body {
    set path [file join $folder short]
    file mkdir $path
    set handle [open [file join $path clockgen.txt] w]
    puts $handle "time v(vdd) v(clk)\n0 0.5 0\n1e-9 0.5 0.5\n2e-9 0.5 0"
    close $handle
    clockgen::main $path
} -returnCodes error -match glob -result {no vector*}

test bad-4 {a record where a phase never rises fails} -body {
    figures_of [record silent.txt p2e_rise 9e-6 p2_rise 9e-6 dac_rise 9e-6]
} -returnCodes error -match glob -result {p2e_bst is not high at the end of the last phase}


test bad-5 {a NaN that ngspice wrote into a boosted line fails} -body {
    set data [waveform::read [record nan.txt]]
    dict set data v(p1_bst) [lreplace [dict get $data v(p1_bst)] 20 20 nan]
    clockgen::figures $data 0.5
} -returnCodes error -result {vector 'v(p1_bst)' holds 'nan'}

cleanupTests
