# ---------------------------------------------------------------------------
# quacol_comp.tcl   Layout of the StrongARM comparator
# ---------------------------------------------------------------------------
# Run from the project's root: make build/gds/quacol_comp.gds.

source layout/draw.tcl

# ---------------------------------------------------------------------------
# Procedures
# ---------------------------------------------------------------------------

# Kit device with its diffusion centred on x, the diffusion's bottom edge at
# y and the gate contacts on one side. The offsets are the generator's
# margins (nwell, poly end cap and gate contact row).
proc comp_device {model name x y w l nf gate} {
    set span [expr {$nf * $l + ($nf + 1) * 0.29}]
    set pmos [string match p* $model]
    set left [expr {$x - $span / 2.0 - ($pmos ? 0.18 : 0.0)}]
    if {$gate eq "bottom"} {
        set below [expr {$pmos ? 0.5 : 0.44}]
    } else {
        set below [expr {$pmos ? 0.31 : 0.13}]
    }
    set top [expr {$gate eq "top"}]
    place $model $name $left [expr {$y - $below}] w $w l $l nf $nf guard 0 \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0
}

# Diffusion or gate centres of a device centred on x
proc comp_centres {x l nf what} {
    set span [expr {$nf * $l + ($nf + 1) * 0.29}]
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $span / 2.0 + ($what eq "gate" ? 0.29 + $l / 2.0 : 0.145)}]
    set count [expr {$what eq "gate" ? $nf : $nf + 1}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$first + $k * $pitch}]
    }
    return $centres
}

# Diffusion contact up to metal2, and on to metal3 if asked
proc comp_contact {x y {up metal2}} {
    via mcon $x $y
    via via1 $x $y
    if {$up eq "metal3"} {
        via via2 $x $y
    }
}

# Metal1 strip from a diffusion contact to a rail edge
proc comp_strap {x y rail} {
    via mcon $x $y
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $rail)}] [expr {$x + 0.115}] [expr {max($y, $rail)}]
}

# Metal2 track at height y and metal3 column at x, each reaching past its
# end points far enough to cover the via landings there
proc comp_track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.185}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.185}] [expr {$y + 0.13}]
}

proc comp_column {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# Substrate (p) or well (n) tap under a metal1 rail
proc comp_tap {kind x1 y1 x2 y2} {
    rect [dict get {p psubdiff n nsubdiff} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $kind] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.165}] [expr {$x2 - 0.12}] [expr {$y2 - 0.165}]
}

# Contacts of a kickback resistor's two heads, which the generator leaves
# bare in its folded form. Returns the metal1 box of the left and right head.
proc comp_heads {x y} {
    set heads {}
    foreach leg {left right} dx {-0.945 0.945} {
        set centre [expr {$x + $dx}]
        rect viali [expr {$centre - 0.625}] [expr {$y + 0.085}] [expr {$centre + 0.625}] [expr {$y + 2.075}]
        set box [list [expr {$centre - 0.655}] [expr {$y + 0.025}] [expr {$centre + 0.655}] [expr {$y + 2.135}]]
        rect metal1 {*}$box
        dict set heads $leg $box
    }
    return $heads
}

proc draw_quacol_comp {} {
    load quacol_comp
    box 0 0 0 0

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    set floorplan {width 23.4 height 31.6 centre 11.7}
    set height [dict get $floorplan height]
    set centre [dict get $floorplan centre]

    # Devices: model, W and L of one finger, fingers of one placement (M1
    # and M2 share the pair's strip)
    set devices {
        M1     {pfet_01v8      8.5   0.35  16}
        M2     {pfet_01v8      8.5   0.35  16}
        dummy  {pfet_01v8      8.5   0.35  1}
        MT     {pfet_01v8      4.0   0.15  1}
        M3     {pfet_01v8_lvt  4.0   0.5   2}
        M4     {pfet_01v8_lvt  4.0   0.5   2}
        M5     {nfet_01v8      2.0   0.5   2}
        M6     {nfet_01v8      2.0   0.5   2}
        MRT    {nfet_01v8      1.0   0.15  1}
        MR1    {nfet_01v8      1.0   0.3   1}
        MR2    {nfet_01v8      1.0   0.3   1}
        MR3    {nfet_01v8      0.5   0.15  1}
        MR4    {nfet_01v8      0.5   0.15  1}
        MNSPA  {nfet_01v8      0.42  0.15  1}
        MNSPB  {nfet_01v8      0.42  0.15  1}
        MNSNA  {nfet_01v8      0.42  0.15  1}
        MNSNB  {nfet_01v8      0.42  0.15  1}
        MNOP   {nfet_01v8      0.5   0.15  1}
        MNON   {nfet_01v8      0.5   0.15  1}
        MNCK   {nfet_01v8      1.0   0.15  1}
        MPSPA  {pfet_01v8      1.0   0.15  1}
        MPSPB  {pfet_01v8      1.0   0.15  1}
        MPSNA  {pfet_01v8      1.0   0.15  1}
        MPSNB  {pfet_01v8      1.0   0.15  1}
        MPOP   {pfet_01v8      1.0   0.15  1}
        MPON   {pfet_01v8      1.0   0.15  1}
        MPCK   {pfet_01v8      2.0   0.15  1}
    }

    # Rows: diffusion bottom of the PMOS rows, diffusion top of the NMOS
    # rows (NMOS of one row differ in width and share the gate contact row)
    set pair_bottom  2.6
    set latch_bottom 11.7
    set reset_top    20.0
    set logic_top    24.8
    set logic_bottom 28.2

    # Rails: bottom and top edge
    set rails {
        VDD_bottom {0.0  1.0}
        VSS_latch  {16.7 17.5}
        VSS_logic  {22.7 23.5}
        VDD_top    {30.6 31.6}
    }
    set rail_left  [expr {$centre - 7.8}]
    set rail_right [expr {$centre + 7.8}]
    set supply_column [list [expr {$centre - 7.3}] [expr {$centre + 7.3}]]

    # -----------------------------------------------------------------------
    # Input pair
    # -----------------------------------------------------------------------
    # One strip of 16 fingers in pairs ordered ABBA BAAB, both centroids on
    # the axis, and a single-finger dummy at each end with every terminal on
    # VDD. Fingers of one device share their drain diffusion. Mirrored about
    # the axis, every M1 finger lands on an M2 finger, so the wiring below,
    # drawn mirror-symmetric, gives XA and GP the same surroundings as XB
    # and GN.

    # Device and gate centre of each finger, from left to right
    set pair {
        dummy  5.62
        M1     6.90   M1     7.54   M2     8.18   M2     8.82
        M2     9.46   M2    10.10   M1    10.74   M1    11.38
        M2    12.02   M2    12.66   M1    13.30   M1    13.94
        M1    14.58   M1    15.22   M2    15.86   M2    16.50
        dummy 17.78
    }
    set pair_nets {M1 {XA GP} M2 {XB GN}}

    # Metal2 tracks: TAIL under the drains, which swap heights at the axis
    # (XA low on the left, XB low on the right)
    set pair_tracks {TAIL 4.6 low 6.85 high 9.1}
    set strap       {upper 2.28 lower 1.55}

    lassign [dict get $devices M1] model w l
    set pitch [expr {$l + 0.29}]
    set order {}
    set gates {}
    foreach {device x} $pair {
        if {$device ne "dummy"} {
            lappend order $device
            lappend gates $x
        }
    }
    set fingers [llength $gates]
    foreach x $gates k [lsearch -all $gates *] {
        if {abs($x - ([lindex $gates 0] + $k * $pitch)) > 1e-6} {
            error "pair finger $k at $x is off the strip's pitch"
        }
    }
    set strip [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
    comp_device $model pair $strip $pair_bottom $w $l $fingers bottom

    # Sources between an M1 and an M2 finger carry the risers, so that each
    # riser has one GP and one GN gate beside it: on each side the one
    # nearest the axis takes that side's low drain, the farthest one TAIL.
    set diffusions [comp_centres $strip $l $fingers diffusion]
    set left_sides {}
    set right_sides {}
    for {set k 2} {$k < $fingers} {incr k 2} {
        set x [lindex $diffusions $k]
        if {[lindex $order [expr {$k - 1}]] eq [lindex $order $k] || abs($x - $centre) < 1e-6} continue
        if {$x < $centre} {lappend left_sides $x} else {lappend right_sides $x}
    }
    if {[llength $left_sides] < 2 || [llength $left_sides] != [llength $right_sides]} {
        error "the pair's sources between M1 and M2 fingers are not mirrored about the axis"
    }
    set riser(XA)    [lindex $left_sides end]
    set riser(TAILL) [lindex $left_sides 0]
    set riser(XB)    [lindex $right_sides 0]
    set riser(TAILR) [lindex $right_sides end]

    # Sources on TAIL, drains shared by two fingers of one device
    set k 0
    foreach x $diffusions {
        set up metal2
        if {$k % 2 == 0} {
            set y [dict get $pair_tracks TAIL]
            if {$x in [list $riser(TAILL) $riser(TAILR)]} {
                set up metal3
            }
        } else {
            set device [lindex $order [expr {$k - 1}]]
            if {$device ne [lindex $order $k]} {
                error "pair drain diffusion $k joins $device and [lindex $order $k]"
            }
            set low [expr {($device eq "M1") == ($x < $centre)}]
            set y [dict get $pair_tracks [expr {$low ? "low" : "high"}]]
        }
        comp_contact $x $y $up
        incr k
    }

    # Tracks over the strip's full length, so each crosses all 16 gates. XB
    # changes height on metal2 at the axis, XA on metal3 half a micron
    # either side of it.
    set turn 0.5
    set x1 [lindex $diffusions 0]
    set x2 [lindex $diffusions end]
    set low_y [dict get $pair_tracks low]
    set high_y [dict get $pair_tracks high]
    comp_track [dict get $pair_tracks TAIL] $x1 $x2
    comp_track $low_y $x1 [expr {$centre - $turn}]
    comp_track $high_y $x1 [expr {$centre - 0.055}]
    comp_track $low_y [expr {$centre + 0.055}] $x2
    comp_track $high_y [expr {$centre + $turn}] $x2
    rect metal2 [expr {$centre - 0.13}] [expr {$low_y - 0.13}] [expr {$centre + 0.13}] [expr {$high_y + 0.13}]
    via via2 [expr {$centre - $turn}] $low_y
    comp_column [expr {$centre - $turn}] $low_y $high_y
    rect metal3 [expr {$centre - $turn - 0.17}] [expr {$high_y - 0.17}] [expr {$centre + $turn + 0.17}] [expr {$high_y + 0.17}]
    via via2 [expr {$centre + $turn}] $high_y
    foreach net {XA XB} {
        via via2 $riser($net) $low_y
    }

    # Gate straps: GP takes the upper strap on the left and the lower one on
    # the right, GN the other way round, so both see the same stubs. The
    # two fingers beside the axis have no via of their own, clear of the
    # strap crossing there, but a metal1 bridge to the next finger out.
    set upper [dict get $strap upper]
    set lower [dict get $strap lower]
    set stubs {}
    foreach x $gates device $order {
        set net [lindex [dict get $pair_nets $device] 1]
        if {($net eq "GP") == ($x < $centre)} {
            if {abs($x - $centre) < $pitch} {
                set next [expr {$x + ($x < $centre ? -$pitch : $pitch)}]
                set index [lsearch -exact [lmap gate $gates {expr {abs($gate - $next) < 1e-6}}] 1]
                if {$index < 0 || [lindex $order $index] ne $device} {
                    error "pair finger at $x has no finger of its own beside it to bridge to"
                }
                rect metal1 [expr {min($x, $next) - 0.13}] [expr {$upper - 0.16}] \
                    [expr {max($x, $next) + 0.13}] [expr {$upper + 0.16}]
            } else {
                via via1 $x $upper
            }
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$lower - 0.16}] [expr {$x + 0.13}] [expr {$pair_bottom - 0.16}]
            via via1 $x $lower
            dict lappend stubs $net $x
        }
    }

    # Dummies, gate and diffusions shorted to the VDD rail by one patch
    set rail_top [lindex [dict get $rails VDD_bottom] 1]
    set index 0
    foreach {device x} $pair {
        if {$device ne "dummy"} continue
        comp_device $model dummy_$index $x $pair_bottom $w $l 1 bottom
        foreach position [comp_centres $x $l 1 diffusion] {
            via mcon $position [expr {$pair_bottom + 0.145}]
        }
        rect metal1 [expr {$x - 0.45}] [expr {$rail_top - 0.1}] [expr {$x + 0.45}] [expr {$pair_bottom + 0.305}]
        incr index
    }

    # -----------------------------------------------------------------------
    # Kickback resistors
    # -----------------------------------------------------------------------
    # Each resistor is folded once, both heads at the bottom: the inner leg
    # meets the gate strap, the outer leg is the input port.

    # Resistor and centre
    set resistors {
        RP  1.85
        RN 21.55
    }
    # The heads' metal1 spans the upper gate strap.
    set resistor_bottom [expr {$upper - 1.08}]

    # Magic extracts a folded body as twice the leg's l plus 0.27 um, so legs
    # of 21.17 um give 42.61 um against the schematic's 42.6 um. A leg of
    # 21.165 um, off the 10 nm grid, extracted as 42.835 um.
    set leg 21.17

    foreach {name x} $resistors {
        place res_high_po_1p41 $name [expr {$x - 1.65}] $resistor_bottom \
            w 1.41 l $leg nx 2 snake 1 guard 0
        if {$x > $centre} {
            select cell $name
            sideways
            select clear
        }
        set boxes [comp_heads $x $resistor_bottom]
        if {$x < $centre} {
            set heads($name) [dict create outer [dict get $boxes left] inner [dict get $boxes right]]
        } else {
            set heads($name) [dict create outer [dict get $boxes right] inner [dict get $boxes left]]
        }
    }
    set gate_end(GP) [expr {([lindex [dict get $heads(RP) inner] 0] + [lindex [dict get $heads(RP) inner] 2]) / 2.0}]
    set gate_end(GN) [expr {([lindex [dict get $heads(RN) inner] 0] + [lindex [dict get $heads(RN) inner] 2]) / 2.0}]
    via via1 $gate_end(GP) $upper
    via via1 $gate_end(GN) $upper

    # Straps and their crossing: GP turns on metal2 at the axis, GN on
    # metal3 half a micron either side of it. Both lower straps reach as far
    # out as the farther of their stubs.
    set stub_reach [expr {max([tcl::mathfunc::max {*}[dict get $stubs GP]] - $centre,
                               $centre - [tcl::mathfunc::min {*}[dict get $stubs GN]])}]
    comp_track $upper $gate_end(GP) [expr {$centre - 0.055}]
    comp_track $lower [expr {$centre + 0.055}] [expr {$centre + $stub_reach}]
    rect metal2 [expr {$centre - 0.13}] [expr {$lower - 0.13}] [expr {$centre + 0.13}] [expr {$upper + 0.13}]
    comp_track $lower [expr {$centre - $stub_reach}] [expr {$centre - $turn}]
    via via2 [expr {$centre - $turn}] $lower
    comp_column [expr {$centre - $turn}] $lower $upper
    rect metal3 [expr {$centre - $turn - 0.17}] [expr {$upper - 0.17}] [expr {$centre + $turn + 0.17}] [expr {$upper + 0.17}]
    via via2 [expr {$centre + $turn}] $upper
    comp_track $upper [expr {$centre + $turn}] $gate_end(GN)

    # -----------------------------------------------------------------------
    # Latch and tail
    # -----------------------------------------------------------------------
    # M3 stands over M5 and M4 over M6, so each side's drains share one
    # column. MT is drawn as two single fingers about the axis, because the
    # generator staggers the gate contacts of short fingers.

    # Device and diffusion centre of each placement
    set latch {
        M3  7.965   M4 15.435
        M5  7.965   M6 15.435
    }
    set tail {
        MT 11.20   MT 12.20   MRT 11.92
    }

    # Metal2 tracks over the latch PMOS and the NMOS row
    set latch_tracks {X 12.3 TAIL 13.1 O 13.9 VDD 14.7}
    set reset_tracks {X 19.25 O 19.75 TAIL 19.5}
    set latch_gates [expr {$latch_bottom + 4.0 + 0.32}]
    set reset_gates [expr {$reset_top + 0.32}]
    set clock_line  [expr {$reset_top + 0.9}]

    # Metal3 columns, left side (the right side mirrors them)
    set column [dict create \
        XA  [expr {$centre - 2.945}]  OA [expr {$centre - 3.735}] \
        OBG [expr {$centre - 2.2}]    CLKB [expr {$centre - 1.35}] \
        CLKBO [expr {$centre - 5.6}]  TAIL $centre]
    foreach {left right} {XA XB OA OB OBG OAG} {
        dict set column $right [expr {2 * $centre - [dict get $column $left]}]
    }
    dict set column CLKBR [expr {2 * $centre - [dict get $column CLKB]}]
    dict set column CLKBOR [expr {2 * $centre - [dict get $column CLKBO]}]

    set index 0
    foreach {device x} [concat $latch $tail] {
        lassign [dict get $devices $device] model w l nf
        if {[string match p* $model]} {
            comp_device $model ${device}_$index $x $latch_bottom $w $l $nf top
        } else {
            comp_device $model ${device}_$index $x [expr {$reset_top - $w}] $w $l $nf top
        }
        incr index
    }

    # Latch: the PMOS take their sources from X and send their drains up the
    # O column, the NMOS meet that column and have their sources on the
    # rail. Both gates of a side go to the far side's O.
    foreach {device x} $latch {
        lassign [dict get $devices $device] model w l nf
        set side [expr {$x < $centre ? "A" : "B"}]
        set other [expr {$side eq "A" ? "B" : "A"}]
        lassign [comp_centres $x $l $nf diffusion] outer middle inner
        if {$x > $centre} {
            lassign [list $inner $middle $outer] outer middle inner
        }
        set gates [comp_centres $x $l $nf gate]
        set g1 [tcl::mathfunc::min {*}$gates]
        set g2 [tcl::mathfunc::max {*}$gates]
        set gate_column [dict get $column O${other}G]
        if {[string match p* $model]} {
            # Sources onto the X track, drain up the O column
            set y [dict get $latch_tracks X]
            comp_contact $outer $y
            comp_contact $inner $y metal3
            comp_track $y $outer $riser(X$side)
            comp_contact $middle [dict get $latch_tracks O] metal3
            set gate_y $latch_gates
        } else {
            set y [dict get $reset_tracks O]
            comp_contact $middle $y metal3
            foreach position [list $outer $inner] {
                comp_strap $position [expr {$reset_top - $w + 0.3}] [lindex [dict get $rails VSS_latch] 1]
            }
            set gate_y $reset_gates
        }
        # Gate pads joined and carried to the gate column
        set x1 [expr {min($g1 - 0.23, $gate_column - 0.13)}]
        set x2 [expr {max($g2 + 0.23, $gate_column + 0.13)}]
        rect metal1 $x1 [expr {$gate_y - 0.115}] $x2 [expr {$gate_y + 0.115}]
        via via1 $gate_column $gate_y
        via via2 $gate_column $gate_y
    }

    # Tail fingers: VDD outside, TAIL inside, gates on one CLKB strap
    foreach {device x} $tail {
        if {$device ne "MT"} continue
        lassign [comp_centres $x 0.15 1 diffusion] left right
        if {$x < $centre} {
            set source $left
            set drain $right
        } else {
            set source $right
            set drain $left
        }
        comp_contact $source [dict get $latch_tracks VDD]
        comp_contact $drain [dict get $latch_tracks TAIL]
    }
    comp_track [dict get $latch_tracks TAIL] $riser(TAILL) $riser(TAILR)
    foreach x [list $riser(TAILL) $centre $riser(TAILR)] {
        via via2 $x [dict get $latch_tracks TAIL]
    }
    set clock_left [dict get $column CLKB]
    set clock_right [dict get $column CLKBR]
    rect metal1 [expr {$clock_left - 0.13}] [expr {$latch_gates - 0.115}] \
        [expr {$clock_right + 0.13}] [expr {$latch_gates + 0.115}]
    foreach x [list $clock_left $clock_right] {
        via via1 $x $latch_gates
        via via2 $x $latch_gates
    }
    comp_track [dict get $latch_tracks VDD] {*}$supply_column

    # Tail reset: drain on the TAIL column, source to the rail, gate on CLKB
    set x [dict get $tail MRT]
    lassign [comp_centres $x 0.15 1 diffusion] drain source
    comp_contact $drain [dict get $reset_tracks TAIL] metal3
    comp_strap $source [dict get $reset_tracks TAIL] [lindex [dict get $rails VSS_latch] 1]
    set clock_stubs [list $x]

    # -----------------------------------------------------------------------
    # Resets
    # -----------------------------------------------------------------------
    # Outside the latch NMOS, each with its source on the outer diffusion

    # Device and diffusion centre
    set resets {
        MR1  5.14    MR3  6.265
        MR4 17.135   MR2 18.26
    }

    set drain_x {}
    foreach {device x} $resets {
        lassign [dict get $devices $device] model w l nf
        comp_device $model $device $x [expr {$reset_top - $w}] $w $l $nf top
        lassign [comp_centres $x $l 1 diffusion] left right
        if {$x < $centre} {
            lassign [list $left $right] source drain
        } else {
            lassign [list $right $left] source drain
        }
        comp_strap $source [expr {$reset_top - $w / 2.0}] [lindex [dict get $rails VSS_latch] 1]
        set net [dict get {MR1 XA MR2 XB MR3 OA MR4 OB} $device]
        set y [dict get $reset_tracks [string index $net 0]]
        comp_contact $drain $y
        dict set drain_x $net $drain
        lappend clock_stubs $x
    }

    # Drains to their columns
    foreach net {XA XB OA OB} {
        set y [dict get $reset_tracks [string index $net 0]]
        comp_track $y [dict get $drain_x $net] [dict get $column $net]
        if {[string match X* $net]} {
            via via2 [dict get $column $net] $y
        }
    }

    # Reset gates and the tail reset's gate on one CLKB line
    foreach x $clock_stubs {
        rect metal1 [expr {$x - 0.13}] [expr {$reset_gates - 0.115}] [expr {$x + 0.13}] [expr {$clock_line + 0.16}]
        via via1 $x $clock_line
    }
    comp_track $clock_line [tcl::mathfunc::min {*}$clock_stubs] [tcl::mathfunc::max {*}$clock_stubs]
    foreach net {CLKB CLKBR CLKBO CLKBOR} {
        via via2 [dict get $column $net] $clock_line
    }

    # -----------------------------------------------------------------------
    # Cross-coupling
    # -----------------------------------------------------------------------
    # Each drain column meets the far side's gate column over two metal2
    # levels. OA changes level on metal3 either side of the axis and OB on
    # metal2 at it, and each passes under the other's gate column once.

    set cross {low 21.8 high 22.4}
    set low  [dict get $cross low]
    set high [dict get $cross high]
    set jog  0.5

    via via2 [dict get $column OA] $low
    comp_track $low [dict get $column OA] [expr {$centre - $jog}]
    via via2 [expr {$centre - $jog}] $low
    comp_column [expr {$centre - $jog}] $low $high
    rect metal3 [expr {$centre - $jog - 0.17}] [expr {$high - 0.17}] [expr {$centre + $jog + 0.17}] [expr {$high + 0.17}]
    via via2 [expr {$centre + $jog}] $high
    comp_track $high [expr {$centre + $jog}] [dict get $column OAG]
    via via2 [dict get $column OAG] $high

    via via2 [dict get $column OB] $low
    comp_track $low [expr {$centre + 0.055}] [dict get $column OB]
    rect metal2 [expr {$centre - 0.13}] [expr {$low - 0.13}] [expr {$centre + 0.13}] [expr {$high + 0.13}]
    comp_track $high [dict get $column OBG] [expr {$centre - 0.055}]
    via via2 [dict get $column OBG] $high

    # -----------------------------------------------------------------------
    # Logic
    # -----------------------------------------------------------------------
    # NOR latch and output inverters mirrored about the axis, the CLK
    # inverter on it. Each column holds an NMOS under a PMOS with one gate.

    # Device and gate centre
    set logic {
        MNSPB  6.465   MNSPA  7.965   MNON  9.465   MNCK 11.7
        MNOP  13.935   MNSNA 15.435   MNSNB 16.935
        MPSPB  6.465   MPSPA  7.965   MPON  9.465   MPCK 11.7
        MPOP  13.935   MPSNA 15.435   MPSNB 16.935
    }

    # Diffusion nets, left then right, and metal2 lines between the rows
    set logic_nets {
        MNSPB {VSS QP}   MNSPA {QP VSS}   MNON {OUTN VSS}  MNCK {VSS CLKB}
        MNOP {VSS OUTP}  MNSNA {VSS QN}   MNSNB {QN VSS}
        MPSPB {QP SP_S}  MPSPA {SP_S VDD} MPON {OUTN VDD}  MPCK {VDD CLKB}
        MPOP {VDD OUTP}  MPSNA {VDD SN_S} MPSNB {SN_S QN}
    }
    set lines {land 25.7 CLKB 26.3 QP 26.9 QN 27.5}
    set nmos_contact [expr {$logic_top - 0.21}]
    set pmos_contact [expr {$logic_bottom + 0.5}]
    set vss_logic [dict get $rails VSS_logic]
    set vdd_top [dict get $rails VDD_top]

    set nodes [dict create]
    foreach {device x} $logic {
        lassign [dict get $devices $device] model w l nf
        set pmos [string match p* $model]
        if {$pmos} {
            comp_device $model $device $x $logic_bottom $w $l 1 bottom
            set y [expr {$device eq "MPCK" ? $logic_bottom + 0.7 : $pmos_contact}]
        } else {
            comp_device $model $device $x [expr {$logic_top - $w}] $w $l 1 top
            set y [expr {$device eq "MNCK" ? $logic_top - 0.5 : $nmos_contact}]
            # Gate column up to the PMOS gate contact
            rect metal1 [expr {$x - 0.145}] [expr {$logic_top + 0.205}] \
                [expr {$x + 0.145}] [expr {$logic_bottom - 0.205}]
        }
        foreach position [comp_centres $x $l 1 diffusion] net [dict get $logic_nets $device] {
            if {$net eq "VSS"} {
                comp_strap $position $y [lindex $vss_logic 1]
            } elseif {$net eq "VDD"} {
                comp_strap $position $y [lindex $vdd_top 0]
            } else {
                via mcon $position $y
                dict lappend nodes $net [list $position $y]
            }
        }
    }

    # NOR outputs: the NMOS pair joined by a bar and a riser at its middle,
    # the PMOS output stepped outward and down to the same line
    foreach {net sign} {QP -1 QN 1} {
        set nmos_x {}
        set pmos_x {}
        foreach point [dict get $nodes $net] {
            lassign $point px py
            if {$py < $logic_bottom} {
                lappend nmos_x $px
            } else {
                lappend pmos_x $px
            }
        }
        set line [dict get $lines $net]
        set x1 [tcl::mathfunc::min {*}$nmos_x]
        set x2 [tcl::mathfunc::max {*}$nmos_x]
        set middle [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$x1 - 0.13}] [expr {$nmos_contact - 0.16}] [expr {$x2 + 0.13}] [expr {$nmos_contact + 0.16}]
        rect metal1 [expr {$middle - 0.13}] [expr {$nmos_contact - 0.16}] [expr {$middle + 0.13}] [expr {$line + 0.16}]
        via via1 $middle $line
        set px [lindex $pmos_x 0]
        set drop [expr {$px + $sign * 0.345}]
        rect metal1 [expr {min($px, $drop) - 0.13}] [expr {$pmos_contact - 0.16}] \
            [expr {max($px, $drop) + 0.13}] [expr {$pmos_contact + 0.16}]
        rect metal1 [expr {$drop - 0.13}] [expr {$line - 0.16}] [expr {$drop + 0.13}] [expr {$pmos_contact + 0.16}]
        via via1 $drop $line
        dict set line_x $net [list $drop $middle]
    }

    # Series nodes of the NOR PMOS
    foreach net {SP_S SN_S} {
        set xs [lmap point [dict get $nodes $net] {lindex $point 0}]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$pmos_contact - 0.16}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$pmos_contact + 0.16}]
    }

    # Gates fed from the lines: each NOR output drives its output inverter
    # and the other NOR
    foreach {net gates_on} {QP {MNON MNSNB} QN {MNOP MNSPB}} {
        set y [dict get $lines $net]
        foreach device $gates_on {
            set x [dict get $logic $device]
            via via1 $x $y
            dict lappend line_x $net $x
        }
        comp_track $y [tcl::mathfunc::min {*}[dict get $line_x $net]] [tcl::mathfunc::max {*}[dict get $line_x $net]]
    }

    # Inverter outputs: both diffusions joined by a riser clear of the gate,
    # and carried up on metal3
    set outputs {OUTN -0.47 OUTP 0.47 CLKB 0.42}
    foreach {net offset} $outputs {
        set points [dict get $nodes $net]
        set gate_x [expr {[lindex $points 0 0] - ($offset < 0 ? -0.22 : 0.22)}]
        set output [expr {$gate_x + $offset}]
        set y1 [tcl::mathfunc::min {*}[lmap point $points {lindex $point 1}]]
        set y2 [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
        foreach point $points {
            lassign $point px py
            rect metal1 [expr {min($px, $output) - 0.13}] [expr {$py - 0.16}] [expr {max($px, $output) + 0.13}] [expr {$py + 0.16}]
        }
        rect metal1 [expr {$output - 0.13}] [expr {$y1 - 0.16}] [expr {$output + 0.13}] [expr {$y2 + 0.16}]
        if {$net eq "CLKB"} {
            via via1 $output [dict get $lines CLKB]
        } else {
            via via1 $output $pmos_contact
            via via2 $output $pmos_contact
            comp_column $output $pmos_contact [expr {$height - 0.17}]
            dict set pin_x $net $output
        }
    }
    # CLKB comes down to the reset line outside the drain columns, because
    # on the inner columns it would pass beside the OA crossing's metal3 and
    # not the OB crossing's metal2 (0.1 fF apart, about 1.5 mV at ff).
    set outer_left [dict get $column CLKBO]
    set outer_right [dict get $column CLKBOR]
    comp_track [dict get $lines CLKB] $outer_left $outer_right
    via via2 $outer_left [dict get $lines CLKB]
    via via2 $outer_right [dict get $lines CLKB]

    # Landings of OA, OB and CLK on their gate columns
    set land [dict get $lines land]
    foreach x [list [dict get $column OA] [dict get $column OB] $centre] {
        via via1 $x $land
        via via2 $x $land
    }
    comp_column $centre $land [expr {$height - 0.17}]
    dict set pin_x CLK $centre

    # -----------------------------------------------------------------------
    # Columns
    # -----------------------------------------------------------------------

    # Risers from the pair to the latch row stand over the pair's boundary
    # sources and change to the columns of the rows above on the latch
    # row's tracks.
    set latch_x [dict get $latch_tracks X]
    set latch_tail [dict get $latch_tracks TAIL]
    foreach {net y1 y2} [list XA $low_y $latch_x  XB $low_y $latch_x \
                         TAILL [dict get $pair_tracks TAIL] $latch_tail \
                         TAILR [dict get $pair_tracks TAIL] $latch_tail] {
        comp_column $riser($net) $y1 $y2
        via via2 $riser($net) $y2
    }

    set reach_x [dict get $reset_tracks X]
    foreach {net y1 y2} [list \
        XA   $latch_x                         $reach_x \
        XB   $latch_x                         $reach_x \
        TAIL $latch_tail                      [dict get $reset_tracks TAIL] \
        OA   [dict get $latch_tracks O]       $land \
        OB   [dict get $latch_tracks O]       $land \
        OBG  $latch_gates                     $high \
        OAG  $latch_gates                     $high \
        CLKB   $latch_gates                   $clock_line \
        CLKBR  $latch_gates                   $clock_line \
        CLKBO  $clock_line                    [dict get $lines CLKB] \
        CLKBOR $clock_line                    [dict get $lines CLKB]] {
        comp_column [dict get $column $net] $y1 $y2
    }

    # -----------------------------------------------------------------------
    # Rails, taps and wells
    # -----------------------------------------------------------------------

    foreach {name span} $rails {
        lassign $span y1 y2
        rect metal1 $rail_left $y1 $rail_right $y2
        # The well taps keep 0.2 um inside the well's edge.
        set kind [expr {[string match VDD* $name] ? "n" : "p"}]
        lassign [dict get {n {1.2 0.2} p {0.8 0.15}} $kind] inset margin
        comp_tap $kind [expr {$rail_left + $inset}] [expr {$y1 + $margin}] \
            [expr {$rail_right - $inset}] [expr {$y2 - $margin}]
    }
    rect nwell [expr {$centre - 7.0}] 0 [expr {$centre + 7.0}] [expr {$latch_bottom + 4.8}]

    # The latch PMOS lie more than 15 um from the bottom rail's tap, so the
    # well gets a tap on each side of them as well, onto the VDD track.
    foreach x [list [expr {$centre - 6.55}] [expr {$centre + 6.55}]] {
        comp_tap n [expr {$x - 0.25}] [expr {$latch_bottom + 0.3}] [expr {$x + 0.25}] [expr {$latch_bottom + 4.0}]
        rect metal1 [expr {$x - 0.15}] [expr {$latch_bottom + 0.42}] [expr {$x + 0.15}] [expr {$latch_bottom + 3.88}]
        via via1 $x [dict get $latch_tracks VDD]
    }
    rect nwell [expr {$centre - 7.0}] [expr {$logic_bottom - 0.6}] [expr {$centre + 7.0}] $height

    # VSS rails joined at both ends, VDD rails through the supply columns
    set low_rail [lindex [dict get $rails VSS_latch] 0]
    set high_rail [lindex [dict get $rails VSS_logic] 1]
    rect metal1 $rail_left $low_rail [expr {$rail_left + 0.4}] $high_rail
    rect metal1 [expr {$rail_right - 0.4}] $low_rail $rail_right $high_rail
    set rail_middles [lmap name {VDD_bottom VDD_top} {
        expr {([lindex [dict get $rails $name] 0] + [lindex [dict get $rails $name] 1]) / 2.0}
    }]
    foreach x $supply_column {
        rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
        foreach y $rail_middles {
            via via1 $x $y
            via via2 $x $y
        }
        via via2 $x [dict get $latch_tracks VDD]
    }

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    lassign [dict get $rails VDD_bottom] y1 y2
    pin VDD metal1 $rail_left $y1 $rail_right $y2
    lassign [dict get $rails VSS_latch] y1 y2
    pin VSS metal1 $rail_left $y1 $rail_right $y2
    pin INP metal1 {*}[dict get $heads(RP) outer]
    pin INN metal1 {*}[dict get $heads(RN) outer]
    foreach net {CLK OUTP OUTN} {
        set x [dict get $pin_x $net]
        rect metal3 [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height
        pin $net metal3 [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height
    }

    select top cell
    set bounds [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $bounds
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

drc off
snap internal
draw_quacol_comp
select top cell
gds write build/gds/quacol_comp.gds
quit -noprompt
