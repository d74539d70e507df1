# tests of the stability bench measurement
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas stability.tcl]

set script [file join [file dirname [info script]] .. meas stability.tcl]
set pi [expr {acos(-1)}]

# T(f) = gain / ((1 + jf/f1)(1 + jf/f2)) as real and imaginary parts
proc two_pole {gain f1 f2 f} {
    set a [expr {$f / $f1}]
    set b [expr {$f / $f2}]
    set denominator_re [expr {1.0 - $a * $b}]
    set denominator_im [expr {$a + $b}]
    set scale [expr {$gain / ($denominator_re ** 2 + $denominator_im ** 2)}]
    return [list [expr {$scale * $denominator_re}] [expr {-$scale * $denominator_im}]]
}

# Exact crossover and margin of the same loop: bisection on |T| = 1 in log frequency.
proc two_pole_margin {gain f1 f2} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $f1) ** 2) * (1 + ($middle / $f2) ** 2))}]
        if {$magnitude > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set degrees [expr {180.0 / acos(-1)}]
    return [list $low [expr {180.0 - $degrees * (atan($low / $f1) + atan($low / $f2))}]]
}

# A record in the bench's layout: every loop and OTA response on one frequency grid,
# 20 points a decade from 1 Hz to 100 MHz. Each response is {gain f1 f2}, or a
# list of explicit {re im} pairs.
proc record {folder responses} {
    file mkdir $folder
    set names {first1 first2 second1 second2 mirror_first1 mirror_first2 mirror_second1 mirror_second2 ota1 ota2
               replica_first1 replica_first2}
    set handle [open [file join $folder stability.txt] w]
    set header frequency
    foreach name $names {
        append header " re_$name im_$name"
    }
    puts $handle $header
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        set row [format %.9e $f]
        foreach name $names {
            lassign [dict get $responses $name] gain f1 f2
            lassign [two_pole $gain $f1 $f2 $f] re im
            append row [format " %.9e %.9e" $re $im]
        }
        puts $handle $row
    }
    close $handle
    set handle [open [file join $folder rusage.txt] w]
    puts $handle "Total elapsed time (seconds) = 2.5"
    close $handle
}

# loops with margins near 82, 58 and 25 degrees, and two that never reach 1
set wide {300 1e3 2e6}
set middle {300 1e3 4e5}
set narrow {1000 1e3 2e5}
set low {0.3 1e3 2e6}
set lower {0.1 1e3 2e6}

proc typical {} {
    global wide middle low lower
    return [dict create first1 $wide first2 $wide second1 $wide second2 $wide \
        mirror_first1 $wide mirror_first2 $wide mirror_second1 $wide mirror_second2 $wide \
        ota1 $middle ota2 $middle replica_first1 $low replica_first2 $lower]
}

proc figures_in {folder} {
    set result {}
    foreach line [split [exec tclsh $::script $folder] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

test margin-1 {a two-pole loop's crossover and margin match the exact ones} -body {
    lassign $middle gain f1 f2
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set index 0} {$index <= 160} {incr index} {
        set f [expr {10.0 ** ($index / 20.0)}]
        lassign [two_pole $gain $f1 $f2 $f] re im
        lappend frequencies $f
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    set folder [makeDirectory margin_one]
    record $folder [dict replace [typical] first1 $middle]
    lassign [stability::response [waveform::read [file join $folder stability.txt]] first1] magnitudes phases
    lassign [stability::margin $frequencies $magnitudes $phases] gain_db crossing margin
    lassign [two_pole_margin $gain $f1 $f2] exact_crossing exact_margin
    list [format %.2f $gain_db] [expr {abs($crossing / $exact_crossing - 1) < 0.01}] \
        [expr {abs($margin - $exact_margin) < 0.3}] [format %.0f $exact_margin]
} -result {49.54 1 1 58}

test margin-2 {the third figure of a narrow loop is its small margin, not 180 minus it} -body {
    set folder [makeDirectory margin_two]
    record $folder [dict replace [typical] mirror_second2 $narrow]
    set figures [figures_in $folder]
    lassign [two_pole_margin {*}$narrow] crossing exact
    list [expr {abs([dict get $figures pm_mirror_second2_deg] - $exact) < 0.3}] \
        [expr {abs([dict get $figures pm_mirror_deg] - $exact) < 0.3}] [format %.0f $exact]
} -result {1 1 25}

test worst-1 {the worse phase is taken whichever phase holds it} -body {
    set first [makeDirectory worst_first]
    record $first [dict replace [typical] first1 $middle second2 $narrow]
    set second [makeDirectory worst_second]
    record $second [dict replace [typical] first2 $middle second1 $narrow]
    set a [figures_in $first]
    set b [figures_in $second]
    lassign [two_pole_margin {*}$middle] crossing middle_margin
    lassign [two_pole_margin {*}$narrow] crossing narrow_margin
    list [expr {abs([dict get $a pm_integrator1_deg] - $middle_margin) < 0.3}] \
        [expr {abs([dict get $b pm_integrator1_deg] - $middle_margin) < 0.3}] \
        [expr {abs([dict get $a pm_integrator2_deg] - $narrow_margin) < 0.3}] \
        [expr {abs([dict get $b pm_integrator2_deg] - $narrow_margin) < 0.3}]
} -result {1 1 1 1}

test worst-2 {the worse mirror loop is taken in both orders} -body {
    set first [makeDirectory mirror_first]
    record $first [dict replace [typical] mirror_first1 $narrow]
    set second [makeDirectory mirror_second]
    record $second [dict replace [typical] mirror_second1 $narrow]
    lassign [two_pole_margin {*}$narrow] crossing exact
    list [expr {abs([dict get [figures_in $first] pm_mirror_deg] - $exact) < 0.3}] \
        [expr {abs([dict get [figures_in $second] pm_mirror_deg] - $exact) < 0.3}]
} -result {1 1}

test figures-1 {crossover in kHz, peak gain in dB and run time} -body {
    set folder [makeDirectory figures]
    record $folder [typical]
    set figures [figures_in $folder]
    lassign [two_pole_margin {*}$middle] crossing margin
    list [expr {abs([dict get $figures gbw_ota1_khz] / ($crossing / 1e3) - 1) < 0.01}] \
        [format %.1f [dict get $figures gain_ota1_db]] [dict get $figures run_time_s]
} -result {1 49.5 2.5}

test dc-gain-1 {the low-frequency gain of each OTA in dB, at 150 and 300} -body {
    set folder [makeDirectory dc_gain]
    record $folder [dict replace [typical] ota1 {150 1e3 4e5}]
    set figures [figures_in $folder]
    list [format %.2f [dict get $figures dc_gain_ota1_db]] [format %.2f [dict get $figures dc_gain_ota2_db]]
} -result {43.52 49.54}

test dc-gain-2 {an OTA response of the wrong sign fails with no figure} -body {
    set folder [makeDirectory dc_gain_sign]
    record $folder [dict replace [typical] ota1 {-300 1e3 4e5}]
    list [catch {exec tclsh $script $folder} message] [regexp {dc_gain_\w+ =} $message] \
        [regexp {sign is wrong} $message]
} -result {1 0 1}

test dc-gain-3 {a record without the ota1 columns fails} -body {
    set folder [makeDirectory dc_gain_missing]
    record $folder [typical]
    set path [file join $folder stability.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set kept {}
    foreach line $lines {
        lappend kept [lreplace $line 17 18]
    }
    set handle [open $path w]
    puts $handle [join $kept "\n"]
    close $handle
    list [catch {exec tclsh $script $folder} message] [regexp {gain_\w+ =} $message] \
        [regexp {re_ota1} $message]
} -result {1 0 1}

test replica-1 {a replica loop below 1 gives its peak and leaves the mirror margin alone} -body {
    set first [makeDirectory replica_below]
    record $first [typical]
    set second [makeDirectory replica_below_swapped]
    record $second [dict replace [typical] replica_first1 $lower replica_first2 $low]
    set a [figures_in $first]
    set b [figures_in $second]
    lassign [two_pole_margin {*}$wide] crossing exact
    list [format %.2f [dict get $a replica_peak_db]] [format %.2f [dict get $b replica_peak_db]] \
        [expr {abs([dict get $a pm_mirror_deg] - $exact) < 0.3}] [dict exists $a pm_replica_first1_deg] \
        [format %.2f [dict get $a loop_gain_replica_first2_db]]
} -result {-10.46 -10.46 1 0 -20.00}

test replica-2 {a replica loop that crosses 1 sets the mirror margin, in either phase} -body {
    set first [makeDirectory replica_crossing]
    record $first [dict replace [typical] replica_first1 $narrow]
    set second [makeDirectory replica_crossing_swapped]
    record $second [dict replace [typical] replica_first2 $narrow]
    set a [figures_in $first]
    set b [figures_in $second]
    lassign [two_pole_margin {*}$narrow] crossing exact
    list [expr {abs([dict get $a pm_mirror_deg] - $exact) < 0.3}] \
        [expr {abs([dict get $b pm_mirror_deg] - $exact) < 0.3}] \
        [expr {abs([dict get $a pm_replica_first1_deg] - $exact) < 0.3}] \
        [format %.1f [dict get $b replica_peak_db]]
} -result {1 1 1 60.0}

test replica-3 {a record without the replica columns fails} -body {
    set folder [makeDirectory replica_missing]
    record $folder [typical]
    set path [file join $folder stability.txt]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set kept {}
    foreach line $lines {
        lappend kept [lrange $line 0 20]
    }
    set handle [open $path w]
    puts $handle [join $kept "\n"]
    close $handle
    list [catch {exec tclsh $script $folder} message] [regexp {pm_mirror_deg =} $message] \
        [regexp {re_replica_first1} $message]
} -result {1 0 1}

test fail-1 {a loop whose gain never reaches 1 fails with no figure} -body {
    set folder [makeDirectory no_crossing]
    record $folder [dict replace [typical] second1 {0.5 1e3 2e6}]
    list [catch {exec tclsh $script $folder} message] [regexp {pm_\w+ =} $message] \
        [regexp {no crossover} $message]
} -result {1 0 1}

test fail-2 {a loop still above 1 at the top of the sweep fails} -body {
    set folder [makeDirectory no_fall]
    record $folder [dict replace [typical] mirror_first2 {1e9 1e3 1e9}]
    list [catch {exec tclsh $script $folder} message] [regexp {pm_\w+ =} $message]
} -result {1 0}

test fail-3 {a garbled line fails} -body {
    set folder [makeDirectory garbled]
    record $folder [typical]
    set path [file join $folder stability.txt]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    lset lines 40 [lreplace [lindex $lines 40] 3 3 0.12.3x]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    list [catch {exec tclsh $script $folder} message] [regexp {pm_\w+ =} $message]
} -result {1 0}

test fail-4 {a nan from a failed run fails} -body {
    set folder [makeDirectory with_nan]
    record $folder [typical]
    set path [file join $folder stability.txt]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set fields [lindex $lines 20]
    lset lines 20 [lreplace $fields 5 5 nan]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    list [catch {exec tclsh $script $folder} message] [regexp {pm_\w+ =} $message]
} -result {1 0}

test fail-5 {a missing record fails} -body {
    set folder [makeDirectory empty]
    list [catch {exec tclsh $script $folder} message] [regexp {no data file} $message]
} -result {1 1}

cleanupTests
