set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]

namespace eval isoring {
    variable spec {
        name      {text}
        inner     {text}
        inner_gds {text}
        gds       {text}
    }
    variable well_gap 0.6   ;# nmosi.c, 0.39 from the n-well to the isolated actives
    variable ring_w 1.2     ;# nmosi.d, n-well over nBuLay 0.62 wide all round
    variable sub_gap 0.8    ;# NBL.f, unrelated p+ 0.5 from nBuLay
    variable tap_w 0.4
}

proc isoring::main {args} {
    args::run {
        isoring::build [isoring::options $args]
    }
    exit 0
}

proc isoring::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    if {![file readable [dict get $options inner_gds]]} {
        error "argument -inner_gds: cannot read [dict get $options inner_gds]"
    }
    return $options
}

# Label positions of the inner cell, in its own coordinates.
proc isoring::inner_ports {inner names} {
    load $inner
    set found {}
    foreach name $names {
        # findlabel leaves no box unless one is already set
        box 0um 0um 0um 0um
        if {[catch {findlabel $name}] || [llength [box values]] != 4} {
            error "inner cell $inner has no label $name"
        }
        lassign [box values] x1 y1 x2 y2
        dict set found $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $found
}

proc isoring::build {options} {
    variable well_gap
    variable ring_w
    variable sub_gap
    variable tap_w
    dict with options {}
    units microns

    gds read $inner_gds
    if {[lsearch -exact [cellname list allcells] $inner] < 0} {
        error "argument -inner: no cell $inner in $inner_gds"
    }
    set ports [inner_ports $inner {OUTP OUTN S B}]

    load $name
    box 0um 0um 0um 0um
    getcell $inner child 0 0
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear

    # WELLS FIRST
    set rx1 [expr {$bx1 - $well_gap - $ring_w}]
    set ry1 [expr {$by1 - $well_gap - $ring_w}]
    set rx2 [expr {$bx2 + $well_gap + $ring_w}]
    set ry2 [expr {$by2 + $well_gap + $ring_w}]
    draw::rect dnwell $rx1 $ry1 $rx2 $ry2
    draw::ring nwell $rx1 $ry1 $rx2 $ry2 $ring_w

    # N-WELL RING TAPS, EVERY SIDE
    set inset [expr {($ring_w - $tap_w) / 2.0}]
    set tx1 [expr {$rx1 + $inset}]
    set ty1 [expr {$ry1 + $inset}]
    set tx2 [expr {$rx2 - $inset}]
    set ty2 [expr {$ry2 - $inset}]
    draw::ring ntap $tx1 $ty1 $tx2 $ty2 $tap_w
    draw::ring metal1 $tx1 $ty1 $tx2 $ty2 $tap_w
    set centred [expr {($tap_w - $draw::contact) / 2.0}]
    draw::ring ntapc [expr {$tx1 + $centred}] [expr {$ty1 + $centred}] [expr {$tx2 - $centred}] [expr {$ty2 - $centred}] $draw::contact

    # SUBSTRATE TIE OUTSIDE
    set tie $draw::tie_width
    set sx1 [expr {$rx1 - $sub_gap - $tie}]
    set sy1 [expr {$ry1 - $sub_gap - $tie}]
    set sx2 [expr {$rx2 + $sub_gap + $tie}]
    set sy2 [expr {$ry2 + $sub_gap + $tie}]
    draw::tie_ring psd psc $sx1 $sy1 $sx2 $sy2

    # PORTS ON TOP-CELL SHAPES
    set index 1
    foreach {port inner_port layer} {OUTP OUTP metal2 OUTN OUTN metal2 S S metal2 BODY B metal1} {
        lassign [dict get $ports $inner_port] x y
        draw::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        draw::pin $port $layer $x $y $index
        incr index
    }
    draw::pin NISO metal1 [expr {$tx1 + $tap_w / 2.0}] [expr {($ty1 + $ty2) / 2.0}] $index
    draw::pin SUB metal1 [expr {$sx1 + $tie / 2.0}] [expr {($sy1 + $sy2) / 2.0}] [incr index]

    draw::write_gds $name $gds
}
