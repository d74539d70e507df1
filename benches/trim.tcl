# trim bench: a test-mode run at code 32, the trim procedure, then a dc run at the chosen code
source [file join [file dirname [info script]] .. meas modulator.tcl]

# the dc deck with models, cells and parameter overrides around it
proc write_deck {folder overrides} {
    global env
    set handle [open benches/dc.sp r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body [lrange $lines 1 end]
    while {[llength $body] > 0 && [string trim [lindex $body end]] ni {.end}} {
        set body [lrange $body 0 end-1]
    }
    set body [lrange $body 0 end-1]

    # includes by absolute path, because ngspice runs in the step's own folder
    set resolved {}
    foreach line $body {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize $path]\""
        }
        lappend resolved $line
    }
    set body $resolved

    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "* blendsm trim step ([file tail $folder])"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    puts $handle [join $body "\n"]
    foreach {name value} $overrides {
        puts $handle ".param $name=$value"
    }
    puts $handle ".end"
    close $handle
}

proc simulate {folder} {
    if {[catch {exec ngspice -b run.sp > [file join $folder run.log] 2>@1} message]} {
        # ngspice also exits non-zero on warnings; the log decides
    }
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small|simulation\(s\) aborted} $log line]} {
        error "ngspice failed in $folder: $line"
    }
}

# counts and corrected offset of one run, against a mid-rail input
proc measure {folder} {
    set data [waveform::read [file join $folder dc.txt]]
    set times [waveform::column $data time]
    set clock [waveform::column $data v(clk)]
    set bit [waveform::column $data v(bit)]
    set x1 [waveform::column $data v(xdut.x1)]
    set vdd [lindex [waveform::column $data v(vdd)] end]

    lassign [modulator::clock_edges $times $clock $vdd] rising falling
    set ends [modulator::phase1_ends $rising $falling]
    set first $modulator::settling_cycles
    set count $modulator::counted_cycles
    set ones [modulator::count_ones $times $bit $rising $vdd $first $count]
    set x1_start [modulator::phase1_value $times $x1 $rising $ends $first]
    set x1_end [modulator::phase1_value $times $x1 $rising $ends [expr {$first + $count}]]
    set corrected [modulator::corrected_count $ones $x1_start $x1_end $vdd]
    set offset [modulator::density_offset_pct $corrected $count [expr {$vdd / 2.0}] $vdd]
    return [list $ones $offset [modulator::run_time [file join $folder rusage.txt]]]
}

proc main {} {
    global env
    set folder $env(SIGNOFF_DIR)
    set root [pwd]

    # test mode with the input pin far from mid-rail, so a missing internal short shows
    set test_folder [file join $folder test_mode]
    write_deck $test_folder {input_fs 0.5 test_mode 1 code 32}
    cd $test_folder
    simulate $test_folder
    cd $root
    lassign [measure $test_folder] test_count untrimmed test_time

    set code [string trim [exec python3 trim/trim.py $test_count]]

    # normal mode, input at mid-rail, chosen code
    set dc_folder [file join $folder trimmed]
    write_deck $dc_folder [list input_fs 0 test_mode 0 code $code]
    cd $dc_folder
    simulate $dc_folder
    cd $root
    lassign [measure $dc_folder] dc_count trimmed dc_time

    waveform::figure test_count $test_count
    waveform::figure trim_code $code
    waveform::figure offset_untrimmed_pct [expr {abs($untrimmed)}]
    waveform::figure offset_trimmed_pct [expr {abs($trimmed)}]
    waveform::figure run_time_s [expr {$test_time + $dc_time}]
}

if {[catch main message]} {
    waveform::fail $message
}
