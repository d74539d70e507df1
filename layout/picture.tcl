# doc/CELL-layout.png from a drawn cell's GDS, run by make picture (CELL=ota1 or integrator1)

set cell [expr {[info exists env(CELL)] ? $env(CELL) : "ota1"}]
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
save build/layout/${cell}_flat

# layers in drawing order, with colour and opacity
set styles {
    dnwell       {120 120 120 0.25}
    nwell        {150 150  60 0.35}
    pwell        {200 160 100 0.20}
    ndiff        { 40 180  60 0.70}
    pdiff        {200 150  40 0.70}
    nsubdiff     { 40 180  60 0.50}
    psubdiff     {200 150  40 0.50}
    poly         {220  40  40 0.70}
    nmoslvt      {140  40 140 0.70}
    pmoslvt      {140  40 140 0.70}
    locali       {160 160 200 0.45}
    metal1       { 60 120 220 0.45}
    rmetal1      { 60 120 220 0.45}
    metal2       {220  60 200 0.40}
    metal3       { 60 200 200 0.40}
    metal4       {240 240 240 0.30}
    metal5       {250 200 120 0.25}
    mimcap       { 20 120 120 0.60}
    mimcapcontact { 20 120 120 0.60}
}
set width 900

# rectangles of the flattened cell
set layer {}
set shapes {}
set channel [open build/layout/${cell}_flat.mag]
while {[gets $channel line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} {
        continue
    }
    if {[dict exists $styles $layer] && [lindex $line 0] eq "rect"} {
        lappend shapes $layer [lrange $line 1 4]
    }
}
close $channel
if {[llength $shapes] == 0} {
    error "no drawn shapes in build/layout/${cell}_flat.mag"
}

set xmin Inf; set ymin Inf; set xmax -Inf; set ymax -Inf
foreach {name box} $shapes {
    lassign $box x0 y0 x1 y1
    set xmin [expr {min($xmin, $x0)}]; set ymin [expr {min($ymin, $y0)}]
    set xmax [expr {max($xmax, $x1)}]; set ymax [expr {max($ymax, $y1)}]
}
set margin [expr {0.02 * ($xmax - $xmin)}]
set xmin [expr {$xmin - $margin}]; set xmax [expr {$xmax + $margin}]
set ymin [expr {$ymin - $margin}]; set ymax [expr {$ymax + $margin}]
set scale [expr {($width - 1.0) / ($xmax - $xmin)}]
set height [expr {int(ceil(($ymax - $ymin) * $scale)) + 1}]

# paint, layer by layer, over a dark background
set pixels [lrepeat [expr {$width * $height * 3}] 16]
foreach name [dict keys $styles] {
    lassign [dict get $styles $name] red green blue alpha
    foreach {shape box} $shapes {
        if {$shape ne $name} {
            continue
        }
        lassign $box x0 y0 x1 y1
        set left [expr {int(($x0 - $xmin) * $scale)}]
        set right [expr {max($left, int(($x1 - $xmin) * $scale) - 1)}]
        set top [expr {int(($ymax - $y1) * $scale)}]
        set bottom [expr {max($top, int(($ymax - $y0) * $scale) - 1)}]
        for {set row $top} {$row <= $bottom} {incr row} {
            for {set column $left} {$column <= $right} {incr column} {
                set index [expr {3 * ($row * $width + $column)}]
                foreach colour [list $red $green $blue] {
                    set old [lindex $pixels $index]
                    lset pixels $index [expr {int($old + $alpha * ($colour - $old))}]
                    incr index
                }
            }
        }
    }
}

# PNG: 8-bit RGB, filter 0 on every row
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}
set raw {}
for {set row 0} {$row < $height} {incr row} {
    set first [expr {3 * $row * $width}]
    append raw \x00 [binary format c* [lrange $pixels $first [expr {$first + 3 * $width - 1}]]]
}
set png [open doc/$cell-layout.png wb]
puts -nonewline $png "\x89PNG\r\n\x1a\n"
puts -nonewline $png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
puts -nonewline $png [chunk IDAT [zlib compress $raw]]
puts -nonewline $png [chunk IEND {}]
close $png
quit -noprompt
