# integrator1 layout: ota1 as a subcell, one MIM unit array, trim logic and switches
drc off
units internal
snap internal
cd build/layout

# ota1 comes in from its GDS before any device is made, because the generators name their
# cells in a fixed order and would otherwise reuse the names of ota1's own devices
gds read ota1.gds
file delete -force integrator1.mag
load integrator1

# geometry helpers, in um
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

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

proc via4 {x y} {
    rect m4 [expr {$x - 0.65}] [expr {$y - 0.65}] [expr {$x + 0.65}] [expr {$y + 0.65}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect v4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Capacitor array
# One 1 x 1 um unit on a 2.5 um pitch in both directions, so that every unit sees the same
# neighbours and any two bottom plates may differ (1.2 um between plates). Inner rows from the
# bottom: Cf1 12, Cs1 3, trim 2, Cs1 3, Cf1 12, so Cs1, Cf1 and the trim share one centroid.
# A ring of dummy units, top and bottom tied to vss, surrounds the 52 x 32 inner units.
set pitch 2.5
set innerColumns 52
set innerRows 32
set lastColumn [expr {$innerColumns + 1}]
set lastRow [expr {$innerRows + 1}]

proc unitX {j} {global pitch; return [expr {$j * $pitch}]}
proc unitY {i} {global pitch; return [expr {$i * $pitch}]}

proc unit {i j} {
    set x [unitX $j]
    set y [unitY $i]
    rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
    rect mimcc [expr {$x + 0.34}] [expr {$y + 0.34}] [expr {$x + 0.66}] [expr {$y + 0.66}]
}

# bottom plate of units j0..j1 in row i on metal 3, their contacts joined on metal 4
proc plate {i j0 j1} {
    rect m3 [expr {[unitX $j0] - 0.14}] [expr {[unitY $i] - 0.14}] \
        [expr {[unitX $j1] + 1.14}] [expr {[unitY $i] + 1.14}]
}
# The top-plate line is kept narrow, because where it crosses the plate between units it
# adds to every unit in parallel (0.27 fF a unit at 1.3 um, about a tenth of the unit).
proc topStrip {i j0 j1} {
    rect m4 [expr {[unitX $j0] + 0.5 - 0.2}] [expr {[unitY $i] + 0.5 - 0.2}] \
        [expr {[unitX $j1] + 0.5 + 0.2}] [expr {[unitY $i] + 0.5 + 0.2}]
}
# gap right of unit j in row i, where a via may sit on the plate
proc gapX {j} {return [expr {[unitX $j] + 1.75}]}
proc rowY {i} {return [expr {[unitY $i] + 0.5}]}

# inner rows: {first last bottom-plate top-plate} segments in inner columns, "-" for
# slots left empty
set cf1 [list [list 0 51 x1 sum]]
set cs1 [list [list 0 51 bottom top]]
set rows {}
for {set r 0} {$r < 12} {incr r} {lappend rows $cf1}
for {set r 0} {$r < 3} {incr r} {lappend rows $cs1}
lappend rows {{0 0 - -} {1 1 plate0 top} {2 3 plate1 top} {4 11 plate3 top} {12 43 plate_fixed top}
    {44 51 vss vss}}
lappend rows {{0 3 plate2 top} {4 19 plate4 top} {20 51 plate5 top}}
for {set r 0} {$r < 3} {incr r} {lappend rows $cs1}
for {set r 0} {$r < 12} {incr r} {lappend rows $cf1}

set holes {}
for {set r 0} {$r < $innerRows} {incr r} {
    foreach segment [lindex $rows $r] {
        lassign $segment c0 c1 bottom
        if {$bottom eq "-"} {
            for {set c $c0} {$c <= $c1} {incr c} {lappend holes [list [expr {$r + 1}] [expr {$c + 1}]]}
        }
    }
}

for {set i 0} {$i <= $lastRow} {incr i} {
    for {set j 0} {$j <= $lastColumn} {incr j} {
        if {[list $i $j] ni $holes} {unit $i $j}
    }
}

# dummy ring: one plate and one metal-4 strip around, tied together at the corners
plate 0 0 $lastColumn
plate $lastRow 0 $lastColumn
rect m3 [expr {-0.14}] [expr {-0.14}] 1.14 [expr {[unitY $lastRow] + 1.14}]
rect m3 [expr {[unitX $lastColumn] - 0.14}] [expr {-0.14}] [expr {[unitX $lastColumn] + 1.14}] [expr {[unitY $lastRow] + 1.14}]
topStrip 0 0 $lastColumn
topStrip $lastRow 0 $lastColumn
rect m4 0.3 0.3 0.7 [expr {[rowY $lastRow] + 0.2}]
rect m4 [expr {[unitX $lastColumn] + 0.3}] 0.3 [expr {[unitX $lastColumn] + 0.7}] [expr {[rowY $lastRow] + 0.2}]
foreach j [list 0 [expr {$lastColumn - 1}]] {
    via3 [gapX $j] [rowY 0]
    via3 [gapX $j] [rowY $lastRow]
}

# plate0's unit starts the trim row, and the slot on its left stays empty, so that its
# plate can reach into the gap for a via with no other unit's MIM within 1.34 um
# (capm.11). Units on plate0's net in that place would couple it to top through the top
# plates around them. The eight spare units at the row's end are tied to the ring.
set count [dict create]
set plateColumns [dict create]
set topRows [dict create]
set topSpan [dict create]
for {set r 0} {$r < $innerRows} {incr r} {
    set i [expr {$r + 1}]
    set previous ""
    set previousTop ""
    foreach segment [lindex $rows $r] {
        lassign $segment c0 c1 bottom top
        set j0 [expr {$c0 + 1}]
        set j1 [expr {$c1 + 1}]
        if {$bottom eq "-"} {
            set previous -
            set previousTop -
            continue
        }
        if {$bottom ne $previous} {set start $j0}
        if {$top ne $previousTop} {set topStart $j0}
        set previous $bottom
        set previousTop $top
        plate $i $start $j1
        topStrip $i $topStart $j1
        dict set topSpan "$top $i" [list $topStart $j1]
        set ties {}
        if {$top eq $bottom} {
            set ties [list [expr {$j1 - 2}] [expr {$j1 - 1}]]
            foreach j $ties {via3 [gapX $j] [rowY $i]}
        } else {
            dict incr count "$top $bottom" [expr {$j1 - $j0 + 1}]
            dict lappend topRows $top $i
        }
        for {set j $start} {$j < $j1} {incr j} {
            if {$j ni $ties} {dict lappend plateColumns $bottom [list $i $j]}
        }
        if {$start == $j1 && $top ne $bottom} {
            set slot [expr {$j1 - 1}]
            if {[list $i $slot] ni $holes} {error "the one unit of $bottom has no empty slot on its left"}
            rect m3 [expr {[gapX $slot] - 0.17}] [expr {[rowY $i] - 0.17}] [unitX $j1] [expr {[rowY $i] + 0.17}]
            dict lappend plateColumns $bottom [list $i $slot]
        }
        if {$bottom eq "vss" && $j1 == $lastColumn - 1} {
            rect m3 [expr {[unitX $j1] + 1.0}] [expr {[unitY $i] - 0.14}] \
                [expr {[unitX $lastColumn]}] [expr {[unitY $i] + 1.14}]
        }
    }
}
puts "units: $count"
set trimUnits 0
foreach {key units} $count {
    if {[string match "top plate*" $key]} {incr trimUnits $units}
}
if {[dict get $count "sum x1"] != 1248 || [dict get $count "top bottom"] != 312 || $trimUnits != 95} {
    error "unit counts differ from the schematic: $count"
}

# Bottom plates leave on metal 2 under the array, one column gap a net, and top plates on
# metal 5 over it, so neither passes beside the other's plate outside the array.
set exitY -2.0

# Channel
# One metal-2 lane a net (or a few local nets in turn). top and sum sit next to the array
# between quiet lanes (vss, vcm, vdd); the bottom plate is ten lanes away and the boosted
# gates take the lowest lane, so their risers from the switches never pass top or sum.
# The trim plates sit above the switch lanes, so the plates' falls from the array only
# need to clear the two top-plate switches.
set lanes {
    vss top vcm sum vdd x1
    plate_fixed plate0 plate1 plate2 plate3 plate4 plate5
    bottom vin vref vbn vbp p2_bar
    {p2 t0 t1 t2 t3 t4 t5}
    {select_bar0 select_bar1 select_bar2 select_bar3 select_bar4 select_bar5}
    {stack0 stack1 stack2 stack3 stack4 stack5}
    {p1e_bst p2e_bst p1in_bst p1ref_bst dhi_bst dlo_bst rst_bst}
}
set channelTop -3.6
set lanePitch 0.8
set index 0
foreach lane $lanes {
    foreach net $lane {
        set laneOf($net) $index
        set laneY($net) [expr {$channelTop - $index * $lanePitch}]
    }
    incr index
}
set channelBottom [expr {$channelTop - ($index - 1) * $lanePitch}]

# every lane landing, for the lane extents and the clearance of falls
set landings {}
proc land {net x} {
    global landings laneY
    lappend landings [list $net $x]
    via2 $x $laneY($net)
}

# risers climb on metal 4 from the device row, falls drop on metal 3 from above
set risers {}
proc rise {x y net {fromMetal1 ""}} {
    global laneY laneOf risers
    if {$fromMetal1 ne ""} {via1 $x $y h}
    via2 $x $y
    via3 $x $y
    rect m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $laneY($net)
    via3 $x $laneY($net)
    land $net $x
    lappend risers [list $x $laneOf($net)]
}

set falls {}
proc fall {x y net} {
    global laneY falls
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $laneY($net)
    land $net $x
    lappend falls $x
}

# a fall's place: the candidate nearest the first that clears every other fall and every
# riser that lands at or above its lane
proc clearX {net candidates} {
    global risers falls laneOf
    foreach x $candidates {
        set ok 1
        foreach other $falls {
            if {abs($other - $x) < 0.9} {set ok 0}
        }
        foreach riser $risers {
            lassign $riser rx lane
            if {$lane <= $laneOf($net) && abs($rx - $x) < 0.9} {set ok 0}
        }
        if {$ok} {return $x}
    }
    error "no clear place for the fall of $net"
}

# Device row under the channel
# Each device has its own guard ring. Signal terminals climb to their lanes (source column
# 1.7 um left of the gate, drain column 0.85 um right), supply terminals and rings drop on
# metal 3 to the vdd and vss rails under the row.
proc fet {name type w l x y} {
    global dev
    box 0 0 0 0
    set options [list w $w l $l nf 1 guard 1 full_metal 1 viasrc 100 viadrn 100 viagate 100 \
        topc 1 botc 1 viagb 100]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$options
    select cell $name
    move to [u $x] [u $y]
    lassign [box values] x0 y0 x1 y1
    select clear
    set dev($name) [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
        $w $l $type]
    return [expr {$x1 / 200.0}]
}

set maxHeight 10.3
set deviceTop [expr {$channelBottom - 1.4}]
set deviceBottom [expr {$deviceTop - $maxHeight}]
set vddRail [expr {$deviceBottom - 1.6}]
set vssRail [expr {$deviceBottom - 3.0}]
set supplyRail(vdd) $vddRail
set supplyRail(vss) $vssRail

proc drop {x y net} {
    global supplyRail
    via2 $x $y
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $supplyRail($net)
    via2 $x $supplyRail($net)
}

proc wire {name type w l a gate b left} {
    global dev deviceBottom
    set right [fet $name $type $w $l $left $deviceBottom]
    lassign $dev($name) x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set half [expr {($l + 0.29) / 2.0}]
    set body [expr {[string match pfet* $type] ? "vdd" : "vss"}]
    set gateOffset [expr {[string match pfet* $type] ? 0.32 : 0.275}]

    # source column, strapped left on metal 2
    set xa [expr {$cx - 1.7}]
    via1 [expr {$cx - $half}] $cy v
    rect m2 [expr {$xa - 0.15}] [expr {$cy - 0.15}] [expr {$cx - $half + 0.16}] [expr {$cy + 0.15}]
    if {$a eq "vdd" || $a eq "vss"} {
        drop $xa $cy $a
    } else {
        rise $xa $cy $a
    }

    # drain column, strapped right
    set xb [expr {$cx + 0.85}]
    via1 [expr {$cx + $half}] $cy v
    rect m2 [expr {$cx + $half - 0.16}] [expr {$cy - 0.15}] [expr {$xb + 0.15}] [expr {$cy + 0.15}]
    if {$b eq "vdd" || $b eq "vss"} {
        drop $xb $cy $b
    } else {
        rise $xb $cy $b
    }

    # gate contact on top
    set gateY [expr {$cy + $w / 2.0 + $gateOffset}]
    if {$gate eq "vdd" || $gate eq "vss"} {
        via1 $cx $gateY h
        drop $cx $gateY $gate
    } else {
        rise $cx $gateY $gate m1
    }

    # ring, from its bottom side
    set xr [expr {$cx - 0.85}]
    via1 $xr [expr {$y0 + 0.265}] h
    drop $xr [expr {$y0 + 0.265}] $body
    return $right
}

# {name type w l a gate b}: the trim array's schematic and the eight switches of integrator1
set trim {
    {Mphasep pfet_01v8_lvt 8 0.5 vdd p2 p2_bar}
    {Mphasen nfet_01v8_lvt 4 0.5 vss p2 p2_bar}
}
foreach k {0 1 2 3 4 5} w {2 2 2 2 4 8} wn {1 1 1 1 2 4} {
    lappend trim [list Mselect${k}pa pfet_01v8_lvt $w 0.5 vdd t$k select_bar$k]
    lappend trim [list Mselect${k}pb pfet_01v8_lvt $w 0.5 vdd p2_bar select_bar$k]
    lappend trim [list Mselect${k}na nfet_01v8_lvt $w 0.5 stack$k t$k select_bar$k]
    lappend trim [list Mselect${k}nb nfet_01v8_lvt $w 0.5 vss p2_bar stack$k]
    lappend trim [list Mplate${k}p pfet_01v8_lvt $w 0.5 vdd select_bar$k plate$k]
    lappend trim [list Mplate${k}n nfet_01v8_lvt $wn 0.5 vss select_bar$k plate$k]
}
lappend trim {Mfixedp pfet_01v8_lvt 8 0.5 vdd p2_bar plate_fixed}
lappend trim {Mfixedn nfet_01v8_lvt 4 0.5 vss p2_bar plate_fixed}
set switches {
    {Xin nfet_01v8_lvt 4 0.42 vin p1in_bst bottom}
    {Xref nfet_01v8_lvt 4 0.42 vref p1ref_bst bottom}
    {Xhigh nfet_01v8_lvt 4 0.42 vdd dhi_bst bottom}
    {Xlow nfet_01v8_lvt 4 0.42 vss dlo_bst bottom}
    {Xsample nfet_01v8_lvt 1 0.42 vcm p1e_bst top}
    {Xtransfer nfet_01v8_lvt 1 0.42 sum p2e_bst top}
    {Xreset_sum nfet_01v8_lvt 1 0.42 sum rst_bst vcm}
    {Xreset_out nfet_01v8_lvt 4 0.42 x1 rst_bst vref}
}

# The switches sit under the array's right end, below the top and sum exits, and the
# last two trim bits run on under the gap where ota1's falls come down.
set row [concat [lrange $trim 0 25] $switches [lrange $trim 26 end]]
set gap 1.4
set rowLeft 4.0
set x $rowLeft
foreach device $row {
    set x [expr {[wire {*}$device $x] + $gap}]
}
# Shorted dummies at the row's end. Magic's netlister gives a net's whole diffusion area to
# the first terminal it meets on that net with no area of its own, as a device with both
# ends on one net has. These must stay the only such devices on vss, or at least the first
# met, so that the area lands on a junction with no bias and not on one whose body is sum.
# The order follows a hash of the places, and the 0.8 um shift puts one of these first.
# Check the extracted netlist after any change (grep "vss vss vss").
set x [expr {$x + 0.8}]
foreach name {Mabsorb0 Mabsorb1 Mabsorb2} {
    set x [expr {[wire $name nfet_01v8_lvt 1 0.5 vss vss vss $x] + $gap}]
}
set rowRight $x

rect m2 [expr {$rowLeft - 4.0}] [expr {$vddRail - 0.4}] $rowRight [expr {$vddRail + 0.4}]
rect m2 [expr {$rowLeft - 4.0}] [expr {$vssRail - 0.4}] $rowRight [expr {$vssRail + 0.4}]
rise [expr {$rowLeft - 2.0}] $vddRail vdd
rise [expr {$rowLeft - 3.2}] $vssRail vss

# array exits into the channel
proc columnsFor {net} {
    global plateColumns
    set result {}
    foreach place [dict get $plateColumns $net] {
        lassign $place i j
        lappend result [gapX $j]
    }
    return [lsort -real -unique $result]
}

proc plateExit {net x} {
    global plateColumns exitY
    set highest $exitY
    foreach place [dict get $plateColumns $net] {
        lassign $place i j
        if {abs([gapX $j] - $x) < 0.01} {
            via2 $x [rowY $i]
            set highest [expr {max($highest, [rowY $i])}]
        }
    }
    rect m2 [expr {$x - 0.15}] $exitY [expr {$x + 0.15}] $highest
    via2 $x $exitY
    fall $x $exitY $net
}

# candidates from a preferred place outwards
proc near {values target} {
    return [lsort -command [list apply {{t a b} {
        expr {abs($a - $t) < abs($b - $t) ? -1 : (abs($a - $t) > abs($b - $t) ? 1 : 0)}}} $target] $values]
}

# Top and sum: metal-5 straps with a via on each of their rows, down to the channel. The
# vias sit in a column gap, because a via 4 painted over a unit's contact would open it.
proc strapExit {net target} {
    global topRows topSpan exitY lastColumn
    set rows [lsort -integer -unique [dict get $topRows $net]]
    set candidates {}
    for {set j 1} {$j < $lastColumn - 1} {incr j} {
        set inside 1
        foreach i $rows {
            lassign [dict get $topSpan "$net $i"] first last
            if {$j < $first || $j + 1 > $last} {set inside 0}
        }
        if {$inside} {lappend candidates [gapX $j]}
    }
    set x [clearX $net [near $candidates $target]]
    foreach i $rows {
        via4 $x [rowY $i]
    }
    rect m5 [expr {$x - 0.8}] [expr {$exitY - 0.8}] [expr {$x + 0.8}] [expr {[rowY [lindex $rows end]] + 0.8}]
    via4 $x $exitY
    via3 $x $exitY
    fall $x $exitY $net
    return $x
}

set arrayRight [expr {[unitX $lastColumn] + 1.14}]
set switchCenter [expr {([lindex $dev(Xsample) 0] + [lindex $dev(Xtransfer) 2]) / 2.0}]
set topX [strapExit top [expr {$switchCenter - 4.0}]]
set sumX [strapExit sum [expr {$switchCenter + 2.0}]]
if {abs($topX - $sumX) < 3.3} {error "top and sum straps too close"}

foreach {net target} {plate0 4 bottom 110 x1 120 plate1 9 plate2 8 plate3 15
        plate4 30 plate5 80 plate_fixed 60} {
    set x [clearX $net [near [columnsFor $net] $target]]
    plateExit $net $x
}

# dummy ring to vss from its bottom row
set ringColumns {}
for {set j 1} {$j < $lastColumn - 1} {incr j} {lappend ringColumns [gapX $j]}
set x [clearX vss [near $ringColumns 10]]
via2 $x [rowY 0]
rect m2 [expr {$x - 0.15}] $exitY [expr {$x + 0.15}] [rowY 0]
via2 $x $exitY
fall $x $exitY vss

# ota1 to the right of the array, its pins at its left edge
set otaLeft [expr {$arrayRight + 10.5}]
set otaBottom 0.0
box 0 0 0 0
getcell ota1
identify xota
select cell xota
lassign [box values] x0 y0 x1 y1
move to [u $otaLeft] [u $otaBottom]
lassign [box values] x0 y0 x1 y1
select clear
set otaDx [expr {$x0 / 200.0 + 7.0}]
set otaDy [expr {$y0 / 200.0 + 31.5}]

set pins {}
set channel [open ota1.mag]
while {[gets $channel line] >= 0} {
    if {[regexp {^rlabel metal2 (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> px py name]} {
        dict set pins $name [list [expr {$px / 200.0 + $otaDx}] [expr {$py / 200.0 + $otaDy}]]
    }
}
close $channel
if {[dict size $pins] != 7} {error "ota1 pins not read: $pins"}

set candidates {}
for {set x [expr {$otaLeft - 1.0}]} {$x > $arrayRight + 1.6} {set x [expr {$x - 0.05}]} {
    lappend candidates $x
}
foreach {pin net} {inn sum inp vcm out x1 vbn vbn vbp vbp vdd vdd vss vss} {
    lassign [dict get $pins $pin] px py
    set x [clearX $net $candidates]
    rect m2 [expr {$x - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.3}] [expr {$py + 0.15}]
    via2 $x $py
    fall $x $py $net
}

# lanes, each net from its first landing to its last
foreach landing $landings {
    lassign $landing net x
    if {![info exists laneLeft($net)]} {
        set laneLeft($net) $x
        set laneRight($net) $x
    }
    set laneLeft($net) [expr {min($laneLeft($net), $x)}]
    set laneRight($net) [expr {max($laneRight($net), $x)}]
}
foreach lane $lanes {
    set spans {}
    foreach net $lane {
        if {![info exists laneLeft($net)]} {error "no landing on lane $net"}
        set left [expr {$laneLeft($net) - 0.5}]
        set right [expr {$laneRight($net) + 0.5}]
        rect m2 $left [expr {$laneY($net) - 0.2}] $right [expr {$laneY($net) + 0.2}]
        lappend spans [list $left $right $net]
    }
    set spans [lsort -real -index 0 $spans]
    for {set k 1} {$k < [llength $spans]} {incr k} {
        if {[lindex $spans $k 0] - [lindex $spans [expr {$k - 1}] 1] < 0.4} {
            error "lane overlap: [lindex $spans [expr {$k - 1}]] [lindex $spans $k]"
        }
    }
}

# ports in the schematic's order, inner nets labelled for probes
proc pin {name x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c m2
}
set index 0
foreach net {vin vref vcm x1 p1e_bst p1in_bst p1ref_bst p2e_bst dhi_bst dlo_bst p2
        rst_bst t0 t1 t2 t3 t4 t5 vbn vbp vdd vss} {
    pin $net [expr {$laneLeft($net) - 0.3}] $laneY($net)
    port make [incr index]
}
foreach net {sum top bottom} {
    pin $net [expr {$laneLeft($net) - 0.3}] $laneY($net)
}

# write
select top cell
gds write integrator1
quit -noprompt
