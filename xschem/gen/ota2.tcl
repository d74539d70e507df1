# ota2: ota1 at half width, current and Miller capacitor
set scale 0.5
set mirror_side 9.2
set miller_side 7.6

# Three of the four minus-side units sense first, which lifts the gain from about 25 dB
# to about 36 dB. ota1 keeps all four on ref, because the higher gain raised the first
# integrator's junction figure past its limit at ff_hot.
set minus_on_first 3
source [file join [file dirname [info script]] ota1.tcl]
