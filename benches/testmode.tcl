# testmode bench: the test-mode run and the shorted normal-mode run side by side, a controller each
source [file join [file dirname [info script]] runs.tcl]
source [file join [file dirname [info script]] .. meas testmode.tcl]

proc main {} {
    global env
    set folder $env(SIGNOFF_DIR)

    set test_folder [file join $folder test_mode]
    set normal_folder [file join $folder normal_mode]
    runs::write_deck benches/testmode.sp $test_folder {input_fs 0.5 test_mode 1}
    runs::write_deck benches/testmode.sp $normal_folder {input_fs 0 test_mode 0}
    runs::simulate_together [list $test_folder $normal_folder]

    testmode::main $test_folder $normal_folder
}

if {[catch main message]} {
    waveform::fail $message
}
