# Waveform reading and crossing helpers shared by the measurement scripts.
# Data files come from ngspice's wrdata with wr_singlescale and wr_vecnames set.

namespace eval waveform {
    namespace export read column crossings sample figure fail
}

proc waveform::fail {message} {
    puts stderr "error: $message"
    exit 1
}

# columns of a wrdata file, as a dict of name -> list of numbers
proc waveform::read {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds fewer than two data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "$path has no header of vector names"
    }
    foreach name $names {
        dict set data $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row has [llength $fields] fields, the header names [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$path line $row: '$field' is not a number"
            }
            dict lappend data $name $field
        }
    }
    return $data
}

proc waveform::column {data name} {
    if {![dict exists $data $name]} {
        error "no vector '$name' in the data (has [join [dict keys $data] {, }])"
    }
    return [dict get $data $name]
}

# times where y crosses level, by linear interpolation; edge is rise, fall or either
proc waveform::crossings {times values level {edge either}} {
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not '$edge'"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set below_before [expr {$previous_y < $level}]
        set below_now [expr {$y < $level}]
        if {$below_before != $below_now} {
            set rising [expr {$below_before && !$below_now}]
            if {$edge eq "either" || ($edge eq "rise") == $rising} {
                set fraction [expr {($level - $previous_y) / double($y - $previous_y)}]
                lappend found [expr {$previous_t + $fraction * ($t - $previous_t)}]
            }
        }
        set previous_t $t
        set previous_y $y
    }
    return $found
}

# value of y at time at, by linear interpolation
proc waveform::sample {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($at - $t0) / double($t1 - $t0)}]
}

# one figure line as signoff reads it
proc waveform::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
