# ---------------------------------------------------------------------------
# quacol_feedback.tcl   Layout of the feedback network
# ---------------------------------------------------------------------------
# Run from the project's root: make build/gds/quacol_feedback.gds.

source layout/draw.tcl

# ---------------------------------------------------------------------------
# Placement tables
# ---------------------------------------------------------------------------

# Array of 3 x 3 um units in rows from the bottom. The BLP side (rows 1 to 3)
# and the BLN side (rows 5 to 7) mirror about row 4. Every slot without a
# unit holds a dummy with both plates on VSS, so that each unit has the same
# eight neighbours. Even columns are drawn mirrored left to right: the
# generator puts the bottom-plate contact beside the unit, and a contact
# facing the next unit's top plate would add 0.12 fF to Cf.
set grid {columns 8 rows 9 pitch_x 6.0 pitch_y 4.54 left 7.0 bottom 16.3}

# Units: row, column, top plate, bottom plate
set units {
    CFP0  {1 1 BLP OUTN}  CFP1  {1 2 BLP OUTN}  CFP2  {1 3 BLP OUTN}
    CFP3  {1 4 BLP OUTN}  CFP4  {1 5 BLP OUTN}  CFP5  {1 6 BLP OUTN}
    CFP6  {2 1 BLP OUTN}  CFP7  {2 2 BLP OUTN}  CFP8  {2 3 BLP OUTN}
    CFP9  {2 4 BLP OUTN}  CFP10 {2 5 BLP OUTN}  CFP11 {2 6 BLP OUTN}
    CFP12 {3 2 BLP OUTN}  CFP13 {3 3 BLP OUTN}  CFP14 {3 4 BLP OUTN}
    CFP15 {3 5 BLP OUTN}  CFP16 {3 6 BLP OUTN}
    CFN0  {7 1 BLN OUTP}  CFN1  {7 2 BLN OUTP}  CFN2  {7 3 BLN OUTP}
    CFN3  {7 4 BLN OUTP}  CFN4  {7 5 BLN OUTP}  CFN5  {7 6 BLN OUTP}
    CFN6  {6 1 BLN OUTP}  CFN7  {6 2 BLN OUTP}  CFN8  {6 3 BLN OUTP}
    CFN9  {6 4 BLN OUTP}  CFN10 {6 5 BLN OUTP}  CFN11 {6 6 BLN OUTP}
    CFN12 {5 2 BLN OUTP}  CFN13 {5 3 BLN OUTP}  CFN14 {5 4 BLN OUTP}
    CFN15 {5 5 BLN OUTP}  CFN16 {5 6 BLN OUTP}
}

# Input straps on metal4 through the top plates of a column: net, column,
# first and last unit row, and the edge row where the strap drops to metal5
set straps {
    {BLP 1 1 2 0} {BLP 2 1 3 0} {BLP 3 1 3 0} {BLP 4 1 3 0} {BLP 5 1 3 0} {BLP 6 1 3 0}
    {BLN 1 7 6 8} {BLN 2 7 5 8} {BLN 3 7 5 8} {BLN 4 7 5 8} {BLN 5 7 5 8} {BLN 6 7 5 8}
}

# Nets of each side: input bus on metal5 over the edge row, output bus on
# metal2 below the array
set sides {P {input BLP output OUTN} N {input BLN output OUTP}}

# Generator unit, bottom plate at the origin: plate, top-plate centre and
# edges, bottom-plate contact strip, output tap
set footprint {width 4.86 height 3.4 centre 1.7 plate_low 0.395 plate_high 3.005
               contact 4.36 tap 3.82}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

proc slot {row column} {
    set x [expr {[dict get $::grid left] + $column * [dict get $::grid pitch_x]}]
    set y [expr {[dict get $::grid bottom] + $row * [dict get $::grid pitch_y]}]
    return [list $x $y]
}

# x of a footprint feature in a column, mirrored in even columns
proc feature {column name} {
    lassign [slot 0 $column] x
    set offset [dict get $::footprint $name]
    if {$column % 2 == 0} {
        set offset [expr {[dict get $::footprint width] - $offset}]
    }
    return [expr {$x + $offset}]
}

# The BLN side is drawn by the procedures of the BLP side, mirrored about
# the array's axis (::span is twice the axis height).
set flip 0
set span 0.0

proc my {y} {
    return [expr {$::flip ? $::span - $y : $y}]
}

proc mrect {layer x1 y1 x2 y2} {
    rect $layer {*}[mbox $x1 $y1 $x2 $y2]
}

proc mbox {x1 y1 x2 y2} {
    set a [my $y1]
    set b [my $y2]
    return [list $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]]
}

proc mvia {cut x y} {
    via $cut $x [my $y]
}

proc mvia4 {x y} {
    set y [my $y]
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Kit device of the given height with its box at (x, y) before mirroring.
# Magic refuses a copy placed on top of its twin, so the mirrored copy is
# placed where it ends up.
proc mdevice {model name x y height args} {
    if {$::flip} {
        set y [expr {$::span - $y - $height}]
    }
    place $model $name $x $y {*}$args
}

# Metal1 with contacts on a diffusion strip between y1 and y2, and via1s
# to metal2 over it
proc strip {x y1 y2 {vias 0}} {
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    for {set y [expr {$low + 0.145}]} {$y + 0.145 <= $high} {set y [expr {$y + 0.36}]} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$vias} {
        rect metal2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
        for {set y [expr {$low + 0.16}]} {$y + 0.16 <= $high} {set y [expr {$y + 0.5}]} {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

proc draw_array {} {
    set rows [dict get $::grid rows]
    set columns [dict get $::grid columns]
    set used [dict create]
    dict for {name spec} $::units {
        lassign $spec row column
        dict set used $row,$column $name
    }

    # Units and dummies
    set dummies {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [slot $row $column] x y
            if {[dict exists $used $row,$column]} {
                set name [dict get $used $row,$column]
            } else {
                set name CD${row}_$column
                lappend dummies $row,$column
            }
            place cap_mim_m3_1 $name $x $y w 3 l 3
            if {$column % 2 == 0} {
                select cell $name
                sideways
                select clear
            }
        }
    }

    # Dummy top plates to their own bottom-plate contacts, and to their
    # dummy neighbours on metal4. Metal3 bridges between the plates would
    # leave short stubs in the halo of wide metal3 (met3.3c).
    foreach key $dummies {
        lassign [split $key ,] row column
        lassign [slot $row $column] x y
        set plate [feature $column plate_high]
        set contact [feature $column contact]
        rect metal4 [expr {min($plate, $contact)}] [expr {$y + 1.4}] \
            [expr {max($plate, $contact)}] [expr {$y + 2.0}]
        if {"$row,[expr {$column + 1}]" in $dummies} {
            if {$column % 2 == 0} {
                set x1 [expr {$x + 4.465}]
                set x2 [expr {$x + 6.395}]
            } else {
                set x1 [expr {$x + 4.84}]
                set x2 [expr {$x + 6.02}]
            }
            rect metal4 $x1 [expr {$y + 1.4}] $x2 [expr {$y + 2.0}]
        }
        if {"[expr {$row + 1}],$column" in $dummies} {
            set centre [feature $column centre]
            rect metal4 [expr {$centre - 0.3}] [expr {$y + 3.005}] [expr {$centre + 0.3}] \
                [expr {$y + 4.935}]
        }
    }
}

# ---------------------------------------------------------------------------
# One side: straps, output lines, reset switch and rails
# ---------------------------------------------------------------------------
# Coordinates are those of the BLP side. Within a side, metal near the
# plates carries the input or the side's own output only.

proc draw_side {side} {
    set ::flip [expr {$side eq "N"}]
    set last [expr {[dict get $::grid rows] - 1}]
    set y0 [dict get $::grid bottom]
    set py [dict get $::grid pitch_y]
    set input [dict get $::sides $side input]
    set output [dict get $::sides $side output]
    set width 0.3

    # Input straps, each leaving through the gap beside the edge row
    set low_edge [dict get $::footprint plate_low]
    set high_edge [dict get $::footprint plate_high]
    set exits {}
    foreach strap $::straps {
        lassign $strap net column first final edge
        if {$net ne $input} {
            continue
        }
        if {$::flip} {
            lassign [lmap row [list $first $final $edge] {expr {$last - $row}}] first final edge
        }
        set low [expr {min($first, $final)}]
        set high [expr {max($first, $final)}]
        set x [feature $column centre]
        set exit [expr {$y0 + ($edge + 1) * $py - 0.64}]
        mvia4 $x $exit
        mrect metal4 [expr {$x - $width / 2}] [expr {$exit + 0.4}] [expr {$x + $width / 2}] \
            [expr {$y0 + $low * $py + $low_edge}]
        for {set row $low} {$row < $high} {incr row} {
            mrect metal4 [expr {$x - $width / 2}] [expr {$y0 + $row * $py + $high_edge}] \
                [expr {$x + $width / 2}] [expr {$y0 + ($row + 1) * $py + $low_edge}]
        }
        mrect metal5 [expr {$x - 0.8}] [expr {$y0 + $edge * $py + 0.9}] [expr {$x + 0.8}] \
            [expr {$exit + 0.71}]
        lappend exits $x
    }

    # Input bus over the edge row
    set input_bus [list [expr {[tcl::mathfunc::min {*}$exits] - 0.8}] [expr {$y0 + 0.9}] \
                       [expr {[tcl::mathfunc::max {*}$exits] + 0.8}] [expr {$y0 + 2.5}]]
    mrect metal5 {*}$input_bus

    # Output taps on the bottom-plate extensions
    set taps [dict create]
    dict for {name spec} $::units {
        lassign $spec row column top bottom
        if {$bottom ne $output} {
            continue
        }
        if {$::flip} {
            set row [expr {$last - $row}]
        }
        set x [feature $column tap]
        set y [expr {$y0 + $row * $py + 1.7}]
        mvia via2 $x $y
        dict lappend taps $x $y
    }

    # Reset switch, nfet and pfet either side of the input drop. Metal1
    # covers only the far ends of the strips, the drain (input) end nearer
    # the rails and the source (output) end nearer the array.
    set drop [lindex $exits 1]
    set bottom 3.9
    set centre [expr {$bottom + 5.095}]
    set top [expr {$bottom + 10.19}]
    set nx [expr {$drop - 1.955}]
    set qx [expr {$drop + 2.055}]
    mdevice nfet_01v8_lvt MR${side}N [expr {$nx - 1.055}] [expr {$bottom + 0.045}] 10.1 \
        w 8 l 0.15 nf 1 guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100
    mdevice pfet_01v8_lvt MR${side}P [expr {$qx - 1.155}] $bottom 10.19 \
        w 8 l 0.35 nf 1 guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100
    set output_bus [expr {$y0 - 1.0}]
    foreach x [list [expr {$nx - 0.22}] [expr {$qx + 0.32}]] {
        strip $x [my [expr {$centre + 2.8}]] [my [expr {$centre + 3.8}]] 1
        mrect metal2 [expr {$x - 0.16}] [expr {$centre + 3.0}] [expr {$x + 0.16}] $output_bus
        dict lappend taps $x $output_bus
    }
    set link [expr {$centre - 3.3}]
    set stack [expr {$top + 0.5}]
    foreach x [list [expr {$nx + 0.22}] [expr {$qx - 0.32}]] {
        strip $x [my [expr {$centre - 3.8}]] [my [expr {$centre - 2.8}]] 1
    }
    mrect metal2 [expr {$nx + 0.06}] [expr {$link - 0.16}] [expr {$qx - 0.16}] [expr {$link + 0.16}]
    mrect metal2 [expr {$drop - 0.16}] [expr {$link - 0.16}] [expr {$drop + 0.16}] [expr {$stack + 0.14}]

    # Input drop: via2, via3 and via4 side by side up to metal5
    mvia via2 $drop $stack
    mrect metal3 [expr {$drop - 0.2}] [expr {$stack - 0.2}] [expr {$drop + 0.9}] [expr {$stack + 0.2}]
    mvia via3 [expr {$drop + 0.7}] $stack
    mrect metal4 $drop [expr {$stack - 0.3}] [expr {$drop + 0.9}] [expr {$stack + 0.3}]
    mvia4 $drop [expr {$stack + 0.7}]
    mrect metal5 [expr {$drop - 0.8}] [expr {$stack - 0.01}] [expr {$drop + 0.8}] [expr {$y0 + 0.9}]

    # Output lines down to the output bus
    set xs [dict keys $taps]
    set output_box [list [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$output_bus - 0.2}] \
                        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$output_bus + 0.2}]]
    mrect metal2 {*}$output_box
    dict for {x ys} $taps {
        set far [tcl::mathfunc::max {*}$ys]
        mrect metal2 [expr {$x - 0.15}] $output_bus [expr {$x + 0.15}] [expr {$far + 0.14}]
    }

    # Gates from the RST and RSTB lines, at the contacts nearer the rails.
    # The far contacts stay unused and are widened to the metal1 area rule.
    foreach {x low} [list $nx 4.16 $qx 4.205] {
        mrect metal1 [expr {$x - 0.145}] [expr {$centre + $low}] [expr {$x + 0.145}] \
            [expr {$centre + $low + 0.45}]
    }
    foreach {x line pad} [list $nx 3.15 4.2 $qx 2.55 4.25] {
        mrect metal1 [expr {$x - 0.145}] [expr {$line - 0.16}] [expr {$x + 0.145}] \
            [expr {$centre - $pad}]
        mvia via1 $x $line
    }
    mrect metal2 4.55 3.0 [expr {$nx + 0.2}] 3.3
    mrect metal2 5.35 2.4 [expr {$qx + 0.2}] 2.7
    mvia via2 4.8 3.15
    mvia via2 5.6 2.55

    # Guard rings, nfet to VSS on metal1 and pfet to VDD through via1
    foreach x [list [expr {$nx - 0.79}] [expr {$nx + 0.79}]] {
        mrect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] [expr {$centre - 4.6}]
    }
    foreach x [list [expr {$qx - 0.89}] [expr {$qx + 0.89}]] {
        mrect metal1 [expr {$x - 0.13}] 1.3 [expr {$x + 0.13}] [expr {$centre - 4.7}]
        mvia via1 $x 1.6
    }

    # Dummies to VSS from the corner of the edge row
    set x [feature 0 tap]
    mvia via2 $x [expr {$y0 + 1.7}]
    mrect metal2 [expr {$x - 0.15}] [expr {$y0 - 2.0}] [expr {$x + 0.15}] [expr {$y0 + 1.84}]
    mvia via1 $x [expr {$y0 - 1.85}]
    mrect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$y0 - 1.69}]

    # VSS on metal1 under VDD on metal2
    mrect metal1 0 0 $::width 1.0
    mrect metal2 0 0 $::width 2.0

    set boxes [list [mbox {*}$input_bus] [mbox {*}$output_box]]
    set ::flip 0
    return $boxes
}

# ---------------------------------------------------------------------------
# RSTB inverter on the axis, left of the array
# ---------------------------------------------------------------------------

proc draw_inverter {} {
    set axis [expr {$::span / 2.0}]
    set x 2.455
    set pc [expr {$axis + 2.535}]
    set nc [expr {$axis - 2.07}]
    place pfet_01v8 MRIP [expr {$x - 1.055}] [expr {$pc - 1.935}] w 1.68 l 0.15 nf 1 \
        guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100
    place nfet_01v8 MRIN [expr {$x - 1.055}] [expr {$nc - 1.47}] w 0.84 l 0.15 nf 1 \
        guard 1 viasrc 0 viadrn 0 viagl 100 viagr 100

    # Sources and guard rings to the rails
    strip [expr {$x - 0.22}] [expr {$nc - 0.3}] [expr {$nc + 0.3}]
    rect metal1 0 [expr {$nc - 0.13}] [expr {$x - 0.09}] [expr {$nc + 0.13}]
    rect metal1 0 [expr {$nc - 1.1}] [expr {$x - 0.675}] [expr {$nc - 0.7}]
    strip [expr {$x - 0.22}] [expr {$pc - 0.6}] [expr {$pc + 0.6}]
    rect metal1 [expr {$x - 0.79}] [expr {$pc - 0.13}] [expr {$x - 0.09}] [expr {$pc + 0.13}]
    via via1 [expr {$x - 0.79}] [expr {$pc + 1.0}]
    rect metal2 0 [expr {$pc + 0.84}] [expr {$x - 0.63}] [expr {$pc + 1.16}]

    # Drains to RSTB
    foreach y [list $nc $pc] span {0.3 0.6} {
        strip [expr {$x + 0.22}] [expr {$y - $span}] [expr {$y + $span}] 1
        rect metal2 [expr {$x + 0.06}] [expr {$y - 0.16}] 5.8 [expr {$y + 0.16}]
        via via2 5.6 $y
    }

    # Gates joined across the axis, from RST, the outer contacts widened
    rect metal1 [expr {$x - 0.145}] [expr {$nc - 1.0}] [expr {$x + 0.145}] [expr {$nc - 0.58}]
    rect metal1 [expr {$x - 0.145}] [expr {$pc + 1.045}] [expr {$x + 0.145}] [expr {$pc + 1.45}]
    rect metal1 [expr {$x - 0.145}] [expr {$nc + 0.6}] [expr {$x + 0.145}] [expr {$pc - 1.06}]
    via via1 $x $axis
    rect metal2 [expr {$x - 0.16}] [expr {$axis - 0.16}] 5.0 [expr {$axis + 0.16}]
    via via2 4.8 $axis
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc draw_quacol_feedback {} {
    load quacol_feedback
    set rows [dict get $::grid rows]
    set columns [dict get $::grid columns]
    set ::span [expr {2 * [dict get $::grid bottom] + ($rows - 1) * [dict get $::grid pitch_y] \
                          + [dict get $::footprint height]}]
    set ::width [expr {[dict get $::grid left] + ($columns - 1) * [dict get $::grid pitch_x] \
                           + [dict get $::footprint width] + 1.0}]

    draw_array
    lassign [draw_side P] input_p output_p
    lassign [draw_side N] input_n output_n
    draw_inverter

    # Left edge: rails, RST and RSTB lines
    rect metal1 0 0 1.0 $::span
    rect metal2 0 0 1.0 $::span
    rect metal3 4.6 0 5.0 [expr {$::span - 2.95}]
    rect metal3 5.4 2.35 5.8 [expr {$::span - 2.35}]

    # Ports in schematic order
    pin VDD  metal2 0 0 $::width 2.0
    pin VSS  metal1 0 0 $::width 1.0
    pin BLP  metal5 {*}$input_p
    pin BLN  metal5 {*}$input_n
    pin OUTP metal2 {*}$output_n
    pin OUTN metal2 {*}$output_p
    pin RST  metal3 4.6 0 5.0 0.6
    return [list 0 0 $::width $::span]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

drc off
snap internal
draw_quacol_feedback
select top cell
gds write build/gds/quacol_feedback.gds
quit -noprompt
