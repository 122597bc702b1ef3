# ---------------------------------------------------------------------------
# quacol_cdac.tcl   Layout of the differential binary CDAC
# ---------------------------------------------------------------------------
# Run from the project's root: make build/gds/quacol_cdac.gds.

source layout/draw.tcl

# ---------------------------------------------------------------------------
# Unit arrays
# ---------------------------------------------------------------------------
# Units of each half as drawn, rows from the top and columns from the left.
# D is a dummy with both plates on VSS. Bit 4 is a checkerboard and bit 3
# fills the top and bottom rows between it, so both centroids sit at the
# centre of the half. Bits 2, 1, 0 and F fill the middle rows, where every
# column's three tracks pass anyway. The N half is the P half mirrored about
# the block's centre line.

set units_P {
    {D D D D D D D D D D}
    {D 3 4 3 4 3 4 3 4 D}
    {D 4 2 4 F 4 1 4 2 D}
    {D 2 4 1 4 0 4 2 4 D}
    {D 4 3 4 3 4 3 4 3 D}
    {D D D D D D D D D D}
}
set units_N {
    {D D D D D D D D D D}
    {D 4 3 4 3 4 3 4 3 D}
    {D 2 4 1 4 F 4 2 4 D}
    {D 4 2 4 0 4 1 4 2 D}
    {D 3 4 3 4 3 4 3 4 D}
    {D D D D D D D D D D}
}

# Bottom-plate tracks under the plate ends of each active column (columns
# 1 to 8), the track nearest the capacitor first
set tracks_P {{3 4 2} {4 2 3} {3 4 1} {4 F 3} {3 4 0} {4 1 3} {3 4 2} {4 2 3}}
set tracks_N {{4 2 3} {3 4 2} {4 1 3} {3 4 0} {4 F 3} {3 4 1} {4 2 3} {3 4 2}}

# Units whose plate is joined to each bit's track by a via, {column row}
set wiring_P {
    4 {{1 2} {1 4} {2 1} {2 3} {3 2} {3 4} {4 1} {4 3}
       {5 2} {5 4} {6 1} {6 3} {7 2} {7 4} {8 1} {8 3}}
    3 {{1 1} {2 4} {3 1} {4 4} {5 1} {6 4} {7 1} {8 4}}
    2 {{1 3} {2 2} {7 3} {8 2}}
    1 {{3 3} {6 2}}
    0 {{5 3}}
    F {{4 2}}
}
set wiring_N {
    4 {{1 1} {1 3} {2 2} {2 4} {3 1} {3 3} {4 2} {4 4}
       {5 1} {5 3} {6 2} {6 4} {7 1} {7 3} {8 2} {8 4}}
    3 {{1 4} {2 1} {3 4} {4 1} {5 4} {6 1} {7 4} {8 1}}
    2 {{1 2} {2 3} {7 2} {8 3}}
    1 {{3 2} {6 3}}
    0 {{4 3}}
    F {{5 2}}
}

# Switch slices from the left
set slices_P {4 3 2 1 0 F}
set slices_N {F 0 1 2 3 4}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Heights are from the bottom edge, x is the P half's own and mirrors onto
# the N half. A channel holds one metal2 track a net, 0.5 um apart from its
# first height up, in the order listed; %s is the half and %b the bit.

# Mirror axis of the halves
set centre 55.5

set channels {
    psd    {1.6   {D%s%bB %s%bR_S R%s%b %s%bL_S L%s%b RB%s%b}}
    lgate  {6.6   {D%s%b SMP D%s%bB R%s%b}}
    nsd    {9.7   {D%s%bB R%s%b L%s%b RB%s%b}}
    ngate  {13.3  {SMP R%s%b L%s%b SMPB}}
    chan   {23.05 {VREFN B%s%b IN%s VREF VSS SMPB VDD}}
    pgate  {41.0  {SMPB RB%s%b SMP}}
    cngate {56.0  {SMPT}}
    cchan  {59.5  {TOP%s VREF VSS SMPTB VDD}}
    cpgate {67.0  {SMPTB SMPT}}
}

# Device rows: side of the source and drain channel, height of the diffusion
# edge facing it, that channel, the gate channel, and the rail that the
# row's own VDD or VSS strips reach
set rows {
    plogic  {below 4.7   psd   lgate  VDD}
    nlogic  {above 9.12  nsd   lgate  VSS}
    nswitch {above 22.45 chan  ngate  {}}
    pswitch {below 26.65 chan  pgate  {}}
    cnrow   {above 58.9  cchan cngate {}}
    cprow   {below 62.1  cchan cpgate {}}
}

# Supply rails on metal1 by centre height: across the block, and those of
# the top-plate switches between the arrays
set rails        {VDD 0.5 VSS 12.2 VDDS 43.0}
set switch_rails {VSSC 55.0 VDDC 68.4}

# Unit grid. Odd columns are drawn flipped, so that neighbouring columns
# face each other with the plate ends that carry the bottom-plate contacts
# or with their capacitors. A contact strip facing the next column's top
# plate couples about 0.1 fF into it, and the last active column has no
# such neighbour. Facing capacitors keep 1.34 um to the other plate
# (capm.11), facing plate ends the 0.4 um of wide metal3.
set array_x  2.9
set array_y  49.4
set gaps     {0.4 1.14}
set pitch_y  3.6
set unit     2.05
set plate_w  3.91

# Bottom-plate buses below the array and the level where the slices' feeds
# turn onto their metal2 drops; top-plate via level between the top active
# row and the dummies, and the top-plate bus above the array
set buses     {4 48.0 3 47.3 2 46.6 1 45.9 0 45.2 F 44.5}
set drop_y    43.8
set via4_y    66.88
set top_bus   71.2

# Switch slices: left edge of the first slice, pitch of the bit slices
set slice_x   1.0
set slice_w   8.4

# Devices of a bit slice: name, model, row, x, W (per unit for the
# switches, absolute for the logic), L, left, gate and right nets
set switches {
    MS%s%bP pfet_01v8_lvt pswitch 1.5 0.84 0.35 IN%s   SMPB    B%s%b
    MR%s%bP pfet_01v8_lvt pswitch 3.7 0.84 0.35 B%s%b  RB%s%b  VREF
    MS%s%bN nfet_01v8_lvt nswitch 1.5 0.42 0.15 IN%s   SMP     B%s%b
    MR%s%bN nfet_01v8_lvt nswitch 3.7 0.42 0.15 B%s%b  R%s%b   VREF
    ML%s%b  nfet_01v8     nswitch 6.2 0.42 0.15 B%s%b  L%s%b   VREFN
}
set logic {
    MP%s%bI   pfet_01v8 plogic 0.8 0.84 0.15 VDD     D%s%b  D%s%bB
    MP%s%bRA  pfet_01v8 plogic 2.1 1.0  0.15 VDD     SMP    %s%bR_S
    MP%s%bRB  pfet_01v8 plogic 3.4 1.0  0.15 %s%bR_S D%s%bB R%s%b
    MP%s%bLA  pfet_01v8 plogic 4.7 1.0  0.15 VDD     SMP    %s%bL_S
    MP%s%bLB  pfet_01v8 plogic 6.0 1.0  0.15 %s%bL_S D%s%b  L%s%b
    MP%s%bJ   pfet_01v8 plogic 7.3 0.84 0.15 VDD     R%s%b  RB%s%b
    MN%s%bI   nfet_01v8 nlogic 0.8 0.42 0.15 VSS     D%s%b  D%s%bB
    MN%s%bRA  nfet_01v8 nlogic 2.1 0.42 0.15 VSS     SMP    R%s%b
    MN%s%bRB  nfet_01v8 nlogic 3.4 0.42 0.15 R%s%b   D%s%bB VSS
    MN%s%bLA  nfet_01v8 nlogic 4.7 0.42 0.15 VSS     SMP    L%s%b
    MN%s%bLB  nfet_01v8 nlogic 6.0 0.42 0.15 L%s%b   D%s%b  VSS
    MN%s%bJ   nfet_01v8 nlogic 7.3 0.42 0.15 VSS     R%s%b  RB%s%b
}

# Metal3 lines of a bit slice: net, x, and the channels they join (edge is
# the pin at the bottom edge)
set lines {
    D%s%b   0.45 {edge lgate}
    D%s%bB  1.45 {psd lgate nsd}
    R%s%b   2.75 {psd lgate nsd ngate}
    L%s%b   4.05 {psd nsd ngate}
    RB%s%b  5.35 {psd nsd pgate}
}
set bottom_line 6.95

# Fixed unit slice of each half
set fixed_P {
    MS%sFP  pfet_01v8_lvt pswitch 1.5 0.84 0.35 IN%s   SMPB    B%s%b
    MS%sFN  nfet_01v8_lvt nswitch 1.5 0.42 0.15 IN%s   SMP     B%s%b
    MF%s    nfet_01v8     nswitch 3.7 0.42 0.15 B%s%b   SMPB    VREFN
}
set fixed_N {
    MS%sFP  pfet_01v8_lvt pswitch 1.5 0.84 0.35 IN%s   SMPB    B%s%b
    MF%sP   pfet_01v8_lvt pswitch 3.7 0.84 0.35 B%s%b   SMP     VREF
    MS%sFN  nfet_01v8_lvt nswitch 1.5 0.42 0.15 IN%s   SMP     B%s%b
    MF%sN   nfet_01v8_lvt nswitch 3.7 0.42 0.15 B%s%b   SMPB    VREF
}
set fixed_lines_P {
    SMPB    2.6  {pgate ngate}
}
set fixed_lines_N {
    SMP     0.6  {ngate pgate}
    SMPB    2.6  {pgate ngate}
}
set fixed_bottom_line 4.6

# Top-plate switch of each half, beside the array
set top_switch {
    MT%sP   pfet_01v8_lvt cprow  52.2 4.0  0.35 TOP%s  SMPTB   VREF
    MT%sN   nfet_01v8_lvt cnrow  52.2 2.0  0.15 TOP%s  SMPT    VREF
}
set top_line 50.5

# Shared inverters and feeds on the centre line, x from the centre
set centre_devices {
    MPSMP   pfet_01v8     pswitch  0.0 4.0  0.15 VDD    SMP     SMPB
    MNSMP   nfet_01v8     nswitch  0.0 2.0  0.15 VSS    SMP     SMPB
    MPSMPT  pfet_01v8     cprow    0.0 1.0  0.15 VDD    SMPT    SMPTB
    MNSMPT  nfet_01v8     cnrow    0.0 0.5  0.15 VSS    SMPT    SMPTB
}
set centre_lines {
    SMP    -2.8 {edge lgate ngate pgate}
    SMPT    0.0 {edge cngate cpgate}
    VREF   -1.4 {edge chan cchan}
    VREFN  -0.7 {edge chan}
    SMPB    0.7 {chan pgate}
    SMPTB   0.7 {cchan cpgate}
    VDD     1.4 {rail:VDD chan rail:VDDS cchan rail:VDDC}
    VSS     2.1 {rail:VSS chan rail:VSSC cchan}
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

set mirror 0
set names {}
set track_x [dict create]

# Block x of a half's own x
proc hx {x} {
    global mirror centre
    return [expr {$mirror ? 2.0 * $centre - $x : $x}]
}

proc hrect {layer x1 y1 x2 y2} {
    set a [hx $x1]
    set b [hx $x2]
    rect $layer [expr {min($a, $b)}] [expr {min($y1, $y2)}] [expr {max($a, $b)}] [expr {max($y1, $y2)}]
}

proc hvia {cut x y} {
    via $cut [hx $x] $y
}

# Via4 with its metal5 pad. Magic's via4 is drawn as the 1.18 um metal4
# landing around the 0.8 um cut.
proc via4 {x y} {
    rect metal5 [expr {$x - 0.8}]  [expr {$y - 0.8}]  [expr {$x + 0.8}]  [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc rail {net} {
    global rails switch_rails
    return [dict get [dict merge $rails $switch_rails] $net]
}

proc name {pattern} {
    global names
    return [string map $names $pattern]
}

# Height of a net's track in a channel; the x joins the track
proc track {channel pattern x} {
    global channels track_x
    lassign [dict get $channels $channel] first order
    set index [lsearch -exact $order $pattern]
    if {$index < 0} {
        error "no track for $pattern in $channel"
    }
    set y [expr {$first + 0.5 * $index}]
    dict lappend track_x [list $y [name $pattern]] [hx $x]
    return $y
}

# Substrate (p) or well (n) tap under a rail
proc tap {kind x1 x2 y} {
    set y1 [expr {$y - 0.25}]
    set y2 [expr {$y + 0.25}]
    rect [dict get {p psubdiff n nsubdiff} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $kind] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect mcon   [expr {$x1 + 0.12}] [expr {$y1 + 0.165}] [expr {$x2 - 0.12}] [expr {$y2 - 0.165}]
}

# One-finger device centred on x, its diffusion edge on its row's height,
# with each source and drain strip led to its track or rail and the gate
# contact led to the gate channel
proc device {name model row x w l left gate right} {
    global rows
    lassign [dict get $rows $row] side edge sd_channel gate_channel rail
    set pmos [string match p* $model]
    set half [expr {$l / 2.0 + 0.29 + ($pmos ? 0.18 : 0.0)}]
    set pad [expr {$pmos ? 0.32 : 0.275}]
    if {$side eq "below"} {
        set gate_y [expr {$edge + $w + $pad}]
        set base [expr {$edge - ($pmos ? 0.31 : 0.13)}]
        set contacts {topc 1 botc 0}
    } else {
        set gate_y [expr {$edge - $w - $pad}]
        set base [expr {$edge - $w - ($pmos ? 0.5 : 0.44)}]
        set contacts {topc 0 botc 1}
    }
    place $model [name $name] [expr {[hx $x] - $half}] $base \
        w $w l $l nf 1 guard 0 {*}$contacts

    set offset [expr {$l / 2.0 + 0.145}]
    foreach net [list $left $right] strip [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        if {$net eq $rail} {
            set y [rail $rail]
        } else {
            set y [track $sd_channel $net $strip]
            hvia via1 $strip $y
        }
        hrect metal1 [expr {$strip - 0.115}] $edge [expr {$strip + 0.115}] $y
    }
    set y [track $gate_channel $gate $x]
    hrect metal1 [expr {$x - 0.145}] $gate_y [expr {$x + 0.145}] $y
    hvia via1 $x $y
}

# Metal3 line joining a net's tracks, from the bottom edge or from rails
proc line {pattern x stops} {
    set ys {}
    foreach stop $stops {
        if {$stop eq "edge"} {
            lappend ys 0.17
        } elseif {[string match rail:* $stop]} {
            set y [rail [string range $stop 5 end]]
            hvia via1 $x $y
            hvia via2 $x $y
            lappend ys $y
        } else {
            set y [track $stop $pattern $x]
            hvia via2 $x $y
            lappend ys $y
        }
    }
    hrect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

proc draw_devices {table origin scale} {
    foreach {pattern model row x w l left gate right} $table {
        device $pattern $model $row [expr {$origin + $x}] [expr {$w * $scale}] $l $left $gate $right
    }
}

proc draw_lines {table origin} {
    foreach {pattern x stops} $table {
        line $pattern [expr {$origin + $x}] $stops
    }
}

# ---------------------------------------------------------------------------
# Half
# ---------------------------------------------------------------------------

proc draw_half {side} {
    global mirror names centre
    global units_$side tracks_$side wiring_$side slices_$side fixed_$side fixed_lines_$side
    global gaps pitch_y array_x array_y unit plate_w buses drop_y via4_y top_bus
    global slice_x slice_w switches logic lines bottom_line fixed_bottom_line
    global top_switch top_line
    set mirror [expr {$side eq "N"}]
    set names [list %s $side]
    set units [set units_$side]
    set columns [llength [lindex $units 0]]
    set rows [llength $units]

    # Units, placed by the plate's lower-left corner in the half's own frame
    set plate(0) $array_x
    for {set own 1} {$own < $columns} {incr own} {
        set plate($own) [expr {$plate([expr {$own - 1}]) + $plate_w + [lindex $gaps [expr {($own - 1) % 2}]]}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set own [expr {$mirror ? $columns - 1 - $column : $column}]
        set flip($column) [expr {$own % 2}]
        set toward($column) [expr {$flip($column) ? -1 : 1}]
        set x($column) [expr {$flip($column) ? $plate($own) + $plate_w - 1.225 : $plate($own) + 1.225}]
        set left($column) $plate($own)
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y($row) [expr {$array_y + ($rows - 1 - $row) * $pitch_y + 1.225}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set bit [lindex $units $row $column]
            set cell [expr {$bit eq "D" ? "CD${side}_${row}_$column" : "C${side}${bit}_${row}_$column"}]
            set x1 [hx $left($column)]
            set x2 [hx [expr {$left($column) + $plate_w}]]
            place cap_mim_m3_1 $cell [expr {min($x1, $x2)}] [expr {$y($row) - 1.225}] w $unit l $unit
            if {$flip($column) != $mirror} {
                select cell $cell
                sideways
                select clear
            }

            # A dummy's top plate tied to its bottom-plate contact
            if {$bit eq "D"} {
                hrect metal4 [expr {$x($column) + 0.5 * $toward($column)}] [expr {$y($row) - 0.3}] \
                    [expr {$x($column) + 2.4 * $toward($column)}] [expr {$y($row) + 0.3}]
            }
        }
    }

    # Dummy ring plates joined into one VSS plate
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set ring_row [expr {$row == 0 || $row == $rows - 1}]
            set ring_column [expr {$column == 0 || $column == $columns - 1}]
            if {$ring_row && $column < $columns - 1} {
                set next [expr {$column + 1}]
                set x1 [expr {max($left($column), $left($next))}]
                set x2 [expr {min($left($column), $left($next)) + $plate_w}]
                hrect metal3 $x1 [expr {$y($row) - 1.225}] $x2 [expr {$y($row) + 1.225}]
            }
            if {$ring_column && $row < $rows - 1} {
                hrect metal3 $left($column) [expr {$y([expr {$row + 1}]) + 1.225}] \
                    [expr {$left($column) + $plate_w}] [expr {$y($row) - 1.225}]
            }
        }
    }

    # Top-plate straps over each active column, onto metal5 between the top
    # active row and the dummies, and up over the dummies to the bus. The bus
    # stays 1.35 um above the dummy row, because one over the dummies added
    # about 0.04 fF to each top-row unit in extraction.
    set top_plate [expr {$y(1) + 1.225}]
    set bottom_plate [expr {$y([expr {$rows - 2}]) - 1.225}]
    set reach [expr {$via4_y + 0.59 - $top_plate}]
    set outer 1e9
    foreach column [concat [lsearch -all [lindex $units 1] {[0-9F]}] top] {
        set strap [expr {$column eq "top" ? $top_line : $x($column)}]
        if {$column ne "top"} {
            hrect metal4 [expr {$strap - 0.6}] [expr {$bottom_plate - $reach}] \
                [expr {$strap + 0.6}] [expr {$via4_y + 0.59}]
            set outer [expr {min($outer, $strap)}]
        }
        via4 [hx $strap] $via4_y
        hrect metal5 [expr {$strap - 0.8}] $via4_y [expr {$strap + 0.8}] [expr {$top_bus + 0.8}]
    }
    hrect metal5 [expr {$outer - 0.8}] $top_bus [expr {$top_line + 0.8}] [expr {$top_bus + 1.6}]

    # VSS shield beside the tracks, under the capacitor's edge, tied to the
    # dummy row through the gap on the capacitor's other side. Without it
    # Magic's extraction couples the track nearest the capacitor to the top
    # plate about three times as strongly as the others, 0.008 LSB on bit 3.
    set low [expr {$y([expr {$rows - 1}])}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set shield [expr {$x($column) + 0.8 * $toward($column)}]
        set tie [expr {$x($column) - 1.795 * $toward($column)}]
        hrect metal2 [expr {$shield - 0.1}] [expr {$low - 0.14}] [expr {$shield + 0.1}] [expr {$y(1) + 1.0}]
        hrect metal2 $shield [expr {$low - 0.14}] $tie [expr {$low + 0.14}]
        hvia via2 $tie $low
    }

    # Unit vias onto the bottom-plate tracks under the plate ends
    foreach {bit places} [set wiring_$side] {
        foreach place $places {
            lassign $place column row
            set k [lsearch -exact [lindex [set tracks_$side] [expr {$column - 1}]] $bit]
            set track [expr {$x($column) + $toward($column) * (1.3 + 0.6 * $k)}]
            hvia via2 $track [expr {$y($row) + 0.2}]
            lappend reached($column,$k) [expr {$y($row) + 0.2}]
        }
    }

    # Tracks down to the buses
    set bus_x [dict create]
    set array_tracks {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set order [lindex [set tracks_$side] [expr {$column - 1}]]
        foreach bit $order k [lsearch -all $order *] {
            if {![info exists reached($column,$k)]} continue
            set track [expr {$x($column) + $toward($column) * (1.3 + 0.6 * $k)}]
            set bus [dict get $buses $bit]
            hrect metal2 [expr {$track - 0.15}] [expr {$bus - 0.14}] \
                [expr {$track + 0.15}] [expr {[tcl::mathfunc::max {*}$reached($column,$k)] + 0.14}]
            hvia via2 $track $bus
            dict lappend bus_x $bit [hx $track]
            lappend array_tracks [hx $track]
        }
    }

    # Switch slices
    set count [llength [set slices_$side]]
    foreach bit [set slices_$side] index [lsearch -all [set slices_$side] *] {
        set own [expr {$mirror ? $count - 1 - $index : $index}]
        set origin [expr {$slice_x + $own * $slice_w}]
        set names [list %s $side %b $bit]
        if {$bit eq "F"} {
            draw_devices [set fixed_$side] $origin 1
            draw_lines [set fixed_lines_$side] $origin
            set feed [expr {$origin + $fixed_bottom_line}]
        } else {
            draw_devices $switches $origin [expr {2 ** $bit}]
            draw_devices $logic $origin 1
            draw_lines $lines $origin
            set feed [expr {$origin + $bottom_line}]
        }

        # Bottom plate up to the drop level, then across to a metal2 drop that
        # clears the array's tracks
        set y1 [track chan B%s%b $feed]
        hvia via2 $feed $y1
        hrect metal3 [expr {$feed - 0.15}] [expr {$y1 - 0.17}] [expr {$feed + 0.15}] [expr {$drop_y + 0.17}]
        set drop [hx $feed]
        for {set step 0} {$step < 100} {incr step} {
            set clear 1
            foreach track $array_tracks {
                if {abs($track - $drop) < 0.65} {set clear 0}
            }
            if {$clear} break
            set drop [expr {[hx $feed] + ($step % 2 ? 1 : -1) * 0.05 * (($step + 2) / 2)}]
        }
        set bus [dict get $buses $bit]
        rect metal3 [expr {min($drop, [hx $feed]) - 0.17}] [expr {$drop_y - 0.17}] \
            [expr {max($drop, [hx $feed]) + 0.17}] [expr {$drop_y + 0.17}]
        via via2 $drop $drop_y
        rect metal2 [expr {$drop - 0.15}] [expr {$drop_y - 0.14}] [expr {$drop + 0.15}] [expr {$bus + 0.14}]
        via via2 $drop $bus
        dict lappend bus_x $bit $drop
    }
    set names [list %s $side]

    # Buses, labelled with their nets
    dict for {bit xs} $bus_x {
        set bus [dict get $buses $bit]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect metal3 $x1 [expr {$bus - 0.15}] $x2 [expr {$bus + 0.15}]
        box [um $x1]i [um [expr {$bus - 0.15}]]i [um [expr {$x1 + 0.3}]]i [um [expr {$bus + 0.15}]]i
        label B$side$bit FreeSans 0.1um 0 0 0 c metal3
    }

    # Input feed
    line IN%s 0.4 {edge chan}

    # Top-plate switch, its track fed from the top-plate line
    draw_devices $top_switch 0 1
    set level [track cchan TOP%s $top_line]
    hvia via2 $top_line $level
    hvia via3 $top_line $level
    hrect metal3 [expr {$top_line - 0.25}] [expr {$level - 0.25}] [expr {$top_line + 0.25}] [expr {$level + 0.25}]
    hrect metal4 [expr {$top_line - 0.3}] [expr {$level - 0.3}] [expr {$top_line + 0.3}] $via4_y

    # Dummy plates to the switches' VSS rail, through the inner dummy's
    # plate end
    set tie [expr {$left([expr {$mirror ? 0 : $columns - 1}]) + 0.65}]
    hvia via1 $tie [rail VSSC]
    hvia via2 $tie [rail VSSC]
}

# ---------------------------------------------------------------------------
# Centre, rails and wells
# ---------------------------------------------------------------------------

proc draw_centre {} {
    global mirror names centre centre_devices centre_lines rails track_x
    set mirror 0
    set names {}
    set width [expr {2.0 * $centre}]

    draw_devices $centre_devices $centre 1
    draw_lines $centre_lines $centre

    # Rails, taps and wells
    foreach {net y} $rails {
        rect metal1 0 [expr {$y - 0.5}] $width [expr {$y + 0.5}]
        tap [expr {$net eq "VSS" ? "p" : "n"}] 0.3 [expr {$width - 0.3}] $y
    }
    rect nwell 0 0 $width 7.0
    rect nwell 0 24.5 $width 43.8
    set y [rail VSSC]
    rect metal1 44.9 [expr {$y - 0.5}] [expr {$width - 44.9}] [expr {$y + 0.5}]
    tap p 51.5 [expr {$width - 51.5}] $y
    set y [rail VDDC]
    rect metal1 51.4 [expr {$y - 0.4}] [expr {$width - 51.4}] [expr {$y + 0.4}]
    tap n 51.5 [expr {$width - 51.5}] $y
    rect nwell 51.2 60.5 [expr {$width - 51.2}] 69.1

    # Well tap under the source and drain channel, for the small PMOS
    # switches far from the VDD rail. It is contacted only at the centre,
    # where the SMP inverter's VDD strip reaches down to it, because every
    # other metal1 strip crosses it.
    rect nsubdiff 0.3 25.4 [expr {$width - 0.3}] 25.9
    rect locali 0.34 25.52 [expr {$width - 0.34}] 25.78
    rect nsc 0.42 25.52 [expr {$width - 0.42}] 25.78
    set x [expr {$centre - 0.22}]
    rect metal1 [expr {$x - 0.13}] 25.49 [expr {$x + 0.13}] 26.05
    via mcon $x 25.65

    # Tracks
    dict for {key xs} $track_x {
        set y [lindex $key 0]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
}

# ---------------------------------------------------------------------------
# CDAC
# ---------------------------------------------------------------------------

proc draw_quacol_cdac {} {
    global centre slices_P slices_N slice_x slice_w top_line top_bus
    load quacol_cdac
    draw_half P
    draw_half N
    draw_centre
    set width [expr {2.0 * $centre}]

    # Ports in schematic order
    pin VDD metal1 0 0 2.0 1.0
    pin VSS metal1 0 11.7 2.0 12.7
    foreach {net x} [list VREF [expr {$centre - 1.4}] VREFN [expr {$centre - 0.7}] \
                         INP 0.4 INN [expr {$width - 0.4}] \
                         SMPT $centre SMP [expr {$centre - 2.8}]] {
        pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    }
    foreach side {P N} {
        foreach bit {4 3 2 1 0} {
            set own [lsearch -exact $slices_P $bit]
            set x [expr {$slice_x + $own * $slice_w + 0.45}]
            if {$side eq "N"} {set x [expr {$width - $x}]}
            pin D$side$bit metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
        }
    }
    set high [expr {$top_bus + 1.6}]
    pin TOPP metal5 [expr {$top_line - 0.8}] [expr {$high - 0.8}] [expr {$top_line + 0.8}] $high
    pin TOPN metal5 [expr {$width - $top_line - 0.8}] [expr {$high - 0.8}] [expr {$width - $top_line + 0.8}] $high
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

drc off
snap internal
draw_quacol_cdac
select top cell
gds write build/gds/quacol_cdac.gds
quit -noprompt
