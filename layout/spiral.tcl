set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]
source [file join $here spiral_geometry.tcl]

namespace eval spiral {
    variable spec {
        name  {text}
        n     {int 2 12}
        w     {real 2 30}
        s     {real 2 30}
        d_out {real 20 1000}
        gds   {text}
    }
    variable metal {TopMetal2 metal7 TopMetal1 metal6}
    # a cut needs 0.5 um of both metals round it (Magic's squares-grid border)
    variable via_border 0.5
    variable contact_inset 0.3 ;# ptapc inside the ring's edges
}

proc spiral::main {args} {
    args::run {
        spiral::build [spiral::options $args]
    }
    exit 0
}

proc spiral::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    # with an odd N the centre tap leaves on the far edge, where the kit's
    # deck takes d from, and it then reads d = 0
    if {[dict get $options n] % 2} {
        error "argument -n is [dict get $options n], odd: the kit's LVS deck cannot measure d when the centre tap leaves on the far side"
    }
    return $options
}

proc spiral::build {options} {
    variable metal
    variable via_border
    variable contact_inset
    dict with options {}
    units microns
    set geo [spiral::geometry $n $w $s $d_out]

    load $name

    # WINDING AND CROSS-UNDERS
    foreach poly [dict get $geo polygons] {
        lassign $poly layer points
        polygon [dict get $metal $layer] {*}$points
    }
    foreach cut [dict get $geo vias] {
        lassign $cut x1 y1 x2 y2
        draw::rect via6 [expr {$x1 - $via_border}] [expr {$y1 - $via_border}] \
            [expr {$x2 + $via_border}] [expr {$y2 + $via_border}]
    }

    # IND REGION
    polygon inductor {*}[dict get $geo ind]

    # SUBSTRATE RING round IND
    # cut on the axis opposite the leads, or the ring is a shorted turn
    set ring [dict get $geo sub_ring]
    foreach layer {ptap ptapc metal1} inset [list 0.0 $contact_inset 0.0] {
        foreach piece [dict values [dict get $ring pieces]] {
            lassign $piece x1 y1 x2 y2
            draw::rect $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
    }

    # PORTS where the leads cross the IND edge
    set marks {}
    set index 1
    foreach {port layer box} [dict get $geo pins] {
        lassign $box x1 y1 x2 y2
        draw::pin $port [dict get $metal $layer] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $index
        lappend marks "pin $port $box"
        incr index
    }
    draw::pin SUB metal1 {*}[dict get $ring label] $index
    lappend marks "text inductor3 0 0"

    # Magic has no layer for the IND pins and texts, so they are written
    # beside the GDS for layout/post/indmarks.py to draw
    draw::write_gds $name $gds
    set out [open $gds.marks w]
    puts $out [join $marks \n]
    close $out
}
