# tests of the trim charge measurement on the drawn first integrator
package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. meas trim_weight.tcl]]
set vdd 0.5
set period 7.8125e-6

# One run of the bench. p2 rises at (k + 1/2) period with 20 ns edges and falls 300 ns
# before the next cycle. From 200 ns after each rise x1 moves by the alternating DAC step
# plus charge trim steps of gain VDD/1248 each. While p2 is high x1 also carries a glitch
# that grows with the cycle and the charge, so a reading taken in phase 2 shows.
proc run {folder name args} {
    global vdd period
    set shape [dict merge [dict create charge 0.0 input_lsb 0.0 gain 1.0 cycles 6 \
        columns {time v(x1) v(p2) v(input)} garble 0] $args]
    dict with shape {}

    set lsb [expr {$gain * $vdd / 1248.0}]
    set input [expr {$vdd / 2.0 + $input_lsb * $vdd / 312.0}]
    set stop [expr {$cycles * $period}]
    set handle [open [file join $folder $name.txt] w]
    puts $handle [join $columns " "]
    for {set index 0} {$index * 10e-9 <= $stop} {incr index} {
        set t [expr {$index * 10e-9}]
        set x1 0.25
        set p2 0.0
        set glitch 0.0
        for {set k 0} {$k < $cycles} {incr k} {
            set rise [expr {($k + 0.5) * $period}]
            set fall [expr {($k + 1) * $period - 300e-9}]
            if {$t >= $rise + 200e-9} {
                set dac [expr {$k % 2 == 0 ? 0.0625 : -0.0625}]
                set x1 [expr {$x1 + $dac + $charge * $lsb}]
            }
            set high [expr {min(1.0, max(0.0, ($t - $rise) / 20e-9)) - min(1.0, max(0.0, ($t - $fall) / 20e-9))}]
            set p2 [expr {$p2 + $vdd * $high}]
            if {$high > 0.0} {
                set glitch [expr {0.3 + 0.001 * $k * ($charge + 1.0)}]
            }
        }
        set x1 [expr {$x1 + $glitch}]
        set row [list $t $x1 $p2 $input]
        if {$garble && $index == 100} {
            lset row 1 0.25x
        }
        set fields {}
        foreach column {time v(x1) v(p2) v(input)} value $row {
            if {$column in $columns} {
                lappend fields $value
            }
        }
        puts $handle [join $fields " "]
    }
    close $handle
}

# The five codes and the input step. charges maps a code to its charge in trim steps,
# default code - 32. The step run sits at code 32 with 8 trim steps at the input. With
# cancel each code's run also has 32 - code trim steps at the input, as in the bench.
proc bench {folder args} {
    set options [dict merge [dict create charges {} gain 1.0 step_gain 1.0 offset 0.0 step_lsb 8 cancel 0] $args]
    dict with options {}
    foreach code {0 31 32 33 63} {
        set charge [expr {[dict exists $charges $code] ? [dict get $charges $code] : $code - 32}]
        set input [expr {$cancel ? 32 - $code : 0}]
        run $folder trim_code$code charge [expr {$charge + $input + $offset}] input_lsb $input gain $gain
    }
    run $folder trim_step charge [expr {$step_lsb + $offset}] input_lsb $step_lsb gain $step_gain
    makeFile "Total elapsed time (seconds) = 6.4 \n" rusage.txt $folder
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

test trim-weight-1 {exact binary charges read no error} -setup {
    set folder [makeDirectory trim_exact]
    bench $folder
} -body {
    set output [exec tclsh $script $folder]
    list [format %.4f [figure $output trim_error_lsb]] [format %.4f [figure $output charge_code0_lsb]] \
        [format %.4f [figure $output charge_code33_lsb]] [format %.4f [figure $output charge_code63_lsb]] \
        [figure $output run_time_s]
} -result {0.0000 -32.0000 1.0000 31.0000 6.4}

test trim-weight-2 {bit 0 at 1.6 steps reads 0.6 at code 33, with code 32's own drift taken out} -setup {
    set folder [makeDirectory trim_heavy_bit0]
    bench $folder charges {31 -0.4 33 1.6 63 31.6} offset 0.7
} -body {
    set output [exec tclsh $script $folder]
    list [format %.4f [figure $output trim_error_lsb]] [format %.4f [figure $output charge_code33_lsb]] \
        [format %.4f [figure $output charge_code31_lsb]]
} -result {0.6000 1.6000 -0.4000}

test trim-weight-3 {trim plates twice as strong as the input read twice the charge} -setup {
    set folder [makeDirectory trim_double]
    bench $folder gain 2.0
} -body {
    set output [exec tclsh $script $folder]
    list [format %.4f [figure $output charge_code63_lsb]] [format %.4f [figure $output trim_error_lsb]]
} -result {62.0000 32.0000}

test trim-weight-4 {a common gain on input and trim reads no error} -setup {
    set folder [makeDirectory trim_common_gain]
    bench $folder gain 0.9 step_gain 0.9
} -body {
    format %.4f [figure [exec tclsh $script $folder] trim_error_lsb]
} -result 0.0000

test trim-weight-5 {trim charge of the wrong sign reads 64 steps at code 0} -setup {
    set folder [makeDirectory trim_sign]
    bench $folder charges {0 32 31 1 33 -1 63 -31}
} -body {
    set output [exec tclsh $script $folder]
    list [format %.4f [figure $output trim_error_lsb]] [format %.4f [figure $output charge_code63_lsb]]
} -result {64.0000 -31.0000}

test trim-weight-6 {the worst code wins in either order} -setup {
    set low [makeDirectory trim_worst_low]
    set high [makeDirectory trim_worst_high]
    bench $low charges {0 -32.3 63 31.1}
    bench $high charges {0 -32.1 63 31.3}
} -body {
    list [format %.4f [figure [exec tclsh $script $low] trim_error_lsb]] \
        [format %.4f [figure [exec tclsh $script $high] trim_error_lsb]]
} -result {0.3000 0.3000}

test trim-weight-7 {the input step is read from the record, not assumed} -setup {
    set folder [makeDirectory trim_step16]
    bench $folder step_lsb 16
} -body {
    format %.4f [figure [exec tclsh $script $folder] trim_error_lsb]
} -result 0.0000

test trim-weight-7b {runs whose input cancels their code read the code's own charge} -setup {
    set exact [makeDirectory trim_cancel_exact]
    set heavy [makeDirectory trim_cancel_heavy]
    bench $exact cancel 1
    bench $heavy cancel 1 charges {33 1.6} gain 1.1 step_gain 1.1
} -body {
    set output [exec tclsh $script $heavy]
    list [format %.4f [figure [exec tclsh $script $exact] trim_error_lsb]] \
        [format %.4f [figure $output charge_code33_lsb]] [format %.4f [figure $output charge_code0_lsb]]
} -result {0.0000 1.6000 -32.0000}

test trim-weight-8 {a folder without code 63's run fails} -setup {
    set folder [makeDirectory trim_missing]
    bench $folder
    file delete [file join $folder trim_code63.txt]
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no data file*trim_code63.txt*}

test trim-weight-9 {a field that is not a number fails} -setup {
    set folder [makeDirectory trim_garbled]
    bench $folder
    run $folder trim_code31 charge -1 garble 1
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*is not a number*}

test trim-weight-10 {a run without the input vector fails} -setup {
    set folder [makeDirectory trim_no_input]
    bench $folder
    run $folder trim_step charge 8 input_lsb 8 columns {time v(x1) v(p2)}
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*no vector 'v(input)'*}

test trim-weight-11 {a run too short for the drift fails} -setup {
    set folder [makeDirectory trim_short]
    bench $folder
    run $folder trim_code0 charge -32 cycles 5
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*p2 rises 5 times*}

test trim-weight-12 {a step run whose input did not move fails} -setup {
    set folder [makeDirectory trim_no_step]
    bench $folder step_lsb 0
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*input is 0 trim steps*}

test trim-weight-13 {an input step that leaves x1 still fails} -setup {
    set folder [makeDirectory trim_dead_input]
    bench $folder
    run $folder trim_step charge 0 input_lsb 8
} -body {
    exec tclsh $script $folder
} -returnCodes error -match glob -result {*input step moves x1 by*}

cleanupTests
