# ota2: ota1 at half width, current and Miller capacitor
set scale 0.5
set mirror_side 9.2
set miller_side 7.6
source [file join [file dirname [info script]] ota1.tcl]
