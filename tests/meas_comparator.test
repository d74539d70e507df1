# tests of the comparator bench measurement
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas comparator.tcl]

set folder [makeDirectory comparator_records]
set vdd 0.5
set period 8e-6

# Four decisions, the clock rising at 4 us + k period and falling 4.3 us later. The input
# difference for each decision is given in mV and q starts its 20 ns ramp to the answer
# at the given delay; a delay of {} leaves q where it was.
proc record {name splits delays} {
    global folder vdd period
    set rows {}
    set q 0.0
    set difference -0.001
    set t 0.0
    lappend rows [list 0.0 $vdd 0.0 $q $difference]
    foreach split $splits delay $delays k {0 1 2 3} {
        set rise [expr {4e-6 + $k * $period}]
        set fall [expr {$rise + 4.3e-6}]

        # the inputs move in the middle of the reset, well before the clock rises
        set move [expr {$rise - 2e-6}]
        lappend rows [list $move $vdd 0.0 $q $difference]
        set difference [expr {$split * 1e-3}]
        lappend rows [list [expr {$move + 10e-9}] $vdd 0.0 $q $difference]

        lappend rows [list $rise $vdd 0.0 $q $difference]
        lappend rows [list [expr {$rise + 10e-9}] $vdd $vdd $q $difference]
        if {$delay ne {}} {
            set answer [expr {$difference > 0 ? $vdd : 0.0}]
            set start [expr {$rise + 10e-9 + $delay * 1e-9}]
            lappend rows [list $start $vdd $vdd $q $difference]
            set q $answer
            lappend rows [list [expr {$start + 20e-9}] $vdd $vdd $q $difference]
        }
        lappend rows [list $fall $vdd $vdd $q $difference]
        lappend rows [list [expr {$fall + 10e-9}] $vdd 0.0 $q $difference]
    }
    lappend rows [list [expr {4 * $period + 4e-6}] $vdd 0.0 $q $difference]

    set handle [open [file join $folder $name] w]
    puts $handle "time v(vdd) v(cmp_clk) v(q) v(inp)"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle

    # inn is the reference node, so v(inn) is a column of zeros
    set data [waveform::read [file join $folder $name]]
    dict set data v(inn) [lrepeat [llength [dict get $data time]] 0.0]
    return $data
}

proc figures_of {data} {
    set result {}
    dict for {name value} [comparator::figures $data 0.5] {
        lappend result $name [format %.3f $value]
    }
    return $result
}

# The clock crosses half VDD 5 ns into its rise, q crosses 10% of its swing 18 ns into
# its 20 ns ramp, so each decision time is the delay plus 23 ns.
test decision-1 {the slowest decision of the last three, all right} -body {
    figures_of [record known.txt {1 -1 1 -1} {50 80 120 60}]
} -result {decision_ns 143.000 wrong_decisions 0.000 input_mv 1.000}

test decision-2 {the slowest decision is found first or last} -body {
    list [dict get [figures_of [record first.txt {1 -1 1 -1} {50 200 80 60}]] decision_ns] \
         [dict get [figures_of [record last.txt {1 -1 1 -1} {50 60 80 200}]] decision_ns]
} -result {223.000 223.000}

test decision-3 {the first decision is left out} -body {
    dict get [figures_of [record skipped.txt {1 -1 1 -1} {900 60 80 70}]] decision_ns
} -result 103.000

test sign-1 {q that does not follow a change of sign is one wrong decision} -body {
    dict get [figures_of [record stuck.txt {1 -1 1 -1} {50 60 {} 70}]] wrong_decisions
} -result 1.000

test sign-2 {q that answers the opposite sign throughout is wrong every time} -body {
    set data [record inverted.txt {1 -1 1 -1} {50 60 80 70}]
    set flipped {}
    foreach value [dict get $data v(inp)] {
        lappend flipped [expr {-$value}]
    }
    dict set data v(inp) $flipped
    dict get [figures_of $data] wrong_decisions
} -result 3.000

test input-1 {the smallest input difference is reported in mV} -body {
    dict get [figures_of [record small.txt {2 -0.5 1 -1} {50 60 80 70}]] input_mv
} -result 0.500

test bad-1 {a missing record fails} -body {
    comparator::main [file join $folder nowhere]
} -returnCodes error -match glob -result {no data file*}

test bad-2 {a garbled record fails} -body {
    set path [file join $folder garbled]
    file mkdir $path
    set handle [open [file join $path comparator.txt] w]
    puts $handle "time v(vdd) v(cmp_clk) v(q) v(inp) v(inn)\n0 0.5 0 0 0 0\n1e-9 0.5 0 0.0.1 0 0"
    close $handle
    comparator::main $path
} -returnCodes error -match glob -result {*not a number}

test bad-3 {a NaN that ngspice wrote into q fails} -body {
    set data [record nan.txt {1 -1 1 -1} {50 60 80 70}]
    dict set data v(q) [lreplace [dict get $data v(q)] 12 12 nan]
    comparator::figures $data 0.5
} -returnCodes error -match glob -result {*}

test bad-4 {a record with one decision after the first fails} -body {
    set data [record two.txt {1 -1 1 -1} {50 60 80 70}]
    set keep [lsearch -sorted -real -bisect [dict get $data time] 13e-6]
    foreach name [dict keys $data] {
        dict set data $name [lrange [dict get $data $name] 0 $keep]
    }
    comparator::figures $data 0.5
} -returnCodes error -match glob -result {*complete decisions*}

cleanupTests
