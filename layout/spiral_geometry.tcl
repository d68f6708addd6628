namespace eval spiral {
    variable grid 5            ;# nm, SG13G2 Layout Rules section 3.1
    variable tm2_width 2000    ;# TM2.a
    variable tm2_space 2000    ;# TM2.b
    variable tm1_space 1640    ;# TM1.b
    variable via_size 900      ;# TV2.a
    variable via_space 1060    ;# TV2.b
    variable via_enclosure 500 ;# TV2.c and TV2.d
    variable ring_gap 1000     ;# substrate ring outside IND
    variable ring_width 2000
    variable ring_cut 2000
}

# GRID ARITHMETIC
# Every coordinate of a drawn shape is an integer number of nm.

proc spiral::floor_grid {x} {
    variable grid
    return [expr {$grid * int(floor($x / double($grid) + 1e-9))}]
}

proc spiral::ceil_grid {x} {
    variable grid
    return [expr {$grid * int(ceil($x / double($grid) - 1e-9))}]
}

proc spiral::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# A length in um as nm on the grid of the given step, or an error naming it.
proc spiral::on_grid {name value step why} {
    set nm [expr {$value * 1000.0}]
    set whole [expr {round($nm)}]
    if {abs($nm - $whole) > 1e-6 || $whole % $step} {
        error "spiral: $name $value um is off the 5 nm grid ($why)"
    }
    return $whole
}

# ARGUMENTS
proc spiral::check_arguments {n w s d_out} {
    variable tm2_width
    variable tm2_space
    if {![string is integer -strict $n]} {
        error "spiral: N must be a whole number of turns, not '$n'"
    }
    if {$n < 2} {
        error "spiral: N is $n, an inductor3 needs at least 2 turns"
    }
    foreach {name value} [list W $w S $s d_out $d_out] {
        if {![string is double -strict $value]} {
            error "spiral: $name must be a number in um, not '$value'"
        }
        if {$value <= 0} {
            error "spiral: $name is $value um, it must be above 0"
        }
    }
    set wn [on_grid W $w 5 "the turn width must be a multiple of 5 nm"]
    set sn [on_grid S $s 5 "the spacing must be a multiple of 5 nm"]
    set dn [on_grid d_out $d_out 10 "d_out/2 must be a multiple of 5 nm"]
    if {$wn < $tm2_width} {
        error "spiral: W is $w um, below the TopMetal2 width of [um $tm2_width] um (TM2.a)"
    }
    if {$sn < $tm2_space} {
        error "spiral: S is $s um, below the TopMetal2 space of [um $tm2_space] um (TM2.b)"
    }
    return [list $wn $sn $dn]
}

# OCTAGON EDGES
# A boundary is the half width H across the flats and the diagonal line
# |x| + |y| = K. K is rounded outward for an inner edge and inward for an
# outer edge of metal, so that no diagonal width or space falls below its
# drawn value.
proc spiral::k_outer {h} {
    return [floor_grid [expr {sqrt(2.0) * $h}]]
}

proc spiral::k_inner {h} {
    return [ceil_grid [expr {sqrt(2.0) * $h}]]
}

# CROSSING
# Figures of the cross-over between ring i and ring i+1, drawn at the top
# (y > 0); the bottom one is its mirror in y. The bridge on TopMetal2 runs
# from the inner ring on the left to the outer ring on the right, and the
# TopMetal1 cross-under from the outer ring on the left to the inner ring on
# the right.
proc spiral::crossing {ring inner outer w s} {
    set yi_lo [dict get $ring $inner h_in]
    set yi_hi [dict get $ring $inner h_out]
    set yo_lo [dict get $ring $outer h_in]
    set yo_hi [dict get $ring $outer h_out]
    set ym [expr {($yi_hi + $yo_lo) / 2.0}]
    set half [expr {$w / sqrt(2.0)}]
    set c1 [floor_grid [expr {-$ym - $half}]]
    set c2 [ceil_grid [expr {-$ym + $half}]]
    set k1 [floor_grid [expr {$ym - $half}]]
    set k2 [ceil_grid [expr {$ym + $half}]]
    # the corners facing the bridge are cut by s(sqrt(2) - 1), or the
    # facing space falls to s/sqrt(2)
    set chamfer [ceil_grid [expr {$s * (sqrt(2.0) - 1.0)}]]
    set e1 [expr {$c1 + $yo_lo - $s}]
    set e2 [expr {$c2 + $yi_hi + $s}]
    set pad [ceil_grid [expr {$w + $chamfer}]]
    return [dict create yi_lo $yi_lo yi_hi $yi_hi yo_lo $yo_lo yo_hi $yo_hi \
        c1 $c1 c2 $c2 k1 $k1 k2 $k2 chamfer $chamfer e1 $e1 e2 $e2 pad $pad \
        xl [expr {$e1 - $pad}] xr [expr {$e2 + $pad}] \
        bridge_left [expr {$c1 + $yi_hi}] bridge_right [expr {$c2 + $yo_lo}]]
}

# VIAS
# TopVia2 array filling a landing box, centred, on the grid.
proc spiral::via_array {x1 y1 x2 y2} {
    variable via_size
    variable via_space
    variable via_enclosure
    variable grid
    set pitch [expr {$via_size + $via_space}]
    set cuts {}
    set counts {}
    foreach {lo hi} [list $x1 $x2 $y1 $y2] {
        set room [expr {$hi - $lo - 2 * $via_enclosure}]
        set count [expr {int(($room + $via_space) / $pitch)}]
        if {$count < 1} {
            error "spiral: a landing of [um [expr {$hi - $lo}]] um holds no TopVia2"
        }
        set span [expr {$count * $via_size + ($count - 1) * $via_space}]
        set start [floor_grid [expr {$lo + ($hi - $lo - $span) / 2.0}]]
        lappend counts $count
        lappend starts $start
    }
    lassign $counts nx ny
    lassign $starts sx sy
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$sx + $i * $pitch}]
            set y [expr {$sy + $j * $pitch}]
            lappend cuts [list $x $y [expr {$x + $via_size}] [expr {$y + $via_size}]]
        }
    }
    return $cuts
}

# RING HALVES
# Polygon of one half of ring i on side sx (-1 left, +1 right), drawn as the
# right half and mirrored. Each end is {reach cut}: reach is |x| of the end
# edge, cut is none, inner or outer (the corner chamfered).
proc spiral::half_polygon {r sx top bottom chamfer} {
    set ho [dict get $r h_out]
    set hi [dict get $r h_in]
    set ko [dict get $r k_out]
    set ki [dict get $r k_in]
    lassign $top a_top cut_top
    lassign $bottom a_bot cut_bot
    set points {}

    # bottom end, outer corner then around the outer edge
    if {$cut_bot eq "outer"} {
        lappend points $a_bot [expr {-$ho + $chamfer}] [expr {$a_bot + $chamfer}] [expr {-$ho}]
    } else {
        lappend points $a_bot [expr {-$ho}]
    }
    lappend points [expr {$ko - $ho}] [expr {-$ho}] $ho [expr {-($ko - $ho)}] \
        $ho [expr {$ko - $ho}] [expr {$ko - $ho}] $ho
    if {$cut_top eq "outer"} {
        lappend points [expr {$a_top + $chamfer}] $ho $a_top [expr {$ho - $chamfer}]
    } else {
        lappend points $a_top $ho
    }

    # top end, inner corner then back along the inner edge
    if {$cut_top eq "inner"} {
        lappend points $a_top [expr {$hi + $chamfer}] [expr {$a_top + $chamfer}] $hi
    } else {
        lappend points $a_top $hi
    }
    lappend points [expr {$ki - $hi}] $hi $hi [expr {$ki - $hi}] \
        $hi [expr {-($ki - $hi)}] [expr {$ki - $hi}] [expr {-$hi}]
    if {$cut_bot eq "inner"} {
        lappend points [expr {$a_bot + $chamfer}] [expr {-$hi}] $a_bot [expr {-$hi - $chamfer}]
    } else {
        lappend points $a_bot [expr {-$hi}]
    }
    return [mirror $points $sx 1]
}

# Centreline of one ring half from its bottom end to its top end, in um.
proc spiral::half_centreline {r sx top bottom} {
    set h [expr {([dict get $r h_in] + [dict get $r h_out]) / 2000.0}]
    set k [expr {([dict get $r k_in] + [dict get $r k_out]) / 2000.0}]
    set c [expr {$k - $h}]
    set points [list [expr {$sx * $bottom}] [expr {-$h}] [expr {$sx * $c}] [expr {-$h}] \
        [expr {$sx * $h}] [expr {-$c}] [expr {$sx * $h}] $c \
        [expr {$sx * $c}] $h [expr {$sx * $top}] $h]
    return $points
}

proc spiral::mirror {points sx sy} {
    set out {}
    foreach {x y} $points {
        lappend out [expr {$sx * $x}] [expr {$sy * $y}]
    }
    # keep the winding sense after a single mirror
    if {$sx * $sy < 0} {
        set flipped {}
        foreach {x y} $out {
            set flipped [linsert $flipped 0 $x $y]
        }
        set out $flipped
    }
    return $out
}

# CHECKS
# Every vertex on the grid and every edge at 0, 45 or 90 degrees.
proc spiral::check_polygon {layer points} {
    variable grid
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        error "spiral: $layer polygon with $count vertices"
    }
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        set j [expr {($i + 1) % $count}]
        set dx [expr {[lindex $points [expr {2 * $j}]] - $x}]
        set dy [expr {[lindex $points [expr {2 * $j + 1}]] - $y}]
        if {![string is integer -strict $x] || ![string is integer -strict $y]
                || $x % $grid || $y % $grid} {
            error "spiral: $layer vertex ([um $x], [um $y]) is off the 5 nm grid"
        }
        if {$dx != 0 && $dy != 0 && abs($dx) != abs($dy)} {
            error "spiral: $layer edge from ([um $x], [um $y]) is not at 45 degrees (dx [um $dx], dy [um $dy])"
        }
    }
}

# A landing or crossing must lie on the straight flat of its ring, or the
# turn is too small for N turns of this width.
proc spiral::check_reach {ring index reach what d_in w s n} {
    set r [dict get $ring $index]
    set flat [expr {[dict get $r k_in] - [dict get $r h_in]}]
    if {$reach > $flat} {
        error "spiral: d_out is too small for $n turns of W [um $w] um and S [um $s] um: the $what on turn [expr {$index + 1}] reaches [um $reach] um from the axis, past the end of its straight side at [um $flat] um (d_in is [um $d_in] um)"
    }
}

# SUBSTRATE RING
# Square PTAP ring round the IND octagon of half width h_ind, in nm. It is
# cut on the axis at the top, away from LA and LB, because a closed ring
# round the coil is a shorted turn. Returns pieces (boxes by side), label
# (a point on the left side), cut (the open box) and the ring's inner and
# outer half widths.
proc spiral::sub_ring {h_ind stub} {
    variable ring_gap
    variable ring_width
    variable ring_cut
    set inner [expr {$h_ind + $ring_gap}]
    set outer [expr {$inner + $ring_width}]
    if {$outer >= $h_ind + $stub} {
        error "spiral: the substrate ring reaches [um $outer] um from the centre, past the ends of the leads at [um [expr {$h_ind + $stub}]] um"
    }
    set half_cut [expr {$ring_cut / 2}]
    set pieces [dict create \
        bottom [list [expr {-$outer}] [expr {-$outer}] $outer [expr {-$inner}]] \
        left [list [expr {-$outer}] [expr {-$outer}] [expr {-$inner}] $outer] \
        right [list $inner [expr {-$outer}] $outer $outer] \
        top_left [list [expr {-$outer}] $inner [expr {-$half_cut}] $outer] \
        top_right [list $half_cut $inner $outer $outer]]
    return [dict create inner $inner outer $outer pieces $pieces \
        label [list [expr {-($inner + $outer) / 2}] 0] \
        cut [list [expr {-$half_cut}] $inner $half_cut $outer]]
}

# Inner diameter and rings of N turns, all in nm. Ring 0 is the innermost
# and carries LA and LB, the outermost carries LC.
proc spiral::rings {n wn sn dn} {
    set pitch [expr {$wn + $sn}]
    set d_in [expr {$dn - 2 * $n * $wn - 2 * ($n - 1) * $sn}]
    if {$d_in <= 0} {
        error "spiral: d_out is too small for $n turns of W [um $wn] um and S [um $sn] um: the inner diameter would be [um $d_in] um"
    }
    set ring [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set ho [expr {$dn / 2 - ($n - 1 - $i) * $pitch}]
        set hi [expr {$ho - $wn}]
        dict set ring $i [dict create h_out $ho h_in $hi k_out [k_outer $ho] k_in [k_inner $hi]]
    }
    return [list $d_in $ring]
}

# GEOMETRY
# Returns a dict: polygons {layer points-in-um}, vias, pins, ind, path (the
# centreline from LA to LB as segments {layer x1 y1 x2 y2 width}), half (the
# number of path segments from LA to the centre tap), landings (vias of
# each landing in path order), lc_lead, sub_ring (the PTAP ring as boxes,
# with its SUB label point and the box of its cut) and the sizes the kit's
# LVS deck measures (w, s, d, nr_r).
proc spiral::geometry {n w s d_out {margin 10.0} {stub 5.0}} {
    variable tm1_space
    variable ring_gap
    variable ring_width
    variable ring_cut
    lassign [check_arguments $n $w $s $d_out] wn sn dn
    set mn [on_grid margin $margin 5 "the IND margin must be a multiple of 5 nm"]
    set tn [on_grid stub $stub 5 "the lead stub must be a multiple of 5 nm"]
    if {$tn < 1000} {
        error "spiral: the lead stub is $stub um, the pin box needs at least 1 um"
    }
    set pitch [expr {$wn + $sn}]
    lassign [rings $n $wn $sn $dn] d_in ring

    # CROSSINGS
    # crossing i joins ring i and i+1, at the top for even i, at the bottom for odd i
    set crossings [dict create]
    for {set i 0} {$i < $n - 1} {incr i} {
        dict set crossings $i [crossing $ring $i [expr {$i + 1}] $wn $sn]
    }

    # LEADS
    # LA and LB leave ring 0 at the bottom on TopMetal1, clear of the bottom crossings
    set clear [expr {$sn / 2}]
    dict for {i x} $crossings {
        if {$i % 2} {
            set reach [expr {max(-[dict get $x xl], [dict get $x xr])}]
            set clear [expr {max($clear, $reach + max($sn, $tm1_space))}]
        }
    }
    # with an even N the centre tap also leaves at the bottom, between LA and LB
    set join_side [expr {$n % 2 ? 1 : -1}]
    if {$join_side < 0} {
        set clear [expr {max($clear, $wn / 2.0 + $sn)}]
    }
    set gap [ceil_grid $clear]
    set lead_centre [expr {$gap + $wn / 2.0}]

    # REACH
    check_reach $ring 0 [expr {$gap + $wn}] "lead landing" $d_in $wn $sn $n
    dict for {i x} $crossings {
        check_reach $ring $i [dict get $x xr] "cross-under landing" $d_in $wn $sn $n
        check_reach $ring [expr {$i + 1}] [expr {-[dict get $x xl]}] \
            "cross-under landing" $d_in $wn $sn $n
    }

    # ENDS OF EACH HALF
    # {reach cut} of the polygon and the centreline reach in um, per ring, end and side
    set ends [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach end {top bottom} {
            foreach sx {-1 1} {
                dict set ends $i $end $sx [end_of $i $end $sx $n $crossings $gap $wn $pitch]
            }
        }
    }

    # POLYGONS
    set polygons {}
    set chamfer [ceil_grid [expr {$sn * (sqrt(2.0) - 1.0)}]]
    for {set i 0} {$i < $n} {incr i} {
        foreach sx {-1 1} {
            set top [lrange [dict get $ends $i top $sx] 0 1]
            set bottom [lrange [dict get $ends $i bottom $sx] 0 1]
            lappend polygons [list TopMetal2 [half_polygon [dict get $ring $i] $sx $top $bottom $chamfer]]
        }
    }
    set vias {}
    set landings {}
    dict for {i x} $crossings {
        set sy [expr {$i % 2 ? -1 : 1}]
        dict with x {
            set bridge [list $bridge_left $yi_lo [expr {$c2 + $yi_lo}] $yi_lo $bridge_right $yo_lo \
                $bridge_right $yo_hi [expr {$c1 + $yo_hi}] $yo_hi $bridge_left $yi_hi]
            set under [list $xl $yo_hi [expr {$k2 - $yo_hi}] $yo_hi [expr {$k2 - $yi_hi}] $yi_hi \
                $xr $yi_hi $xr $yi_lo [expr {$k1 - $yi_lo}] $yi_lo [expr {$k1 - $yo_lo}] $yo_lo $xl $yo_lo]
            set outer_cuts [via_array $xl $yo_lo [expr {$e1 - $chamfer}] $yo_hi]
            set inner_cuts [via_array [expr {$e2 + $chamfer}] $yi_lo $xr $yi_hi]
        }
        lappend polygons [list TopMetal2 [mirror $bridge 1 $sy]] [list TopMetal1 [mirror $under 1 $sy]]
        foreach {which cuts} [list outer $outer_cuts inner $inner_cuts] {
            set placed {}
            foreach cut $cuts {
                lassign $cut x1 y1 x2 y2
                if {$sy < 0} {
                    set cut [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
                }
                lappend placed $cut
            }
            lappend vias {*}$placed
            dict set landings $i,$which [llength $placed]
        }
    }

    # IND REGION AND LEADS
    set h_ind [expr {$dn / 2 + $mn}]
    set k_ind [k_outer $h_ind]
    set c_ind [expr {$k_ind - $h_ind}]
    set ind [list $c_ind [expr {-$h_ind}] $h_ind [expr {-$c_ind}] $h_ind $c_ind $c_ind $h_ind \
        [expr {-$c_ind}] $h_ind [expr {-$h_ind}] $c_ind [expr {-$h_ind}] [expr {-$c_ind}] \
        [expr {-$c_ind}] [expr {-$h_ind}]]
    set r0 [dict get $ring 0]
    set lead_end [expr {-$h_ind - $tn}]
    set pins {}
    foreach {name sx} {LA -1 LB 1} {
        set x1 [expr {$sx < 0 ? -$gap - $wn : $gap}]
        set x2 [expr {$x1 + $wn}]
        lappend polygons [list TopMetal1 [list $x1 $lead_end $x2 $lead_end \
            $x2 [expr {-[dict get $r0 h_in]}] $x1 [expr {-[dict get $r0 h_in]}]]]
        set cuts [via_array $x1 [expr {-[dict get $r0 h_out]}] $x2 [expr {-[dict get $r0 h_in]}]]
        lappend vias {*}$cuts
        dict set landings lead,$name [llength $cuts]
        lappend pins $name TopMetal1 [list $x1 [expr {-$h_ind - 1000}] $x2 [expr {-$h_ind + 1000}]]
    }
    set outer [dict get $ring [expr {$n - 1}]]
    set lc_lo [expr {-[floor_grid [expr {$wn / 2.0}]]}]
    set lc_hi [expr {$lc_lo + $wn}]
    set lc_poly [mirror [list $lc_lo [dict get $outer h_out] $lc_hi [dict get $outer h_out] \
        $lc_hi [expr {$h_ind + $tn}] $lc_lo [expr {$h_ind + $tn}]] 1 $join_side]
    lappend polygons [list TopMetal2 $lc_poly]
    lappend pins LC TopMetal2 [mirror [list $lc_lo [expr {$h_ind - 1000}] $lc_hi [expr {$h_ind + 1000}]] 1 $join_side]

    set sub [sub_ring $h_ind $tn]

    foreach shape $polygons {
        check_polygon {*}$shape
    }
    check_polygon IND $ind

    # PATH
    set path [path_of $n $ring $crossings $ends [expr {$lead_centre / 1000.0}] \
        [expr {$h_ind / 1000.0}] $wn]

    # OUTPUT IN UM
    set out_polygons {}
    foreach shape $polygons {
        lassign $shape layer points
        lappend out_polygons [list $layer [lmap v $points {um $v}]]
    }
    set out_pins {}
    foreach {name layer box} $pins {
        lassign $box x1 y1 x2 y2
        set box [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        lappend out_pins $name $layer [lmap v $box {um $v}]
    }
    set lc_y1 [expr {$join_side * [dict get $outer h_out] / 1000.0}]
    set lc_y2 [expr {$join_side * ($h_ind + $tn) / 1000.0}]
    return [dict create n $n w [um $wn] s [um $sn] d_out [um $dn] d_in [um $d_in] \
        margin [um $mn] stub [um $tn] \
        polygons $out_polygons \
        vias [lmap cut $vias {lmap v $cut {um $v}}] \
        pins $out_pins ind [lmap v $ind {um $v}] \
        path [dict get $path segments] half [dict get $path half] \
        landings $landings lead_centre [expr {$lead_centre / 1000.0}] \
        lc_lead [list TopMetal2 0.0 $lc_y1 0.0 $lc_y2 [um $wn]] \
        join_side $join_side \
        bbox [list [um [expr {-$h_ind}]] [um [expr {-$h_ind}]] [um $h_ind] [um $h_ind]] \
        sub_ring [dict create gap [um $ring_gap] width [um $ring_width] cut [um $ring_cut] \
            pieces [dict map {side box} [dict get $sub pieces] {lmap v $box {um $v}}] \
            label [lmap v [dict get $sub label] {um $v}] cut_box [lmap v [dict get $sub cut] {um $v}] \
            inner [um [dict get $sub inner]] outer [um [dict get $sub outer]]] \
        area_mm2 [expr {(2.0 * $h_ind / 1e6) ** 2}] \
        lvs [dict create w [um $wn] s [um $sn] d [um $d_in] nr_r $n]]
}

# {polygon-reach cut centreline-reach-um kind} of one end of a ring half.
# kind is bridge, under (a cross-under landing), lead or join.
proc spiral::end_of {i end sx n crossings gap w pitch} {
    set top_crossing [expr {$end eq "top"}]
    set ends {}
    # crossing below (with ring i-1) or above (with ring i+1) at this end
    if {$i + 1 < $n && (($i % 2 == 0) == $top_crossing)} {
        set x [dict get $crossings $i]
        if {$sx < 0} {
            return [list [expr {-[dict get $x bridge_left]}] none [expr {$pitch / 2000.0}] bridge]
        }
        return [list [dict get $x e2] outer \
            [expr {([dict get $x e2] + [dict get $x pad] / 2.0) / 1000.0}] under]
    }
    if {$i > 0 && ((($i - 1) % 2 == 0) == $top_crossing)} {
        set x [dict get $crossings [expr {$i - 1}]]
        if {$sx > 0} {
            return [list [dict get $x bridge_right] none [expr {$pitch / 2000.0}] bridge]
        }
        return [list [expr {-[dict get $x e1]}] inner \
            [expr {(-[dict get $x e1] + [dict get $x pad] / 2.0) / 1000.0}] under]
    }
    if {$i == 0 && !$top_crossing} {
        return [list $gap none [expr {($gap + $w / 2.0) / 1000.0}] lead]
    }
    return [list 0 none 0.0 join]
}

# Centreline path from the LA pin to the LB pin through the centre tap.
proc spiral::path_of {n ring crossings ends lead_centre h_ind w} {
    set width [expr {$w / 1000.0}]
    set halves {}
    foreach {start_side} {-1 1} {
        set segments {}
        set sx $start_side
        set layer TopMetal1
        set px [expr {$start_side * $lead_centre}]
        set py [expr {-$h_ind}]
        for {set i 0} {$i < $n} {incr i} {
            set r [dict get $ring $i]
            set up [expr {$i % 2 == 0}]
            set top [lindex [dict get $ends $i top $sx] 2]
            set bottom [lindex [dict get $ends $i bottom $sx] 2]
            set line [half_centreline $r $sx $top $bottom]
            if {!$up} {
                set line [reverse_points $line]
            }
            # lead or landing into this half
            lassign [lrange $line 0 1] x0 y0
            lappend segments [list $layer $px $py $x0 $y0 $width]
            set layer TopMetal2
            foreach {x y} [lrange $line 2 end] {
                lappend segments [list TopMetal2 $x0 $y0 $x $y $width]
                set x0 $x
                set y0 $y
            }
            set px $x0
            set py $y0
            if {$i == $n - 1} {
                break
            }

            # crossing to ring i+1 at the end just reached
            set sy [expr {$up ? 1 : -1}]
            set kind [lindex [dict get $ends $i [expr {$up ? "top" : "bottom"}] $sx] 3]
            set hc_in [expr {([dict get $r h_in] + [dict get $r h_out]) / 2000.0}]
            set r1 [dict get $ring [expr {$i + 1}]]
            set hc_out [expr {([dict get $r1 h_in] + [dict get $r1 h_out]) / 2000.0}]
            set half_pitch [expr {($hc_out - $hc_in) / 2.0}]
            if {$kind eq "bridge"} {
                set nx [expr {-$sx * $half_pitch}]
                set ny [expr {$sy * $hc_out}]
                lappend segments [list TopMetal2 $px $py $nx $ny $width]
                set layer TopMetal2
            } else {
                set corner1 [list [expr {$sx * $half_pitch}] [expr {$sy * $hc_in}]]
                set corner2 [list [expr {-$sx * $half_pitch}] [expr {$sy * $hc_out}]]
                lappend segments [list TopMetal1 $px $py {*}$corner1 $width]
                lappend segments [list TopMetal1 {*}$corner1 {*}$corner2 $width]
                lassign $corner2 nx ny
                set layer TopMetal1
            }
            set px $nx
            set py $ny
            set sx [expr {-$sx}]
        }
        lappend halves [drop_empty $segments]
    }
    lassign $halves a b
    set back {}
    foreach segment [lreverse $b] {
        lassign $segment layer x1 y1 x2 y2 wd
        lappend back [list $layer $x2 $y2 $x1 $y1 $wd]
    }
    return [dict create segments [concat $a $back] half [llength $a]]
}

proc spiral::reverse_points {points} {
    set out {}
    foreach {x y} $points {
        set out [linsert $out 0 $x $y]
    }
    return $out
}

proc spiral::drop_empty {segments} {
    set out {}
    foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2
        if {hypot($x2 - $x1, $y2 - $y1) > 1e-6} {
            lappend out $segment
        }
    }
    return $out
}
