# ota1 device list; ota2 sources it with scale 0.5
if {![info exists scale]} {
    set scale 1
    set mirror_side 13.1
    set miller_side 10.8
}
proc w {width} {
    return [format %g [expr {$width * $::scale}]]
}

# minus-side error-amplifier units whose body is on first rather than ref
if {![info exists minus_on_first]} {
    set minus_on_first 0
}

note "Body-driven two-stage OTA: tail-less NMOS pair in deep n-well, enhanced body-driven PMOS mirror, Miller body-driven inverter"
note "The error amplifier holds x at ref, the trip point of a replica of the second stage, which is where first sits when out is near mid-rail. So the mirror drains match."
note "Cm ties y to x above about 100 kHz, so the inverting path sees a plain body-driven mirror near the loop crossover."
foreach {name dir} {inp in inn in out out vbn in vbp in vdd inout vss inout} {
    pin $name $dir
}

row "Input pair, deep n-well"
nmos M1 nfet_01v8_lvt [w 14] 4 x vbn vss inn "L=4 for gmb/gds of 33, body at vcm"
nmos M2 nfet_01v8_lvt [w 14] 4 first vbn vss inp "matches M1"

row "Enhanced mirror"
pmos M3 pfet_01v8_lvt [w 22] 0.5 x vbp vdd y "L=0.5: body pole near 4 MHz, 10x the density of L=1 at ss_cold"
pmos M4 pfet_01v8_lvt [w 22] 0.5 first vbp vdd y "matches M3"
cap Cm $mirror_side $mirror_side x y "350 fF in ota1, ties y to x at the loop crossover"

# Error amplifier from unit devices, so its two sides match at equal bodies
row "Error amplifier"
foreach index {1 2 3 4} {
    pmos MA$index pfet_01v8_lvt [w 3.5] 3 g vbp vdd x "plus side, unit, L=3 for an error-amplifier gain near 20"
}
foreach index {1 2 3 4} {
    if {$index <= $minus_on_first} {
        pmos MB$index pfet_01v8_lvt [w 3.5] 3 y vbp vdd first "minus side, unit on first, for DC gain"
    } else {
        pmos MB$index pfet_01v8_lvt [w 3.5] 3 y vbp vdd ref "minus side, unit"
    }
}
nmos M5 nfet_01v8_lvt [w 48] 2 g g vss vss "L=2 keeps the pole at g near 1 MHz; at L=8 it gave a 40 kHz ring"
nmos M6 nfet_01v8_lvt [w 48] 2 y g vss vss "matches M5"

# The replica is one unit of each second-stage device, so the ratio holds in spite of the kit's width bins
row "Trip-point replica"
nmos M7 nfet_01v8_lvt [w 3] 1 ref vbn vss ref "one unit of M9, deep n-well"
pmos M8 pfet_01v8_lvt [w 8.6] 0.5 ref vbp vdd ref "one unit of M10"

row "Second stage"
foreach index {1 2 3 4 5 6 7 8 9} {
    nmos M9_$index nfet_01v8_lvt [w 3] 1 out vbn vss first "unit, deep n-well, L=1 W=3 leaves the least offset over corners"
}
foreach index {1 2 3 4 5 6 7 8 9} {
    pmos M10_$index pfet_01v8_lvt [w 8.6] 0.5 out vbp vdd first "unit, L=0.5 keeps the body load on first near 90 fF"
}
cap Cc $miller_side $miller_side out first "Miller, 240 fF in ota1"
