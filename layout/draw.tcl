namespace eval draw {
    variable grid 0.005          ;# SG13G2 drawing grid
    variable contact 0.16        ;# Cnt.a
    variable contact_inset 0.07  ;# Cnt.c
    variable tie_width 0.3       ;# one contact row with Cnt.c on both sides
    variable metal_space 0.21    ;# M2.b to M5.b
    # Below 0.6 um the earlier one-island-per-unit drawing of the pairs broke
    # Metal1 area (M1.d) and Metal2 space (M2.b). The floor is kept for the
    # shared diffusion rows, which were not swept below it.
    variable finger_floor 0.6    ;# least finger width
    variable devices 0
}

proc draw::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Via of the given type, centred on x y, size s square.
proc draw::via {layer x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Bounding box of a box list {x1 y1 x2 y2} and one more box; an empty list
# gives the box.
proc draw::union {extent box} {
    if {![llength $extent]} {
        return $box
    }
    lassign $extent ex1 ey1 ex2 ey2
    lassign $box bx1 by1 bx2 by2
    return [list [expr {min($ex1, $bx1)}] [expr {min($ey1, $by1)}] [expr {max($ex2, $bx2)}] [expr {max($ey2, $by2)}]]
}

# Closed ring between an outer box and the same box shrunk by width.
proc draw::ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tie ring of the given diffusion and contact types, with Metal1 over it.
proc draw::tie_ring {tap tap_contact x1 y1 x2 y2} {
    variable contact
    variable contact_inset
    variable tie_width
    ring $tap $x1 $y1 $x2 $y2 $tie_width
    ring metal1 $x1 $y1 $x2 $y2 $tie_width
    ring $tap_contact [expr {$x1 + $contact_inset}] [expr {$y1 + $contact_inset}] \
        [expr {$x2 - $contact_inset}] [expr {$y2 - $contact_inset}] $contact
}

# Port label on a shape drawn in the top cell.
proc draw::pin {name layer x y index} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Bounding box in um of one layer of the edit cell inside a probe box.
proc draw::probe {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 3] <= [lindex $found 1]} {
        error "no $layer found where the kit device should have it ($x1 $y1 $x2 $y2)"
    }
    return $found
}

# Place a kit device with its lower-left corner at the origin; return its cell.
# Magic names a device cell by a short hash of its parameters, and a later
# device whose hash collides is drawn into the same cell, so every cell is
# renamed at once.
proc draw::device {kind name params} {
    variable devices
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name {*}$params
    set hashed [instance list celldef $name]
    set cell ${kind}_[incr devices]
    cellname rename $hashed $cell
    return $cell
}

# Place a kit MOS for probing and open its cell; returns {top cell bbox pitch x0},
# x0 being the left edge of the first finger's strip.
proc draw::open_mos {kind name params l nf} {
    set top [cellname list self]
    set cell [device $kind $name $params]
    load $cell
    select top cell
    set bbox [box values]
    set pitch [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
    return [dict create top $top cell $cell bbox $bbox pitch $pitch x0 [expr {-$nf * $pitch / 2.0}]]
}

# Back to the cell being drawn, without the probe instance.
proc draw::close_mos {probe name} {
    load [dict get $probe top]
    select cell $name
    delete
}

# Geometry of one kit MOS cell with its gate pads on top (topc 1) or below.
proc draw::mos {kind w l nf topc} {
    set params [list w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}] \
        gate_ring 0 conn_gates 0 doports 0]
    set probe [open_mos $kind probe_$kind$nf$topc $params $l $nf]
    dict with probe {}
    lassign $bbox bx1 by1 bx2 by2
    set strip [probe metal2 [expr {$x0 - 0.02}] $by1 [expr {$x0 + 0.02}] $by2]
    set gate [expr {$x0 + $pitch / 2.0}]
    set pad [probe metal2 [expr {$gate - 0.02}] $by1 [expr {$gate + 0.02}] $by2]
    set pad_m1 [probe metal1 [expr {$gate - 0.02}] [lindex $pad 1] [expr {$gate + 0.02}] [lindex $pad 3]]
    close_mos $probe probe_$kind$nf$topc
    return [dict create cell $cell bbox $bbox pitch $pitch nf $nf \
        strip [list [lindex $strip 1] [lindex $strip 3]] \
        pad [list [lindex $pad 1] [lindex $pad 3]] \
        pad_m1 [list [lindex $pad_m1 1] [lindex $pad_m1 3]]]
}

# Geometry of one kit MOS row: one diffusion, every gate its own and
# uncontacted, and the source/drain contacts only up to Metal1, so that the
# caller contacts each gate and strip where its net runs.
proc draw::mos_row {kind w l nf} {
    set params [list w $w l $l nf $nf guard 0 topc 0 botc 0 \
        gate_ring 0 conn_gates 0 doports 0 viasrc 0 viadrn 0]
    set probe [open_mos $kind row_$kind$nf $params $l $nf]
    dict with probe {}
    lassign $bbox bx1 by1 bx2 by2
    # the strip is a contact type, so probe every type with Metal1
    set strip [probe allm1 [expr {$x0 - 0.02}] $by1 [expr {$x0 + 0.02}] $by2]
    close_mos $probe row_$kind$nf
    return [dict create cell $cell bbox $bbox pitch $pitch nf $nf \
        metal1 [list [lindex $strip 1] [lindex $strip 3]]]
}

# Place a cell with its origin at x y.
proc draw::place {cell x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

# Place a cell turned by angle (0, 90, 180, 270) with its origin at x y.
proc draw::place_turned {cell x y angle} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$angle == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $angle child 0 0
    }
}

# Contacts {x net-role} and gates {x} of a device placed at ox.
proc draw::mos_contacts {device ox} {
    set nf [dict get $device nf]
    set pitch [dict get $device pitch]
    set out {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend out [expr {$ox + ($j - $nf / 2.0) * $pitch}] [expr {$j % 2 ? "source" : "drain"}]
    }
    return $out
}

proc draw::mos_gates {device ox} {
    set nf [dict get $device nf]
    set pitch [dict get $device pitch]
    set out {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend out [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $out
}

proc draw::write_gds {cell path} {
    file mkdir [file dirname $path]
    load $cell
    select top cell
    gds write $path
    write_shape $cell $path.shape
}

# Shape record beside the GDS: bounding box, its area and the centre of
# every port label in port order, in um.
proc draw::write_shape {cell path} {
    units microns
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set lines [list "cell $cell" [format "box %.3f %.3f %.3f %.3f" $x1 $y1 $x2 $y2] \
        [format "area %.6f" [expr {($x2 - $x1) * ($y2 - $y1)}]]]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set name [port $index name]
        box 0um 0um 0um 0um
        findlabel $name
        select clear
        select area label
        set found {}
        foreach text [setlabel text] at [setlabel box] {
            if {$text eq $name && $at ni $found} {
                lappend found $at
            }
        }
        set layers [lsort -unique [setlabel layer]]
        select clear
        if {[llength $found] != 1 || [llength $layers] != 1} {
            error "port $name of $cell has [llength $found] labels on [llength $layers] layers where it is found"
        }
        lassign [lindex $found 0] lx ly ux uy
        lappend lines [format "pin %s %s %.3f %.3f" $name [lindex $layers 0] \
            [expr {($lx + $ux) / 2.0}] [expr {($ly + $uy) / 2.0}]]
    }
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}
