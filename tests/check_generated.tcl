#!/usr/bin/env tclsh
# Generated schematics equal what their generators write now
set root [file normalize [file join [file dirname [info script]] ..]]
proc contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set passed 0
set failed 0

# generator, and the file it writes beside itself
set generated {
    xschem/trim_gen.tcl trim.sch
}

foreach {generator output} $generated {
    set work [file join $root build tests generated [file rootname [file tail $generator]]]
    file delete -force $work
    file mkdir $work
    file copy [file join $root $generator] $work
    if {[catch {exec tclsh [file join $work [file tail $generator]] 2>@1} message]} {
        puts "FAIL $generator: $message"
        incr failed
        continue
    }
    set fresh [file join $work $output]
    set committed [file join $root [file dirname $generator] $output]
    if {![file exists $fresh] || ![file exists $committed]} {
        puts "FAIL $generator wrote no $output, or none is committed"
        incr failed
        continue
    }
    set new [contents $fresh]
    set old [contents $committed]
    if {$new eq $old} {
        puts "ok   $committed equals its generator's output"
        incr passed
    } else {
        puts "FAIL $committed differs from what $generator writes"
        incr failed
    }
}

# schematics typed out from device lists
foreach cellfile [lsort [glob -nocomplain [file join $root xschem gen *.tcl]]] {
    set cell [file rootname [file tail $cellfile]]
    if {$cell in {schgen lib}} {
        continue
    }
    set work [file join $root build tests generated schgen]
    file mkdir $work
    set fresh [file join $work $cell.sch]
    set committed [file join $root xschem $cell.sch]
    if {[catch {exec tclsh [file join $root xschem gen schgen.tcl] $cellfile $fresh 2>@1} message]} {
        puts "FAIL schgen on $cell: $message"
        incr failed
        continue
    }
    if {![file exists $committed]} {
        puts "FAIL no committed xschem/$cell.sch for gen/$cell.tcl"
        incr failed
        continue
    }
    set new [contents $fresh]
    set old [contents $committed]
    if {$new eq $old} {
        puts "ok   xschem/$cell.sch equals what gen/schgen.tcl writes from gen/$cell.tcl"
        incr passed
    } else {
        puts "FAIL xschem/$cell.sch differs from what gen/schgen.tcl writes from gen/$cell.tcl"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
