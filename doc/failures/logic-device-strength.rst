0.5 V logic: standard devices too slow at 0.45 V and 0 C
=========================================================

At 0.45 V and 0 C the kit's standard-threshold and minimum-length devices are far into weak inversion, and gate
delays reached microseconds. Logic in the 0.5 V domain is drawn from nfet_01v8_lvt and pfet_01v8_lvt near 0.5 um
length, and every delay that must hold over corners comes from a copy of the vbn bias instead of a gate delay.
