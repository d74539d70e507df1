# ota1 first layout, kit device generators and plain paint
drc off
units internal
snap internal
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) ota1

# geometry helpers, in um
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# Metal 1 pads run along the wire they sit on (h or v), so the one-sided enclosure rule holds.
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect v2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect v3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# floorplan
set gap 1.4
set channelTop -1.2
set pitch 0.8
set nets {vdd vbp vbpm ref gb x y first out ea g inn inp vbn}
set index 0
foreach net $nets {
    set track($net) [expr {$channelTop - 0.4 - $index * $pitch}]
    incr index
}
set channelBottom [expr {$channelTop - $pitch * [llength $nets]}]
set nTop [expr {$channelBottom - 1.2}]

# device placement
# The generators anchor a cell by its fixed box, so each one is moved to its place by its real bounding box.
proc fet {name type w l nf x y anchor ring} {
    global dev
    box 0 0 0 0
    set options [list w $w l $l nf $nf guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        topc 1 botc 1 $ring 100]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$options
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set height [expr {($y1 - $y0) / 200.0}]
    if {$anchor eq "bottom"} {
        move to [u $x] [u $y]
    } else {
        move to [u $x] [u [expr {$y - $height}]]
    }
    lassign [box values] x0 y0 x1 y1
    select clear
    set dev($name) [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
        $w $l $nf $type]
    return [expr {$x1 / 200.0}]
}

proc geometry {name} {
    global dev
    lassign $dev($name) x0 y0 x1 y1 w l nf
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $w $l $nf [expr {$l + 0.29}]]
}

proc column {name k} {
    lassign [geometry $name] cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

proc finger {name k} {
    lassign [geometry $name] cx cy w l nf pitch
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}]
}

proc gaterow {name side} {
    global dev
    lassign [geometry $name] cx cy w l nf pitch
    set offset [expr {[string match pfet* [lindex $dev($name) 7]] ? 0.32 : 0.275}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    return [expr {$cy + $sign * ($w / 2.0 + $offset)}]
}

proc ringrow {name side} {
    global dev
    lassign $dev($name) x0 y0 x1 y1
    return [expr {$side eq "top" ? $y1 - 0.265 : $y0 + 0.265}]
}

# metal 2 strap over the columns of one net, dy above the device center
proc strap {name dy columns} {
    lassign [geometry $name] cx cy
    set y [expr {$cy + $dy}]
    set xs {}
    foreach k $columns {
        lappend xs [column $name $k]
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.15}]
    foreach x $xs {
        via1 $x $y v
    }
    return $y
}

# join the gate contacts of fingers first..last on one side
proc gatebar {name side first last} {
    lassign [geometry $name] cx cy w l nf pitch
    set y [gaterow $name $side]
    rect m1 [expr {[finger $name $first] - $l / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {[finger $name $last] + $l / 2.0 - 0.02}] [expr {$y + 0.115}]
    return $y
}

# tie a finger's gate to the column beside it (dummies and the diode)
proc gatetie {name side k} {
    lassign [geometry $name] cx cy w l nf pitch
    set x [column $name $k]
    set y [gaterow $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.115}] [expr {$cy + $sign * ($w / 2.0 - 0.2)}] [expr {$x + 0.115}] [expr {$y + $sign * 0.115}]
    set inward [expr {$k == 0 ? 1 : ($k == $nf ? -1 : ($x < [finger $name 0] ? 1 : -1))}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + $inward * 0.45}] [expr {$y + 0.115}]
}

# An input pair dummy is kept as poly on field tied to its p-well, off the source column by
# the poly to diffusion spacing. A dummy finger's own diffusion column would be vss
# n-diffusion in an input's p-well, forward-biased by vcm.
proc fieldDummy {name k} {
    lassign [geometry $name] cx cy w l nf pitch
    flatten -doinplace $name
    set outward [expr {$k == 0 ? -1 : 1}]
    set xf [finger $name $k]
    set inner [expr {$xf - $outward * $l / 2.0}]
    set far [expr {[column $name [expr {$k == 0 ? 0 : $nf}]] + $outward * 0.16}]
    set reach [expr {$w / 2.0 + 0.45}]
    box [u [expr {min($inner, $far)}]] [u [expr {$cy - $reach}]] \
        [u [expr {max($inner, $far)}]] [u [expr {$cy + $reach}]]
    erase ndiff,ndiffc,nmoslvt,poly,polycont,locali,viali,metal1

    set xd [expr {$xf + $outward * 0.075}]
    rect poly [expr {$xd - $l / 2.0}] [expr {$cy - $w / 2.0 - 0.44}] [expr {$xd + $l / 2.0}] [expr {$cy + $w / 2.0 + 0.44}]
    set y [gaterow $name top]
    rect li [expr {$xd - 0.25}] [expr {$y - 0.085}] [expr {$xd + 0.25}] [expr {$y + 0.085}]
    rect pc [expr {$xd - 0.085}] [expr {$y - 0.085}] [expr {$xd + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$xd - 0.1}] $y [expr {$xd + 0.1}] [ringrow $name top]
}

# P row falls on metal 3, N row rises on metal 4, supplies leave on metal 3 away from the channel
# A fall that passes a track where a rise lands must stay 0.7 um clear of the landing, which is why
# MBR takes its body on the other side and M2a lifts its drain off a lengthened strap.
proc fall {x y net {fromMetal1 ""}} {
    global track
    if {$fromMetal1 ne ""} {via1 $x $y h}
    via2 $x $y
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via2 $x $track($net)
}

proc rise {x y net {fromMetal1 ""}} {
    global track
    if {$fromMetal1 ne ""} {via1 $x $y h}
    via2 $x $y
    via3 $x $y
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via3 $x $track($net)
    via2 $x $track($net)
}

# body ring to a strap of the same net, on metal 2
proc jumper {x ringY strapY} {
    via1 $x $ringY h
    rect m2 [expr {$x - 0.15}] $ringY [expr {$x + 0.15}] $strapY
}

proc supply {x y railY {fromMetal1 ""}} {
    if {$fromMetal1 ne ""} {via1 $x $y h}
    via2 $x $y
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $railY
    via2 $x $railY
}

# P row, bottoms on y = 0
set x 0.0
set x [expr {[fet M8 pfet_01v8_lvt 17.4 1 2 $x 0 bottom viagb] + $gap}]
set units {MA1 x MBF1 first MA2 x MBR ref MBF2 first MA3 x MBF3 first MA4 x}
foreach {unit body} $units {
    set x [expr {[fet $unit pfet_01v8_lvt 3.5 3 1 $x 0 bottom viagb] + $gap}]
}
set x [expr {[fet M34 pfet_01v8_lvt 3.75 0.5 8 $x 0 bottom viagb] + $gap}]
set x [expr {[fet M3r pfet_01v8_lvt 3.75 0.5 2 $x 0 bottom viagb] + $gap}]
set pRight [fet M10 pfet_01v8_lvt 17.4 1 18 $x 0 bottom viagb]
set pTop 0
foreach name [array names dev] {
    set pTop [expr {max($pTop, [lindex $dev($name) 3])}]
}
set vddRail [expr {$pTop + 1.0}]

# P row wiring
lassign [geometry M8] cx cy w
supply [column M8 1] [strap M8 [expr {$w / 2 - 1.0}] {1}] $vddRail
fall [column M8 2] [strap M8 -2.0 {0 2}] ref
fall [finger M8 0] [gatebar M8 bottom 0 1] vbp m1
fall [expr {$cx - 1.6}] [ringrow M8 bottom] ref m1

foreach {unit body} $units {
    lassign [geometry $unit] cx
    set drain [expr {[string match MA* $unit] ? "g" : "ea"}]
    supply [column $unit 0] [strap $unit 0.8 {0}] $vddRail
    fall [column $unit 1] [strap $unit -0.8 {1}] $drain
    fall $cx [gaterow $unit bottom] vbp m1
    set offset [expr {$unit eq "MBR" ? 0.8 : -1.2}]
    fall [expr {$cx + $offset}] [ringrow $unit bottom] $body m1
}

# mirror columns x first first x, common centroid
lassign [geometry M34] cx
supply [column M34 0] [strap M34 1.2 {0 2 4 6 8}] $vddRail
fall [column M34 7] [strap M34 0.0 {1 7}] x
fall [column M34 3] [strap M34 -1.2 {3 5}] first
fall [finger M34 5] [gatebar M34 bottom 0 7] vbpm m1
fall [expr {$cx - 2.4}] [ringrow M34 bottom] y m1

lassign [geometry M3r] cx
supply [column M3r 0] [strap M3r 1.2 {0 2}] $vddRail
gatebar M3r bottom 0 1
gatetie M3r bottom 1
fall [expr {[finger M3r 0] - 0.1}] [gaterow M3r bottom] vbpm m1
fall [expr {$cx + 1.2}] [ringrow M3r bottom] gb m1

lassign [geometry M10] cx cy w
supply [column M10 0] [strap M10 [expr {$w / 2 - 1.0}] {0 2 4 6 8 10 12 14 16 18}] $vddRail
fall [column M10 1] [strap M10 -2.0 {1 3 5 7 9 11 13 15 17}] out
fall [finger M10 4] [gatebar M10 bottom 0 17] vbp m1
fall [expr {$cx + 5.0}] [ringrow M10 bottom] first m1

# N row, tops on nTop; the isolated p-wells sit in one deep n-well
set x 0.0
set dnwStart [expr {[fet M56 nfet_01v8_lvt 12 2 8 $x $nTop top viagb] + 3.0}]
set islandTop [expr {$nTop - 2.4}]
set x [expr {$dnwStart + 2.0}]
set x [expr {[fet M7 nfet_01v8_lvt 1.725 1.5 2 $x $islandTop top viagt] + $gap}]
set x [expr {[fet M2a nfet_01v8_lvt 7 4 2 $x $islandTop top viagt] + $gap}]
set x [expr {[fet M1 nfet_01v8_lvt 7 4 2 $x $islandTop top viagt] + $gap}]
set x [expr {[fet M2b nfet_01v8_lvt 7 4 2 $x $islandTop top viagt] + $gap}]
set x [expr {[fet M1r nfet_01v8_lvt 7 4 1 $x $islandTop top viagt] + $gap}]
set x [fet M9 nfet_01v8_lvt 1.725 1.5 18 $x $islandTop top viagt]
set dnwEnd [expr {$x + 2.0}]
set nBottom 0
foreach name [array names dev] {
    set nBottom [expr {min($nBottom, [lindex $dev($name) 1])}]
}
set dnwBottom [expr {$nBottom - 2.0}]
set nRight $dnwEnd
set vssRail [expr {$dnwBottom - 1.4}]

# deep n-well, its n-well ring and fill with holes for the p-wells, tap to vdd
rect dnwell $dnwStart $dnwBottom $dnwEnd [expr {$nTop - 0.4}]
rect nwell [expr {$dnwStart - 0.4}] [expr {$dnwBottom - 0.4}] [expr {$dnwEnd + 0.4}] $nTop
foreach name {M7 M2a M1 M2b M1r M9} {
    lassign $dev($name) x0 y0 x1 y1
    box [u $x0] [u $y0] [u $x1] [u $y1]
    erase nwell
}
fieldDummy M2a 0
fieldDummy M2b 1
set tapY [expr {$nTop - 1.4}]
set tapLeft [expr {$dnwStart + 0.6}]
set tapRight [expr {$dnwEnd - 0.6}]
rect nsd $tapLeft [expr {$tapY - 0.21}] $tapRight [expr {$tapY + 0.21}]
rect nsc [expr {$tapLeft + 0.15}] [expr {$tapY - 0.085}] [expr {$tapRight - 0.15}] [expr {$tapY + 0.085}]
rect li [expr {$tapLeft + 0.05}] [expr {$tapY - 0.085}] [expr {$tapRight - 0.05}] [expr {$tapY + 0.085}]
rect mcon [expr {$tapLeft + 0.3}] [expr {$tapY - 0.085}] [expr {$tapRight - 0.3}] [expr {$tapY + 0.085}]
rect m1 [expr {$tapLeft + 0.2}] [expr {$tapY - 0.145}] [expr {$tapRight - 0.2}] [expr {$tapY + 0.145}]
rise [expr {$tapLeft + 0.6}] $tapY vdd m1

# N row wiring
# M5 and M6 share their sources, columns g ea ea g.
lassign [geometry M56] cx cy
supply [column M56 0] [strap M56 -4.0 {0 2 4 6 8}] $vssRail
rise [column M56 7] [strap M56 2.0 {1 7}] g
rise [column M56 3] [strap M56 0.0 {3 5}] ea
rise [finger M56 5] [gatebar M56 top 0 7] g m1
supply $cx [ringrow M56 bottom] $vssRail m1

lassign [geometry M7] cx
supply [column M7 1] [strap M7 -0.4 {1}] $vssRail
set refStrap [strap M7 0.4 {0 2}]
rise [column M7 0] $refStrap ref
rise [finger M7 0] [gatebar M7 top 0 1] vbn m1
jumper [column M7 2] [ringrow M7 top] $refStrap

# the input pair, inp outside with dummy poly, inn in the middle
# inn takes the middle well, where its vss column lies between two gates. An end column's
# field edge is a sidewall junction, and in inn's well vcm forward-biases it.
lassign [geometry M2a] cx
supply [column M2a 1] [strap M2a -2.0 {1}] $vssRail
set drainStrap [strap M2a 2.0 {2}]
rect m2 [expr {[column M2a 2] - 1.2}] [expr {$drainStrap - 0.15}] [column M2a 2] [expr {$drainStrap + 0.15}]
rise [expr {[column M2a 2] - 1.0}] $drainStrap first
rise [finger M2a 1] [gaterow M2a top] vbn m1
rise [expr {$cx - 2.0}] [ringrow M2a top] inp m1

lassign [geometry M1] cx
supply [column M1 1] [strap M1 -2.0 {1}] $vssRail
rise [column M1 0] [strap M1 2.0 {0 2}] x
rise [finger M1 1] [gatebar M1 top 0 1] vbn m1
rise [expr {$cx - 2.0}] [ringrow M1 top] inn m1

lassign [geometry M2b] cx
supply [column M2b 1] [strap M2b -2.0 {1}] $vssRail
rise [column M2b 0] [strap M2b 2.0 {0}] first
rise [finger M2b 0] [gaterow M2b top] vbn m1
rise [expr {$cx + 2.0}] [ringrow M2b top] inp m1

lassign [geometry M1r] cx
supply [column M1r 0] [strap M1r -2.0 {0}] $vssRail
rise [column M1r 1] [strap M1r 2.0 {1}] vbpm
rise $cx [gaterow M1r top] vbn m1
rise [expr {$cx - 1.2}] [ringrow M1r top] inp m1

lassign [geometry M9] cx
supply [column M9 1] [strap M9 -0.4 {1 3 5 7 9 11 13 15 17}] $vssRail
rise [column M9 0] [strap M9 0.4 {0 2 4 6 8 10 12 14 16 18}] out
rise [finger M9 4] [gatebar M9 top 0 17] vbn m1
rise [expr {$cx + 3.0}] [ringrow M9 top] first m1

# capacitors right of both rows, top plate on metal 4
set capX [expr {max($pRight, $nRight) + 3.0}]
set capY [expr {($track(x) + $track(out)) / 2.0}]
proc mim {name size x y top bottom} {
    global track
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set height [expr {($y1 - $y0) / 200.0}]
    move to [u $x] [u [expr {$y - $height / 2.0}]]
    lassign [box values] x0 y0 x1 y1
    select clear
    set left [expr {$x0 / 200.0}]
    set cx [expr {($x0 + $x1) / 400.0}]
    rect m3 [expr {$left - 1.2}] [expr {$track($bottom) - 0.2}] [expr {$left + 0.5}] [expr {$track($bottom) + 0.2}]
    via2 [expr {$left - 0.9}] $track($bottom)
    rect m4 [expr {$left - 2.4}] [expr {$track($top) - 0.2}] [expr {$cx - $size / 4.0}] [expr {$track($top) + 0.2}]
    via3 [expr {$left - 2.1}] $track($top)
    via2 [expr {$left - 2.1}] $track($top)
    set ends($bottom) [expr {$left - 0.6}]
    set ends($top) [expr {$left - 1.8}]
    return [list [expr {$x1 / 200.0}] [array get ends]]
}
lassign [mim Cm 16 $capX $capY x y] capRight cmEnds
lassign [mim Cc 14 [expr {$capRight + 4.0}] $capY out first] capRight ccEnds

# channel tracks, rails, strap resistors
set left -7.0
set right [expr {max($pRight, $nRight)}]
foreach net $nets {
    set end $right
    foreach {endNet x} [concat $cmEnds $ccEnds] {
        if {$endNet eq $net} {set end $x}
    }
    rect m2 $left [expr {$track($net) - 0.2}] $end [expr {$track($net) + 0.2}]
}
rect m2 $left [expr {$vddRail - 0.4}] $right [expr {$vddRail + 0.4}]
rect m2 $left [expr {$vssRail - 0.4}] $right [expr {$vssRail + 0.4}]
via2 -5.5 $track(vdd)
via2 -5.5 $vddRail
rect m3 -5.65 $track(vdd) -5.35 $vddRail

proc strapResistor {x from to} {
    global track
    via1 $x $track($from) h
    via1 $x $track($to) h
    rect m1 [expr {$x - 0.5}] $track($from) [expr {$x + 0.5}] $track($to)
    set middle [expr {($track($from) + $track($to)) / 2.0}]
    rect rm1 [expr {$x - 0.5}] [expr {$middle - 0.5}] [expr {$x + 0.5}] [expr {$middle + 0.5}]
}
strapResistor -2.0 ea y
strapResistor -4.0 gb g

# ports
proc pin {name x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c m2
    port make
}
foreach net {inp inn vbn vbp} {
    pin $net [expr {$left + 0.3}] $track($net)
}
pin out [expr {$left + 0.3}] $track(out)
pin vdd [expr {$left + 0.3}] $vddRail
pin vss [expr {$left + 0.3}] $vssRail

# write
select top cell
writeall force
gds write ota1
quit -noprompt
