# ---------------------------------------------------------------------------
# quacol_core.tcl   Layout of the charge-amplifier core
# ---------------------------------------------------------------------------
# Run from the project's root: make layout.

source layout/draw.tcl

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

# One finger with the centre of its diffusion's bottom edge at (x, y) and
# its gate contact on the given side. The offsets are those of the kit's
# generator (poly end cap, gate contact head and nwell margin).
proc bias_finger {model name x y w l gate} {
    set half [expr {$l / 2.0 + 0.29}]
    if {[string match pfet* $model]} {
        set half [expr {$half + 0.18}]
        set below [expr {$gate eq "top" ? 0.31 : 0.5}]
    } else {
        set below [expr {$gate eq "top" ? 0.13 : 0.44}]
    }
    set top [expr {$gate eq "top"}]
    place $model $name [expr {$x - $half}] [expr {$y - $below}] \
        w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
}

# Substrate or well tap strip, 0.5 um tall and centred on y
proc bias_tap {diffusion x1 x2 y} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc draw_quacol_bias {} {
    load quacol_bias
    set width  28.6
    set height 40.5

    # Devices: model, W and L of one finger, source, drain, gate
    set devices {
        MB1   {nfet_01v8     4.8   1.0 VSS  IBIAS IBIAS}
        MB2   {nfet_01v8     4.8   1.0 VSS  VBP   IBIAS}
        MB3   {nfet_01v8     4.8   1.0 VSS  VBPC  IBIAS}
        MR0   {nfet_01v8     5.6   1.0 VSS  RT    IBIAS}
        MR1   {nfet_01v8_lvt 5.83  0.5 RT   RF    VREF}
        MR5   {nfet_01v8     4.67  0.5 RS   VBN   VBNC}
        MR6   {nfet_01v8     5.83  1.0 VSS  RS    VBN}
        MNC   {nfet_01v8     0.42  0.8 VSS  VBNC  VBNC}
        MP3R  {pfet_01v8     5.625 0.5 VDD  PR    VBP}
        MPN   {pfet_01v8     5.625 0.5 VDD  PN    VBP}
        MR3   {pfet_01v8     6.56  0.5 VDD  RF    VBP}
        MP4R  {pfet_01v8     5.625 0.5 PR   VBP   VBPC}
        MPNC  {pfet_01v8     5.625 0.5 PN   VBNC  VBPC}
        MR4   {pfet_01v8     6.56  0.5 RF   VBN   VBPC}
        MPC   {pfet_01v8     0.42  0.7 VDD  VBPC  VBPC}
        ndummy {nfet_01v8    5.6   1.0 VSS  VSS   VSS}
        pdummy {pfet_01v8    6.56  0.5 VDD  VDD   VDD}
    }

    # Rows: diffusion bottom, gate side, supply, supply line edge, fingers
    # by centre. The IBIAS mirror and the VBP mirror are interdigitated
    # about the centre of their rows.
    set rows {
        sink    {1.8  top    VSS 1.2   {ndummy 2.0 MR0 4.2 MB1 6.4 MB2 8.6 MB3 10.8
                                        MB2 13.0 MB1 15.2 MR0 17.4 ndummy 19.6}}
        replica {10.0 top    VSS 9.4   {MR1 2.0 MR1 3.9 MR5 5.8 MR5 7.7 MR5 9.6 MR5 11.5
                                        MNC 13.5 MR6 15.6 MR6 17.8}}
        cascode {24.1 top    VDD 23.55 {pdummy 3.9 MR4 5.8 MP4R 7.7 MPNC 9.6 MP4R 11.5
                                        MR4 13.4 pdummy 15.3}}
        mirror  {32.4 bottom VDD 39.3  {pdummy 2.0 MR3 3.9 MP3R 5.8 MR3 7.7 MPN 9.6
                                        MR3 11.5 MP3R 13.4 MR3 15.3 pdummy 17.2 MPC 19.3}}
    }

    # Metal2 tracks and metal3 lines
    set tracks {
        sink,VBPC 2.6   sink,VBP 3.6      sink,RT 4.6
        replica,RT 10.6 replica,RS 11.4   replica,VBN 12.2  replica,RF 13.0
        cascode,PR 24.7 cascode,PN 25.5   cascode,RF 26.3   cascode,VBP 27.1
        cascode,VBNC 27.9                 cascode,VBN 28.7
        mirror,RF 33.0  mirror,PR 33.8    mirror,PN 34.6    mirror,VBPC 35.4
    }
    set lines {VREF 1.2 IBIAS 3.0 VBP 4.8 RT 6.6 RF 8.4 PR 10.2 PN 12.0
               VBPC 13.8 VBNC 15.6 VBN 17.4}
    set ports {VREF IBIAS VBP VBPC VBN VBNC}

    # Supply rails, straps and taps
    rect metal1 0 0 $width 1.2
    rect metal1 0 [expr {$height - 1.2}] $width $height
    rect metal1 0.2 8.4 21.6 9.4
    rect metal1 0.2 22.75 21.6 23.55
    foreach x {0.2 20.9} {
        rect metal1 $x 0 [expr {$x + 0.7}] 9.4
        rect metal1 $x 22.75 [expr {$x + 0.7}] $height
    }
    bias_tap psd 0.3 21.5 0.6
    bias_tap psd 0.3 21.5 8.9
    bias_tap nsd 0.3 21.5 23.15
    bias_tap nsd 0.3 21.5 39.9
    rect nwell 0 22.4 22.0 $height

    # Fingers
    set vias {}
    set stops {}
    foreach {row spec} $rows {
        lassign $spec bottom side supply edge order
        set count [dict create]
        set gates [dict create]
        set diodes {}
        foreach {device x} $order {
            lassign [dict get $devices $device] model w l source drain gate
            set index [expr {[dict exists $count $device] ? [dict get $count $device] : 0}]
            dict set count $device [expr {$index + 1}]
            bias_finger $model ${row}_${device}_$index $x $bottom $w $l $side

            set top [expr {$bottom + $w}]
            set pad [expr {[string match pfet* $model] ? 0.205 : 0.16}]
            set left [expr {$x - $l / 2.0}]
            set right [expr {$x + $l / 2.0}]
            if {$side eq "top"} {
                set padlow [expr {$top + $pad}]
                set padhigh [expr {$padlow + 0.23}]
                set inner $top
            } else {
                set padhigh [expr {$bottom - $pad}]
                set padlow [expr {$padhigh - 0.23}]
                set inner $bottom
            }

            # Source and drain strips
            foreach {net centre} [list $source [expr {$left - 0.145}] $drain [expr {$right + 0.145}]] {
                if {$net eq $supply} {
                    if {$edge < $bottom} {
                        rect metal1 [expr {$centre - 0.115}] [expr {$edge - 0.1}] \
                            [expr {$centre + 0.115}] [expr {$bottom + 0.1}]
                    } else {
                        rect metal1 [expr {$centre - 0.115}] [expr {$top - 0.1}] \
                            [expr {$centre + 0.115}] [expr {$edge + 0.1}]
                    }
                } elseif {[dict exists $tracks $row,$net]} {
                    set y [dict get $tracks $row,$net]
                    if {$y > $top} {
                        rect metal1 [expr {$centre - 0.115}] [expr {$top - 0.1}] \
                            [expr {$centre + 0.115}] $y
                    }
                    via via1 $centre $y
                    dict lappend vias $row,$net $centre
                }
            }

            # Gate contacts
            if {$gate eq $supply} {
                rect metal1 [expr {$left - 0.26}] [expr {min($inner, $padlow)}] \
                    [expr {$right + 0.26}] [expr {max($inner, $padhigh)}]
            } elseif {$device eq "MPC"} {
                rect metal1 [expr {$left + 0.02}] $padlow [expr {$right + 0.26}] $padhigh
                rect metal1 [expr {$right - 0.1}] $padlow [expr {$right + 0.26}] [expr {$bottom + 0.1}]
            } else {
                dict lappend gates $gate [list $x $l $padlow $padhigh]
                if {$gate eq $drain} {
                    lappend diodes $gate $right $inner
                }
            }
        }

        # Gate line per gate net
        foreach {net fingers} $gates {
            set x1 1e9
            set x2 -1e9
            set far [expr {$side eq "top" ? -1e9 : 1e9}]
            foreach finger $fingers {
                lassign $finger x l low high
                set x1 [expr {min($x1, $x - $l / 2.0 + 0.02)}]
                set x2 [expr {max($x2, $x + $l / 2.0 - 0.02)}]
                set far [expr {$side eq "top" ? max($far, $low) : min($far, $high)}]
            }
            if {$side eq "top"} {
                set y1 $far
                set y2 [expr {$far + 0.34}]
                foreach finger $fingers {
                    lassign $finger x l low high
                    rect metal1 [expr {$x - $l / 2.0 + 0.02}] $low [expr {$x + $l / 2.0 - 0.02}] $y2
                }
                foreach {diode right end} $diodes {
                    if {$diode eq $net} {
                        rect metal1 [expr {$right - 0.1}] [expr {$end - 0.1}] [expr {$right + 0.26}] $y2
                    }
                }
            } else {
                set y1 [expr {$far - 0.34}]
                set y2 $far
            }
            rect metal1 $x1 $y1 $x2 $y2

            # Gate line to metal3
            set column [dict get $lines $net]
            set y [expr {($y1 + $y2) / 2.0}]
            set x [expr {min(max($column, $x1 + 0.2), $x2 - 0.2)}]
            if {abs($x - $column) < 0.5} {
                set x [expr {$column < ($x1 + $x2) / 2.0 ? $column + 0.5 : $column - 0.5}]
            }
            via via1 $x $y
            via via2 $column $y
            rect metal2 [expr {min($x, $column) - 0.25}] [expr {$y - 0.15}] \
                [expr {max($x, $column) + 0.25}] [expr {$y + 0.15}]
            dict lappend stops $net $y
        }
    }

    # Decoupling capacitor column
    set capacitors {
        CDNC0 0.2  CDNC1 4.04  CDNC2 7.88  CDNC3 11.72  CDBN0 15.56  CDBN1 19.4
        CDPC0 24.0 CDPC1 27.84 CDPC2 31.68 CDPC3 35.52
    }
    set column_left 23.6
    set plate_left [expr {$column_left + 0.2}]
    foreach {name floor} $capacitors {
        place cap_mim_m3_1 $name $column_left [expr {$floor - 0.2}] w 3 l 3
    }
    rect metal3 $column_left 0 [expr {$column_left + 4.86}] 22.6
    rect metal3 $column_left 23.8 [expr {$column_left + 4.86}] 38.72

    # Top plates joined in groups on metal4
    foreach {lower upper} {CDNC0 CDNC1 CDNC1 CDNC2 CDNC2 CDNC3 CDBN0 CDBN1
                           CDPC0 CDPC1 CDPC1 CDPC2 CDPC2 CDPC3} {
        rect metal4 [expr {$plate_left + 1.0}] [expr {[dict get $capacitors $lower] + 2.805}] \
            [expr {$plate_left + 2.0}] [expr {[dict get $capacitors $upper] + 0.195}]
    }

    # VBNC and VBN top plates
    # The via3 pads keep 1.4 um from the capacitor edge, because capm.11
    # asks 1.34 um between a capacitor and unrelated metal3.
    set reach [expr {$plate_left - 1.4}]
    foreach {net name} {VBNC CDNC2 VBN CDBN0} {
        set y [expr {[dict get $capacitors $name] + 1.5}]
        rect metal4 [expr {$reach - 0.5}] [expr {$y - 0.25}] [expr {$plate_left + 0.5}] [expr {$y + 0.25}]
        via via3 [expr {$reach - 0.25}] $y
        rect metal3 [expr {[dict get $lines $net] - 0.2}] [expr {$y - 0.25}] $reach [expr {$y + 0.25}]
        dict lappend stops $net $y
    }

    # VBPC bottom plates
    set y [dict get $tracks mirror,VBPC]
    rect metal3 [expr {$column_left - 1.05}] [expr {$y - 0.2}] [expr {$column_left + 0.1}] [expr {$y + 0.2}]
    via via2 [expr {$column_left - 0.81}] $y
    dict lappend vias mirror,VBPC [expr {$column_left - 0.81}]

    # Supply plates to the rails
    rect metal4 [expr {$plate_left + 1.0}] 38.0 [expr {$plate_left + 1.5}] 40.4
    rect metal3 [expr {$plate_left + 1.0}] 39.9 [expr {$plate_left + 2.1}] 40.4
    via via3 [expr {$plate_left + 1.25}] 40.15
    via via2 [expr {$plate_left + 1.84}] 40.15
    rect metal2 [expr {$plate_left + 1.6}] 39.9 [expr {$plate_left + 2.95}] 40.4
    via via1 [expr {$plate_left + 2.7}] 40.15
    rect metal2 [expr {$plate_left + 3.15}] 0.3 [expr {$plate_left + 4.3}] 0.9
    via via2 [expr {$plate_left + 3.35}] 0.6
    via via1 [expr {$plate_left + 4.0}] 0.6

    # Tracks
    foreach {key y} $tracks {
        set net [lindex [split $key ,] 1]
        set xs [dict get $vias $key]
        if {[dict exists $lines $net]} {
            set column [dict get $lines $net]
            lappend xs $column
            via via2 $column $y
            dict lappend stops $net $y
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
    }

    # Metal3 lines and port pins
    set pins {}
    foreach {net column} $lines {
        set ys [dict get $stops $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $ports} {
            set high [expr {$height - 0.75}]
            dict set pins $net [list [expr {$column - 0.3}] [expr {$height - 1.5}] \
                                    [expr {$column + 0.3}] $height]
            rect metal2 {*}[dict get $pins $net]
            via via2 $column $high
        }
        rect metal3 [expr {$column - 0.2}] [expr {$low - 0.25}] [expr {$column + 0.2}] [expr {$high + 0.25}]
    }

    # Ports in schematic order
    pin VDD metal1 0 [expr {$height - 1.2}] $width $height
    pin VSS metal1 0 0 $width 1.2
    foreach net $ports {
        pin $net metal2 {*}[dict get $pins $net]
    }

    select top cell
    set bounds [box values]
    select clear
    return [lmap value $bounds {expr {$value / 200.0}}]
}

# ---------------------------------------------------------------------------
# OTA
# ---------------------------------------------------------------------------

# The generator gives every finger its own gate and diffusion contacts and
# joins nothing, so A and B fingers of a pair share one strip here and are
# wired apart.

# Place a kit device by the lower-left corner of its diffusion. The offsets
# are the generator's margins for the nwell and the gate contact row.
proc ota_device {model name x y args} {
    set options [dict merge {guard 0 topc 1 botc 1 viasrc 0 viadrn 0} $args]
    set pmos [string match p* $model]
    set left [expr {$pmos ? 0.18 : 0.0}]
    if {[dict get $options botc]} {
        set below [expr {$pmos ? 0.5 : 0.44}]
    } else {
        set below 0.13
    }
    place $model $name [expr {$x - $left}] [expr {$y - $below}] {*}$options
}

# Diffusion width of a strip
proc ota_span {length fingers} {
    return [expr {$fingers * $length + ($fingers + 1) * 0.29}]
}

# Diffusion or gate centres of a strip starting at x
proc ota_centres {x length fingers what} {
    set pitch [expr {$length + 0.29}]
    set first [expr {$what eq "gate" ? 0.29 + $length / 2.0 : 0.145}]
    set count [expr {$what eq "gate" ? $fingers : $fingers + 1}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [expr {$x + $first + $k * $pitch}]
    }
    return $centres
}

# Connect each diffusion whose net has a track (net y) or a rail (net {y rail})
# and return the track contacts by net. Diffusions carry no metal1 of their
# own, because a full metal1 strip adds about 0.4 fF to each neighbour.
proc ota_connect {centres nets tracks {rails {}}} {
    set contacts [dict create]
    foreach x $centres net $nets {
        if {[dict exists $rails $net]} {
            lassign [dict get $rails $net] y rail
            via mcon $x $y
            rect metal1 [expr {$x - 0.115}] [expr {min($y, $rail)}] [expr {$x + 0.115}] [expr {max($y, $rail)}]
        } elseif {[dict exists $tracks $net]} {
            set y [dict get $tracks $net]
            via mcon $x $y
            via via1 $x $y
            dict lappend contacts $net $x
        }
    }
    return $contacts
}

# Metal2 track at height y, or metal3 column at x that reaches half a width
# past its ends to cover the via2 landings there
proc ota_wire {layer position from to} {
    set start [expr {min($from, $to)}]
    set stop [expr {max($from, $to)}]
    if {$layer eq "metal2"} {
        rect metal2 $start [expr {$position - 0.13}] $stop [expr {$position + 0.13}]
    } else {
        rect metal3 [expr {$position - 0.17}] [expr {$start - 0.17}] [expr {$position + 0.17}] [expr {$stop + 0.17}]
    }
}

# Substrate (p) or well (n) tap under a metal1 rail
proc ota_tap {kind x1 y1 x2 y2} {
    rect [dict get {p psubdiff n nsubdiff} $kind] $x1 $y1 $x2 $y2
    rect [dict get {p psc n nsc} $kind] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
    rect mcon   [expr {$x1 + 0.12}] [expr {$y1 + 0.165}] [expr {$x2 - 0.12}] [expr {$y2 - 0.165}]
}

proc draw_quacol_ota {} {
    load quacol_ota
    box 0 0 0 0

    # Floorplan
    set width   33.7
    set height  31.45
    set centre  16.1
    array set bottom {sink 1.3   cascode 8.0   pair 14.6  load 22.6}
    array set finger {sink 5.83  cascode 4.67  pair 5.83  tail 5.6  load 6.56}
    array set tap    {bottom 20.73  top 21.43}

    # Metal2 tracks over the strips
    # FN sits above FP in both the pair and the loads, which evens out the
    # extra drain diffusion that FN has at the ends of the pair.
    array set track {
        sink    {SN 2.5  SP 5.9}
        cascode {SN 8.5  OUTN 9.6  OUTP 10.8  SP 11.9}
        pair    {FP 16.1  TAIL 17.9  FN 19.7}
        load    {FP 23.4  FN 27.0}
    }

    # Metal3 columns
    set column [dict create \
        VBNC 0.6  VBT 2.1  VCMC 30.1  VBP 31.6  VBPC 33.1 \
        OUTN [expr {$centre - 8.25}]  OUTP [expr {$centre + 8.25}] \
        INP  [expr {$centre - 5.25}]  INN  [expr {$centre + 5.25}] \
        SN   [expr {$centre - 4.5}]   SP   [expr {$centre + 4.5}] \
        FN   [expr {$centre - 2.25}]  FP   [expr {$centre + 2.25}]]

    # Rails and substrate ring
    rect metal1 0 0 $width 1.0
    ota_tap p 0.15 0.25 [expr {$width - 0.15}] 0.75
    rect metal1 0 $tap(bottom) $width $tap(top)
    ota_tap p 0.15 [expr {$tap(bottom) + 0.1}] [expr {$width - 0.15}] [expr {$tap(top) - 0.1}]
    foreach x [list 0 [expr {$width - 0.7}]] {
        rect metal1 $x 0 [expr {$x + 0.7}] $tap(top)
        ota_tap p [expr {$x + 0.1}] 0.25 [expr {$x + 0.6}] [expr {$tap(top) - 0.1}]
    }
    rect nwell 0 [expr {$bottom(load) - 0.6}] $width $height
    rect metal1 0 [expr {$height - 1.0}] $width $height
    ota_tap n 0.3 [expr {$height - 0.75}] [expr {$width - 0.3}] [expr {$height - 0.25}]

    # Sinks M6A and M6B
    set x [expr {$centre - [ota_span 1 12] / 2.0}]
    ota_device nfet_01v8 m6 $x $bottom(sink) w $finger(sink) l 1 nf 12 botc 0
    set nets {VSS SN VSS SP VSS SP VSS SN VSS SN VSS SP VSS}
    set diffusions [ota_centres $x 1 12 diffusion]
    set gates [ota_centres $x 1 12 gate]
    set rails [list VSS [list [expr {$bottom(sink) + 0.145}] 0.5]]
    set contacts(sink) [ota_connect $diffusions $nets $track(sink) $rails]
    set pad [expr {$bottom(sink) + $finger(sink) + 0.16}]
    rect metal1 [expr {[lindex $gates 0] - 0.4}] $pad [expr {[lindex $gates end] + 0.4}] [expr {$pad + 0.23}]
    set sinkbias [expr {$pad + 0.16}]
    via via1 [lindex $gates end] $sinkbias
    ota_wire metal2 $sinkbias [lindex $gates end] [dict get $column VCMC]

    # Cascodes M5A and M5B
    set calls {A 2  B 2  A 2  B 6  A 6  B 2  A 2  B 2}
    set span -0.3
    foreach {side fingers} $calls {
        set span [expr {$span + [ota_span 0.5 $fingers] + 0.3}]
    }
    set x [expr {$centre - $span / 2.0}]
    set contacts(cascode) [dict create]
    set gates {}
    set index 0
    foreach {side fingers} $calls {
        set source [dict get {A SN B SP} $side]
        set drain [dict get {A OUTN B OUTP} $side]
        ota_device nfet_01v8 m5_$index $x $bottom(cascode) w $finger(cascode) l 0.5 nf $fingers botc 0
        set nets {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend nets [expr {$k % 2 ? $drain : $source}]
        }
        set found [ota_connect [ota_centres $x 0.5 $fingers diffusion] $nets $track(cascode)]
        dict for {net xs} $found {dict lappend contacts(cascode) $net {*}$xs}
        lappend gates {*}[ota_centres $x 0.5 $fingers gate]
        set x [expr {$x + [ota_span 0.5 $fingers] + 0.3}]
        incr index
    }
    set pad [expr {$bottom(cascode) + $finger(cascode) + 0.16}]
    rect metal1 [expr {[lindex $gates 0] - 0.2}] $pad [expr {[lindex $gates end] + 0.2}] [expr {$pad + 0.23}]
    set cascodebias [expr {$pad + 0.16}]
    via via1 [lindex $gates 0] $cascodebias
    ota_wire metal2 $cascodebias [dict get $column VBNC] [lindex $gates 0]

    # Input pair
    set pair [expr {$centre - [ota_span 0.5 12] / 2.0}]
    ota_device nfet_01v8_lvt m1 $pair $bottom(pair) w $finger(pair) l 0.5 nf 12 topc 0
    set nets {FN TAIL FP TAIL FN TAIL FP TAIL FN TAIL FP TAIL FN}
    set inputs {INP INN INN INP INP INN INN INP INP INN INN INP}
    set inputgates [ota_centres $pair 0.5 12 gate]
    set contacts(pair) [ota_connect [ota_centres $pair 0.5 12 diffusion] $nets $track(pair)]
    set tail [dict get $contacts(pair) TAIL]
    set upper [expr {$bottom(pair) - 0.32}]
    set lower [expr {$bottom(pair) - 1.05}]

    # End dummies and tail halves
    set inner {}
    foreach side {left right} {
        if {$side eq "left"} {
            set dummy [expr {$pair - 0.5 - [ota_span 0.5 1]}]
            set x [expr {$dummy - 0.5 - [ota_span 1 6]}]
        } else {
            set dummy [expr {$pair + [ota_span 0.5 12] + 0.5}]
            set x [expr {$dummy + [ota_span 0.5 1] + 0.5}]
        }
        ota_device nfet_01v8_lvt dummy_$side $dummy $bottom(pair) w $finger(pair) l 0.5 nf 1 topc 0
        set diffusions [ota_centres $dummy 0.5 1 diffusion]
        ota_connect $diffusions {VSS VSS} {} [list VSS [list [expr {$bottom(pair) + $finger(pair) - 0.145}] [expr {$tap(bottom) + 0.1}]]]
        foreach position $diffusions {via mcon $position [expr {$bottom(pair) + 0.145}]}
        # One metal1 patch shorts the dummy's gate, drain and source.
        rect metal1 [expr {$dummy + 0.03}] [expr {$bottom(pair) - 0.39}] [expr {$dummy + 1.05}] [expr {$bottom(pair) + 0.3}]

        ota_device nfet_01v8 m0_$side $x $bottom(pair) w $finger(tail) l 1 nf 6 topc 0
        set nets {VSS TAIL VSS TAIL VSS TAIL VSS}
        set diffusions [ota_centres $x 1 6 diffusion]
        set gates [ota_centres $x 1 6 gate]
        set rails [list VSS [list [expr {$bottom(pair) + $finger(tail) - 0.145}] [expr {$tap(bottom) + 0.1}]]]
        set found [ota_connect $diffusions $nets $track(pair) $rails]
        lappend tail {*}[dict get $found TAIL]
        set pad [expr {$bottom(pair) - 0.39}]
        rect metal1 [expr {[lindex $gates 0] - 0.4}] $pad [expr {[lindex $gates end] + 0.4}] [expr {$pad + 0.23}]
        set end [lindex $gates [expr {$side eq "left" ? "end" : 0}]]
        via via1 $end $upper
        rect metal2 [expr {$end - 0.13}] [expr {$bottom(pair) - 1.7}] [expr {$end + 0.13}] [expr {$upper + 0.13}]
        lappend inner $end
    }

    # Tail gates joined under the pair
    rect metal2 [expr {[lindex $inner 0] - 0.13}] [expr {$bottom(pair) - 1.7}] \
        [expr {[lindex $inner 1] + 0.13}] [expr {$bottom(pair) - 1.44}]
    via via1 [dict get $column VBT] $upper

    # Input gate straps
    # INP takes the upper strap on the left and the lower one on the right,
    # INN the other way round, so that both get the same stubs and neighbours.
    foreach x $inputgates net $inputs {
        if {($net eq "INP") == ($x < $centre)} {
            via via1 $x $upper
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$lower - 0.16}] [expr {$x + 0.13}] [expr {$bottom(pair) - 0.16}]
            via via1 $x $lower
        }
    }
    ota_wire metal2 $upper [expr {$centre - 5.4}] [expr {$centre - 0.5}]
    via via2 [expr {$centre - 0.5}] $upper
    ota_wire metal3 [expr {$centre - 0.5}] $upper $lower
    rect metal3 [expr {$centre - 0.67}] [expr {$lower - 0.17}] [expr {$centre + 0.67}] [expr {$lower + 0.17}]
    via via2 [expr {$centre + 0.5}] $lower
    ota_wire metal2 $lower [expr {$centre + 0.5}] [expr {$centre + 4.6}]
    ota_wire metal2 $lower [expr {$centre - 4.6}] [expr {$centre + 0.13}]
    rect metal2 [expr {$centre - 0.13}] [expr {$lower - 0.13}] [expr {$centre + 0.13}] [expr {$upper + 0.13}]
    ota_wire metal2 $upper [expr {$centre - 0.13}] [expr {$centre + 5.4}]

    # Loads M3 and cascodes M4
    # One strip holds both, so every FN diffusion is shared by an M3 drain and
    # an M4 source. Units of six fingers are ordered A B B A A B, mirrored in
    # the right half.
    set unit   {VDD FN OUTN FN VDD FN}
    set mirror {VDD FN VDD FN OUTN FN}
    set nets {}
    foreach {side shape} {A unit  B unit  B unit  A mirror  A mirror  B mirror} {
        foreach net [set $shape] {
            if {$side eq "B"} {set net [string map {FN FP OUTN OUTP} $net]}
            lappend nets $net
        }
    }
    lappend nets VDD
    set x [expr {$centre - [ota_span 0.5 36] / 2.0}]
    ota_device pfet_01v8 m34 $x $bottom(load) w $finger(load) l 0.5 nf 36 topc 0
    set diffusions [ota_centres $x 0.5 36 diffusion]
    set gates [ota_centres $x 0.5 36 gate]
    set low [expr {$bottom(load) + $finger(load) - 0.145}]
    set high [expr {$low + 1.1}]
    set contacts(load) [ota_connect $diffusions $nets $track(load) [list VDD [list $low [expr {$height - 0.9}]]]]

    # Load gates
    set cascodes {}
    foreach x $gates left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
        if {[string match OUT* $left] || [string match OUT* $right]} {
            via via1 $x [expr {$bottom(load) - 0.32}]
            lappend cascodes $x
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$bottom(load) - 1.0}] [expr {$x + 0.13}] [expr {$bottom(load) - 0.16}]
        }
    }
    rect metal1 [expr {[lindex $gates 0] - 0.13}] [expr {$bottom(load) - 1.0}] \
        [dict get $column VBP] [expr {$bottom(load) - 0.74}]
    via via1 [dict get $column VBP] [expr {$bottom(load) - 0.87}]
    ota_wire metal2 [expr {$bottom(load) - 0.32}] [expr {[lindex $cascodes 0] - 0.16}] [dict get $column VBPC]

    # Output tracks
    # They run above the strip, clear of the folding nodes, and swap heights
    # at the centre so that OUTN and OUTP see the same neighbours.
    foreach x $diffusions net $nets {
        if {![string match OUT* $net]} continue
        set side [expr {$x < $centre ? "left" : "right"}]
        set y [expr {"$net$side" in {OUTNleft OUTPright} ? $low : $high}]
        via mcon $x $low
        rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $y
        via via1 $x $y
        dict lappend outputs $net$side $x
    }
    set turn [expr {$centre - 0.5}]
    ota_wire metal2 $low [expr {[lindex [dict get $outputs OUTNleft] 0] - 0.16}] $turn
    via via2 $turn $low
    ota_wire metal3 $turn $low $high
    rect metal3 [expr {$turn - 0.17}] [expr {$high - 0.17}] [expr {$centre + 0.67}] [expr {$high + 0.17}]
    via via2 [expr {$centre + 0.5}] $high
    ota_wire metal2 $high [expr {$centre + 0.5}] [expr {[lindex [dict get $outputs OUTNright] end] + 0.16}]
    ota_wire metal2 $high [expr {[lindex [dict get $outputs OUTPleft] 0] - 0.16}] [expr {$centre + 0.13}]
    rect metal2 [expr {$centre - 0.13}] [expr {$low - 0.13}] [expr {$centre + 0.13}] [expr {$high + 0.13}]
    ota_wire metal2 $low [expr {$centre - 0.13}] [expr {[lindex [dict get $outputs OUTPright] end] + 0.16}]

    # Strip tracks
    foreach strip {sink cascode load} {
        dict for {net xs} $contacts($strip) {
            ota_wire metal2 [dict get $track($strip) $net] \
                [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        }
    }
    # FP runs the full length of FN, because the pair has A fingers at both ends.
    set ends [dict get $contacts(pair) FN]
    foreach net {FN FP} {
        ota_wire metal2 [dict get $track(pair) $net] [expr {[lindex $ends 0] - 0.16}] [expr {[lindex $ends end] + 0.16}]
    }
    ota_wire metal2 [dict get $track(pair) TAIL] \
        [expr {[tcl::mathfunc::min {*}$tail] - 0.16}] [expr {[tcl::mathfunc::max {*}$tail] + 0.16}]

    # Columns
    set reach [expr {$height - 0.75}]
    set links [list \
        SN   [dict get $track(sink) SN]       [dict get $track(cascode) SN] \
        SP   [dict get $track(sink) SP]       [dict get $track(cascode) SP] \
        FN   [dict get $track(pair) FN]       [dict get $track(load) FN] \
        FP   [dict get $track(pair) FP]       [dict get $track(load) FP] \
        OUTN [dict get $track(cascode) OUTN]  $low \
        OUTP [dict get $track(cascode) OUTP]  $low \
        OUTN $low                             $reach \
        OUTP $low                             $reach \
        INP  $upper                           $reach \
        INN  $upper                           $reach \
        VBT  $upper                           $reach \
        VCMC $sinkbias                        $reach \
        VBNC $cascodebias                     $reach \
        VBP  [expr {$bottom(load) - 0.87}]    $reach \
        VBPC [expr {$bottom(load) - 0.32}]    $reach]
    foreach {net y1 y2} $links {
        set x [dict get $column $net]
        ota_wire metal3 $x $y1 $y2
        via via2 $x $y1
        via via2 $x $y2
    }
    # OUTP leaves the cascodes one track above OUTN, so a stub evens out the lengths.
    ota_wire metal3 [dict get $column OUTP] [dict get $track(cascode) OUTN] [dict get $track(cascode) OUTP]

    # Ports
    pin VDD metal1 0 [expr {$height - 1.0}] $width $height
    pin VSS metal1 0 0 $width 1.0
    foreach net {INP INN OUTP OUTN VCMC VBT VBP VBPC VBNC} {
        set x [dict get $column $net]
        rect metal2 [expr {$x - 0.25}] [expr {$height - 1.0}] [expr {$x + 0.25}] $height
        pin $net metal2 [expr {$x - 0.25}] [expr {$height - 1.0}] [expr {$x + 0.25}] $height
    }

    select top cell
    set bounds [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $bounds
}

# ---------------------------------------------------------------------------
# CMFB
# ---------------------------------------------------------------------------

# Single-finger device placed by gate centre and diffusion bottom.
# The offsets run from each generator's box corner to those two points.
proc cmfb_device {kind name gx yd} {
    set kinds {
        switch_n {nfet_01v8_lvt {w 0.42 l 0.15 nf 1 guard 0 topc 0} 0.365 0.44}
        switch_p {pfet_01v8_lvt {w 0.84 l 0.35 nf 1 guard 0 botc 0} 0.645 0.31}
        logic_n  {nfet_01v8     {w 0.42 l 0.15 nf 1 guard 0 botc 0} 0.365 0.13}
        logic_p  {pfet_01v8     {w 0.84 l 0.15 nf 1 guard 0 topc 0} 0.545 0.50}
        nor_p    {pfet_01v8     {w 1.68 l 0.15 nf 1 guard 0 topc 0} 0.545 0.50}
    }
    lassign [dict get $kinds $kind] model options dx dy
    place $model $name [expr {$gx - $dx}] [expr {$yd - $dy}] {*}$options
}

# Rectangle from any two opposite corners
proc cmfb_rect {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Smallest drawn contact centred on a point
proc cmfb_via {layer x y} {
    set half [dict get {viali 0.085 via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Tap strip under a metal1 rail
proc cmfb_tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.33}] [expr {$x2 - 0.1}] [expr {$y + 0.33}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.25}] [expr {$x2 - 0.2}] [expr {$y - 0.08}]
    rect viali [expr {$x1 + 0.2}] [expr {$y + 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.25}]
}

proc draw_quacol_cmfb {} {
    load quacol_cmfb

    # Floorplan
    set width      44.6
    set height     22.8
    set centre     26.4
    set pitch      9.26
    set bottom_row 3.5
    set top_row    8.2
    set strap      10.45
    set nfet_row   13.0
    set pfet_row   18.7
    set vdd_rail   21.6
    set swap       {OUTP OUTN OUTN OUTP RTP RTN RTN RTP RBP RBN RBN RBP}

    # Metal2 levels
    set track {}
    foreach {net k} {VREF 0 OUTP 1 RTP 2 RBP 3 VCMC 4 RBN 5 RTN 6 OUTN 7 VBN 8} {
        dict set track $net [expr {$nfet_row + 0.8 + 0.5 * $k}]
    }
    set line {}
    foreach {net k} {SH 0 SHB 1 RC 2 RCB 3 CMCB 4 RCD 5 CMC 6 SHD 6} {
        dict set line $net [expr {$nfet_row + 1.15 + 0.5 * $k}]
    }
    set bus [dict create \
        RC  [expr {$strap + 0.95}]    SH  [expr {$strap + 1.55}] \
        RCB [expr {$vdd_rail - 1.3}]  SHB [expr {$vdd_rail - 0.7}]]
    set track_x {}
    set line_x  {}
    set bus_x   {}
    set bar_x   {}

    # -----------------------------------------------------------------------
    # Capacitor array
    # -----------------------------------------------------------------------

    # CSP CRP CRN CSN over CSN CRN CRP CSP, right half flipped
    set units {
        CSP0 0 top  CSN0 0 bottom  CRP0 1 top  CRN0 1 bottom
        CRN1 2 top  CRP1 2 bottom  CSN1 3 top  CSP1 3 bottom
    }
    foreach {name column row} $units {
        set ux [expr {$centre + ($column - 1.5) * $pitch}]
        set uy [expr {$row eq "top" ? $top_row : $bottom_row}]
        place cap_mim_m3_1 $name [expr {$ux - 2.43}] [expr {$uy - 1.7}] w 3 l 3
        if {$column >= 2} {
            select cell $name
            sideways
            select clear
        }
    }

    # Plate taps of the left half, mirrored onto the right half.
    # Unrelated metal3 must stay 1.34 um from capm and 0.4 um from a plate,
    # also within one net, which sets the gaps.
    set outer_unit [expr {$centre - 1.5 * $pitch}]
    set inner_unit [expr {$centre - 0.5 * $pitch}]
    set outer_gap  [expr {$outer_unit + 2.43}]
    set centre_gap [expr {$inner_unit + 2.43}]
    set taps [list \
        bottom OUTP $outer_unit $top_row    [expr {$outer_gap + 0.4}] \
        bottom OUTN $outer_unit $bottom_row [expr {$outer_gap + 1.2}] \
        top    RBN  $inner_unit $bottom_row [expr {$outer_gap + 2.0}] \
        top    RBP  $inner_unit $top_row    [expr {$outer_gap + 2.8}] \
        bottom RTP  $inner_unit $top_row    [expr {$centre_gap + 0.4}] \
        bottom RTN  $inner_unit $bottom_row [expr {$centre_gap + 1.2}]]
    foreach side {left right} {
        foreach {plate net ux uy x1} $taps {
            set x2    [expr {$x1 + 0.4}]
            set edge  [expr {$ux + 2.43}]
            set inner [expr {$ux - 1.7}]
            if {$side eq "right"} {
                set net [string map $swap $net]
                foreach var {x1 x2 edge inner} {
                    set $var [expr {2 * $centre - [set $var]}]
                }
            }
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {[dict get $track $net] + 0.15}]

            # Each riser runs as high as its mirror, so both cross the same tracks.
            set mirror_y [expr {[dict get $track [string map $swap $net]] + 0.15}]
            set top [expr {max($y, $mirror_y) + 0.2}]
            if {$plate eq "bottom"} {
                cmfb_rect metal3 $edge [expr {$uy - 0.3}] $x2 [expr {$uy + 0.3}]
                cmfb_rect metal3 $x1 [expr {$uy - 0.3}] $x2 $top
            } else {
                cmfb_rect metal4 $inner [expr {$uy - 0.2}] $x1 [expr {$uy + 0.2}]
                cmfb_rect metal3 $x1 [expr {$uy - 0.2}] $x2 $top
                cmfb_via via3 $x $uy
            }
            cmfb_via via2 $x $y
            dict lappend track_x $net $x
        }
    }

    # Sense top plates through the row gap
    set gap_y  [expr {($bottom_row + $top_row) / 2.0}]
    set exit_x [expr {$centre + 1.5 * $pitch + 2.43 + 1.4}]
    set sense  [expr {$outer_unit - 0.73}]
    rect metal4 [expr {$sense - 0.5}] [expr {$gap_y - 0.2}] \
        [expr {$exit_x + 0.2}] [expr {$gap_y + 0.2}]
    foreach x [list $sense [expr {2 * $centre - $sense}]] {
        rect metal4 [expr {$x - 0.5}] [expr {$bottom_row + 1.0}] \
            [expr {$x + 0.5}] [expr {$top_row - 1.0}]
    }

    # VCMC riser along both rows to the top edge
    rect metal3 [expr {$exit_x - 0.2}] [expr {$bottom_row - 1.7}] \
        [expr {$exit_x + 0.2}] [expr {$vdd_rail + 0.2}]
    cmfb_via via3 $exit_x $gap_y
    cmfb_via via2 $exit_x [expr {[dict get $track VCMC] + 0.15}]

    # The VCMC track reaches as far left as right, over the same risers.
    dict lappend track_x VCMC $exit_x [expr {$outer_gap + 0.4}]

    # -----------------------------------------------------------------------
    # Transmission gates
    # -----------------------------------------------------------------------

    # OUTP half from the outside in: offset, left and right nets, phase
    set gates {
        MSC 4.9 VREF RTP  RC
        MSA 3.5 RTP  OUTP SH
        MSD 2.1 VBN  RBP  RC
        MSB 0.7 RBP  VCMC SH
    }
    foreach side {P N} {
        foreach {name offset left right phase} $gates {
            if {$side eq "P"} {
                set gx [expr {$centre - $offset}]
            } else {
                set gx [expr {$centre + $offset}]
                lassign [list [string map $swap $right] [string map $swap $left]] left right
            }
            cmfb_device switch_n ${name}${side}N $gx $nfet_row
            cmfb_device switch_p ${name}${side}P $gx $pfet_row

            # Source and drain bars
            foreach net [list $left $right] sign {-1 1} {
                set outer [expr {$gx + $sign * 0.465}]
                set inner [expr {$gx + $sign * 0.205}]
                cmfb_rect metal1 $outer $nfet_row $inner [expr {$pfet_row + 0.84}]
                dict lappend bar_x $net [expr {($outer + $inner) / 2.0}]
            }

            # Gate stubs
            set y [dict get $bus $phase]
            rect metal1 [expr {$gx - 0.145}] [expr {$y - 0.05}] \
                [expr {$gx + 0.145}] [expr {$nfet_row - 0.16}]
            cmfb_via via1 $gx [expr {$y + 0.15}]
            dict lappend bus_x $phase $gx
            set y [dict get $bus ${phase}B]
            rect metal1 [expr {$gx - 0.155}] [expr {$pfet_row + 1.045}] \
                [expr {$gx + 0.155}] [expr {$y + 0.35}]
            cmfb_via via1 $gx [expr {$y + 0.15}]
            dict lappend bus_x ${phase}B $gx
        }
    }

    # Neighbouring bars of one net
    dict for {net positions} $bar_x {
        set groups {}
        foreach x [lsort -real $positions] {
            if {[llength $groups] && $x - [lindex $groups end end] < 1.2} {
                lset groups end end+1 $x
            } else {
                lappend groups [list $x]
            }
        }
        foreach group $groups {
            set x1 [lindex $group 0]
            set x2 [lindex $group end]
            rect metal1 [expr {$x1 - 0.13}] $nfet_row [expr {$x2 + 0.13}] [expr {$pfet_row + 0.84}]
            set x [expr {($x1 + $x2) / 2.0}]
            cmfb_via via1 $x [expr {[dict get $track $net] + 0.15}]
            dict lappend track_x $net $x
        }
    }

    # -----------------------------------------------------------------------
    # Phase generator
    # -----------------------------------------------------------------------

    # nfet, pfet, pfet kind, gate, nfet left and right, pfet left and right
    set columns {
        MI0N  MI0P  logic_p CMC  VSS CMCB VDD  CMCB
        MG1NA MG1PA nor_p   CMC  VSS SH   VDD  MG1X
        MG1NB MG1PB nor_p   RCD  SH  VSS  MG1X SH
        MI1N  MI1P  logic_p SH   VSS SHB  VDD  SHB
        MI2N  MI2P  logic_p SHB  VSS SHD  VDD  SHD
        MG2NA MG2PA nor_p   CMCB VSS RC   VDD  MG2X
        MG2NB MG2PB nor_p   SHD  RC  VSS  MG2X RC
        MI3N  MI3P  logic_p RC   VSS RCB  VDD  RCB
        MI4N  MI4P  logic_p RCB  VSS RCD  VDD  RCD
    }
    set gx 1.2
    set previous $gx
    foreach {nfet pfet pfet_kind gate nfet_left nfet_right pfet_left pfet_right} $columns {
        cmfb_device logic_n $nfet $gx $nfet_row
        cmfb_device $pfet_kind $pfet $gx $pfet_row
        set pfet_top [expr {$pfet_row + ($pfet_kind eq "nor_p" ? 1.68 : 0.84)}]

        # Gate column
        rect metal1 [expr {$gx - 0.145}] [expr {$nfet_row + 0.58}] \
            [expr {$gx + 0.145}] [expr {$pfet_row - 0.205}]
        cmfb_via via1 $gx [expr {[dict get $line $gate] + 0.15}]
        dict lappend line_x $gate $gx

        # Supply strips
        foreach net [list $nfet_left $nfet_right] sign {-1 1} {
            if {$net eq "VSS"} {
                cmfb_rect metal1 [expr {$gx + $sign * 0.105}] [expr {$nfet_row - 0.2}] \
                    [expr {$gx + $sign * 0.335}] $nfet_row
            }
        }
        foreach net [list $pfet_left $pfet_right] sign {-1 1} {
            if {$net eq "VDD"} {
                cmfb_rect metal1 [expr {$gx + $sign * 0.105}] $pfet_top \
                    [expr {$gx + $sign * 0.335}] $vdd_rail
            }
        }

        # Output, stepped clear of the gate column
        set x_out [expr {$gx + 0.42}]
        if {$nfet_right eq $pfet_right} {
            set y [expr {[dict get $line $nfet_right] + 0.15}]
            rect metal1 [expr {$gx + 0.105}] $nfet_row [expr {$gx + 0.55}] [expr {$nfet_row + 0.42}]
            rect metal1 [expr {$gx + 0.105}] $pfet_row [expr {$gx + 0.55}] $pfet_top
            rect metal1 [expr {$gx + 0.29}] $nfet_row [expr {$gx + 0.55}] $pfet_top
            cmfb_via via1 $x_out $y
            dict lappend line_x $nfet_right $x_out
        } elseif {$nfet_left eq $pfet_right} {
            set y [expr {[dict get $line $pfet_right] + 0.15}]
            rect metal1 [expr {$gx + 0.105}] $pfet_row [expr {$gx + 0.55}] $pfet_top
            rect metal1 [expr {$gx + 0.29}] [expr {$y - 0.2}] [expr {$gx + 0.55}] $pfet_top
            cmfb_via via1 $x_out $y
            dict lappend line_x $pfet_right $x_out

            # NOR legs
            set x_left [expr {$previous + 0.105}]
            set x_right [expr {$gx - 0.105}]
            set x_mid [expr {($previous + $gx) / 2.0}]
            rect metal1 $x_left $nfet_row $x_right [expr {$nfet_row + 0.42}]
            rect metal1 [expr {$x_mid - 0.13}] $nfet_row [expr {$x_mid + 0.13}] [expr {$y + 0.2}]
            cmfb_via via1 $x_mid $y
            dict lappend line_x $nfet_left $x_mid
            rect metal1 $x_left $pfet_row $x_right [expr {$pfet_row + 0.5}]
        }
        set previous $gx
        set gx [expr {$gx + 1.3}]
    }

    # Phase outputs onto their buses
    foreach {net k} {RCB 0 SHB 1 RC 2 SH 3} {
        set x [expr {$outer_gap - 0.3 - 0.7 * $k}]
        set y1 [expr {[dict get $line $net] + 0.15}]
        set y2 [expr {[dict get $bus $net] + 0.15}]
        cmfb_rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
            [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
        cmfb_via via2 $x $y1
        cmfb_via via2 $x $y2
        dict lappend line_x $net $x
        dict lappend bus_x $net $x
    }

    # -----------------------------------------------------------------------
    # Port feeds and metal2 runs
    # -----------------------------------------------------------------------

    set pin_x [dict create \
        VREF [expr {$centre - 2.8}]  VBN  [expr {$centre + 2.8}] \
        OUTP [expr {$centre - 4.6}]  OUTN [expr {$centre + 4.6}] \
        CMC  1.85                    VCMC $exit_x]

    # Control input
    set x [dict get $pin_x CMC]
    set y [expr {[dict get $line CMC] + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_rail + 0.2}]
    cmfb_via via2 $x $y
    dict lappend line_x CMC $x

    # Feeds onto tracks
    # The feeds of a pair both reach down to the lower of their two tracks.
    foreach net {VREF VBN OUTP OUTN} {
        set x [dict get $pin_x $net]
        set y [expr {[dict get $track $net] + 0.15}]
        set mirror_y [expr {[dict get $track [string map $swap $net]] + 0.15}]
        rect metal3 [expr {$x - 0.2}] [expr {min($y, $mirror_y) - 0.2}] \
            [expr {$x + 0.2}] [expr {$vdd_rail + 0.2}]
        cmfb_via via2 $x $y
        dict lappend track_x $net $x
    }

    # Tracks, generator lines and buses
    foreach {runs levels} [list $track_x $track $line_x $line $bus_x $bus] {
        dict for {net positions} $runs {
            set y [dict get $levels $net]
            rect metal2 [expr {[tcl::mathfunc::min {*}$positions] - 0.2}] $y \
                [expr {[tcl::mathfunc::max {*}$positions] + 0.2}] [expr {$y + 0.3}]
        }
    }

    # -----------------------------------------------------------------------
    # Taps, rails and well
    # -----------------------------------------------------------------------

    rect nwell 0 [expr {$pfet_row - 0.5}] $width $height
    cmfb_tap nsubdiff nsubdiffcont 0.3 [expr {$width - 0.3}] [expr {$vdd_rail + 0.6}]
    rect metal1 0 $vdd_rail $width $height

    cmfb_tap psubdiff psubdiffcont 0.3 [expr {$width - 0.3}] 0.6
    rect metal1 0 0 $width 1.2
    cmfb_tap psubdiff psubdiffcont 0.3 [expr {$centre + 6.0}] [expr {$strap + 0.35}]
    rect metal1 0 $strap [expr {$centre + 6.0}] [expr {$strap + 0.7}]
    rect metal1 0 $strap [expr {$previous + 0.75}] [expr {$nfet_row - 0.2}]
    rect metal1 0 0 2.0 [expr {$strap + 0.7}]

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------

    pin VDD metal1 0 $vdd_rail $width $height
    pin VSS metal1 0 0 $width 1.2
    foreach net {VREF VBN OUTP OUTN CMC VCMC} {
        set x [dict get $pin_x $net]
        set y [expr {$vdd_rail - 0.2}]
        rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $height
        cmfb_via via2 $x $vdd_rail
        pin $net metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $height
    }

    return [list 0 0 $width $height]
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

proc draw_quacol_core {} {
    set bounds(bias) [draw_quacol_bias]
    set bounds(ota)  [draw_quacol_ota]
    set bounds(cmfb) [draw_quacol_cmfb]

    # Blocks in a row, tops aligned
    load quacol_core
    set gap 3.0
    set top 0.0
    foreach block {bias ota cmfb} {
        set top [expr {max($top, [lindex $bounds($block) 3])}]
    }
    set x 0.0
    foreach block {bias ota cmfb} {
        set origin($block) [list $x [expr {$top - [lindex $bounds($block) 3]}]]
        lassign $origin($block) left bottom
        box [um $left]i [um $bottom]i [um $left]i [um $bottom]i
        getcell quacol_$block child 0 0
        set x [expr {$x + [lindex $bounds($block) 2] + $gap}]
    }
    set width [expr {$x - $gap}]

    # VDD rails joined across the gaps, VSS rails by straps in the gaps
    set rail 1.0
    rect metal1 0 [expr {$top - $rail}] $width $top
    foreach {left right} {bias ota ota cmfb} {
        set x1 [expr {[lindex $origin($left) 0] + [lindex $bounds($left) 2]}]
        set x2 [lindex $origin($right) 0]
        set low [lindex $origin($left) 1]
        set high [lindex $origin($right) 1]
        if {$low > $high} {
            lassign [list $low $high] high low
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        rect metal1 [expr {$middle - 0.75}] $low [expr {$middle + 0.75}] [expr {$high + $rail}]
        rect metal1 $x1 [lindex $origin($left) 1] $middle [expr {[lindex $origin($left) 1] + $rail}]
        rect metal1 $middle [lindex $origin($right) 1] $x2 [expr {[lindex $origin($right) 1] + $rail}]
    }

    # Block pins: block, pin, x range of the pin in the block
    set pins {
        bias VREF  {0.9 1.5}     bias IBIAS {2.7 3.3}     bias VBP  {4.5 5.1}
        bias VBPC  {13.5 14.1}   bias VBNC  {15.3 15.9}   bias VBN  {17.1 17.7}
        ota  VBNC  {0.35 0.85}   ota  VBT   {1.85 2.35}   ota  OUTN {7.6 8.1}
        ota  INP   {10.6 11.1}   ota  INN   {21.1 21.6}   ota  OUTP {24.1 24.6}
        ota  VCMC  {29.85 30.35} ota  VBP   {31.35 31.85} ota  VBPC {32.85 33.35}
        cmfb CMC   {1.6 2.1}     cmfb OUTP  {21.55 22.05} cmfb VREF {23.35 23.85}
        cmfb VBN   {28.95 29.45} cmfb OUTN  {30.75 31.25} cmfb VCMC {43.87 44.37}
    }

    # Nets of the core, the block pins they join (OTA's VCMC is VCMG here)
    set rename {ota,VBT IBIAS ota,VCMC VCMG}
    foreach {block pin range} $pins {
        set net [expr {[dict exists $rename $block,$pin] ? [dict get $rename $block,$pin] : $pin}]
        lassign $range x1 x2
        set x0 [lindex $origin($block) 0]
        lappend stubs($net) [list [expr {$x0 + $x1}] [expr {$x0 + $x2}]]
    }

    # Channel above the blocks, one metal3 track a net that joins pins
    set tracks {VBNC IBIAS VBPC VBP OUTN OUTP VBN VREF}
    set pitch 1.0
    set first [expr {$top + 1.0}]
    set ceiling [expr {$first + [llength $tracks] * $pitch + 0.5}]
    foreach net $tracks {
        set y [expr {$first + [lsearch $tracks $net] * $pitch}]
        set low 1e9
        set high -1e9
        foreach stub $stubs($net) {
            lassign $stub x1 x2
            set centre [expr {($x1 + $x2) / 2.0}]
            set low [expr {min($low, $centre)}]
            set high [expr {max($high, $centre)}]
            rect metal2 $x1 [expr {$top - 0.2}] $x2 [expr {$y + 0.3}]
            via via2 $centre $y
        }
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    }

    # Ports on metal2, a joined net from its first pin. The OTA's inputs and
    # common-mode gate stop below the channel, so that no output or reference
    # track crosses these high-impedance nets.
    set ports {VREF IBIAS INP INN OUTP OUTN CMC VCMC VCMG VBN}
    set short {INP INN VCMG}
    pin VDD metal1 0 [expr {$top - $rail}] 1.0 $top
    lassign $origin(bias) left bottom
    pin VSS metal1 $left $bottom [expr {$left + 1.0}] [expr {$bottom + $rail}]
    foreach net $ports {
        lassign [lindex $stubs($net) 0] x1 x2
        set end [expr {$net in $short ? $first - 0.5 : $ceiling}]
        rect metal2 $x1 [expr {$top - 0.2}] $x2 $end
        pin $net metal2 $x1 [expr {$end - 0.4}] $x2 $end
    }
    return [list 0 0 $width $ceiling]
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

drc off
snap internal
draw_quacol_core
select top cell
gds write build/gds/quacol_core.gds
quit -noprompt
