# transistor runs of a command bench: a deck with the header and netlist around it, run in its own folder
namespace eval runs {
    # Signoff hands a command bench the netlist of its drawn cell alone, so the undrawn
    # leaves are read from their xschem netlists, as signoff's schematic view of them is.
    variable leaves {bias ota2 comparator clockgen switch switch_wide trim levelshift}
}

# the deck's body between its title line and .end, with includes made absolute and $ROOT filled in,
# because ngspice runs in the step's own folder
proc runs::write_deck {deck folder overrides} {
    global env
    set handle [open $deck r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string trim [lindex $body end]] ni {.end}} {
        set body [lrange $body 0 end-1]
    }
    if {[llength $body] == 0} {
        error "$deck has no .end line"
    }
    set body [lrange $body 0 end-1]

    set resolved {}
    foreach line $body {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize $path]\""
        }
        lappend resolved [string map [list {$ROOT} [pwd]] $line]
    }

    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "* [file rootname [file tail $deck]] step ([file tail $folder])"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    foreach leaf $runs::leaves {
        set path [file normalize [file join build netlist $leaf.spice]]
        if {![file readable $path]} {
            error "no netlist of $leaf at $path"
        }
        puts $handle ".include \"$path\""
    }
    puts $handle [join $resolved "\n"]
    foreach {name value} $overrides {
        puts $handle ".param $name=$value"
    }
    puts $handle ".end"
    close $handle
}

# ngspice also exits non-zero on warnings, so its log decides
proc runs::check_log {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no ngspice log in $folder"
    }
    set handle [open $path r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small|simulation\(s\) aborted} $log line]} {
        error "ngspice failed in $folder: $line"
    }
}

proc runs::simulate {folder} {
    runs::simulate_together [list $folder]
}

# several runs at once, one ngspice process each
proc runs::simulate_together {folders} {
    set root [pwd]
    set channels {}
    foreach folder $folders {
        cd $folder
        lappend channels [open "|ngspice -b run.sp >& run.log" w]
        cd $root
    }
    foreach channel $channels {
        catch {close $channel}
    }
    foreach folder $folders {
        runs::check_log $folder
    }
}
