# run time of a plain deck, from the rusage report it wrote in its run folder
source [file join [file dirname [info script]] modulator.tcl]

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : [info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {waveform::figure run_time_s [modulator::run_time [file join $folder rusage.txt]]} message]} {
    puts stderr "error: $message"
    exit 1
}
