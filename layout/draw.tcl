# ---------------------------------------------------------------------------
# draw.tcl   Drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------

# Coordinates are in microns. Magic's internal unit is 5 nm here.

proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1]i [um $y1]i [um $x2]i [um $y2]i
    paint $layer
}

# Place a kit device with its bounding box's lower-left corner at (x, y)
# and return that box as {x1 y1 x2 y2}.
proc place {model name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    set bounds [box values]
    move [expr {[um $x] - [lindex $bounds 0]}]i [expr {[um $y] - [lindex $bounds 1]}]i
    select cell $name
    set bounds [box values]
    select clear
    return [lmap value $bounds {expr {$value / 200.0}}]
}

# Contact with the metal pads around it that the enclosure rules need,
# centred at (x, y)
proc via {cut x y} {
    switch $cut {
        mcon {set size 0.085; set pads {{metal1 0.13 0.16}}}
        via1 {set size 0.13;  set pads {{metal1 0.13 0.16} {metal2 0.16 0.13}}}
        via2 {set size 0.14;  set pads {{metal2 0.185 0.14} {metal3 0.17 0.17}}}
        via3 {set size 0.16;  set pads {{metal3 0.19 0.16} {metal4 0.165 0.165}}}
    }
    foreach pad $pads {
        lassign $pad layer dx dy
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}

# Port label on metal, numbered in the order of the calls.
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1]i [um $y1]i [um $x2]i [um $y2]i
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}
