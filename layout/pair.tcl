set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]

namespace eval pair {
    variable spec [subst -nocommands {
        name {text}
        type {word {nmos pmos}}
        w    {real $draw::finger_floor 20}
        l    {real 0.13 10}
        nf   {int 1 64}
        rows {int 1 8}
        gds  {text}
    }]
    variable wire 0.2       ;# Metal2 track, riser and column
    variable source_w 0.3   ;# source track and shields
    variable space1 0.18    ;# M1.b
    variable space2 $draw::metal_space
    variable ring_gap 0.5
    # frame of the row being drawn: cell x = dx + sign * x, cell y = dy + sign * y
    variable frame {0 0 1}
    variable dry 0
    variable extent {}
}

# Nets of the cross-coupled pair: the gate of each side on the other's drain.
variable pair::cross {
    A {drain OUTP gate OUTN source S}
    B {drain OUTN gate OUTP source S}
    D {tie S}
    body B
    ports {OUTP OUTN S}
}

proc pair::main {args} {
    args::run {
        set options [pair::options $args]
        pair::build $options $pair::cross
    }
    exit 0
}

proc pair::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    pair::check_split [dict get $options nf] [dict get $options rows]
    return $options
}

proc pair::check_split {nf rows} {
    if {$nf % (2 * $rows)} {
        error "argument -nf is $nf, which does not split into [expr {2 * $rows}] units (ABBA in each of $rows rows)"
    }
}

# PLAN
# Roles of the gates of one row, left to right: a dummy, ABBA (BAAB in
# mirrored rows) in units of the given fingers, a dummy.
proc pair::roles {fingers upright} {
    set order [expr {$upright ? {A B B A} : {B A A B}}]
    set roles D
    foreach role $order {
        lappend roles {*}[lrepeat $fingers $role]
    }
    lappend roles D
    return $roles
}

# Roles of row r, left to right in the cell: the net map's own pattern (role
# and fingers, repeated in every row) between two dummies, or else ABBA units.
proc pair::row_roles {options nets r} {
    if {![dict exists $nets pattern]} {
        set fingers [expr {[dict get $options nf] / (2 * [dict get $options rows])}]
        return [roles $fingers [expr {$r % 2 == 0}]]
    }
    set roles D
    foreach {role count} [dict get $nets pattern] {
        lappend roles {*}[lrepeat $count $role]
    }
    lappend roles D
    return $roles
}

# Nets of the diffusion regions (one more than the gates) and of the gates of
# one continuous row. Each unit gate takes either orientation; a dummy's gate
# and outer region are on the tie net, and a dummy whose inner region must
# carry a drain stays an off device there.
proc pair::plan {roles nets nf} {
    set tie [dict get $nets D tie]
    set candidates [list $tie]
    foreach role {A B} {
        foreach key {drain source} {
            lappend candidates [dict get $nets $role $key]
        }
    }
    set candidates [unique $candidates]

    # least count of off dummies for each net of the region reached so far
    set reach [dict create $tie [list 0 [list $tie]]]
    foreach role $roles {
        set next [dict create]
        dict for {left best} $reach {
            lassign $best cost regions
            if {$role eq "D"} {
                set rights $candidates
            } else {
                set source [dict get $nets $role source]
                set drain [dict get $nets $role drain]
                set rights {}
                if {$left eq $source} {
                    lappend rights $drain
                }
                if {$left eq $drain} {
                    lappend rights $source
                }
            }
            foreach right [unique $rights] {
                set step [expr {$role eq "D" ? ($left ne $tie) + ($right ne $tie) : 0}]
                set total [expr {$cost + $step}]
                if {![dict exists $next $right] || $total < [lindex [dict get $next $right] 0]} {
                    dict set next $right [list $total [concat $regions [list $right]]]
                }
            }
        }
        set reach $next
    }
    if {![dict exists $reach $tie]} {
        if {[dict exists $nets pattern]} {
            error "the row pattern [dict get $nets pattern] gives units that cannot share one diffusion in the row [join $roles {}]"
        }
        error "argument -nf is $nf, which gives units that cannot share one diffusion in the row [join $roles {}]"
    }

    set gates {}
    foreach role $roles {
        lappend gates [expr {$role eq "D" ? $tie : [dict get $nets $role gate]}]
    }
    return [dict create regions [lindex [dict get $reach $tie] 1] gates $gates]
}

# Off dummies of a pair cell, in fingers on each net; the schematic holds them.
proc pair::dummies {nf rows nets} {
    set tie [dict get $nets D tie]
    set count [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set roles [row_roles [dict create nf $nf rows $rows] $nets $r]
        set regions [dict get [plan $roles $nets $nf] regions]
        foreach k [lsearch -all $roles D] {
            foreach region [lrange $regions $k [expr {$k + 1}]] {
                if {$region ne $tie} {
                    dict incr count $region
                }
            }
        }
    }
    return $count
}

# BUILD
# Rows are drawn in pairs: an upright row above a row turned by 180 degrees
# that holds the other side, so that OUTP and OUTN swap every place and
# neighbour. Each row takes one net (outer) on its outer edge, on Metal2, and
# the other (inner) on a Metal1 track at its inner edge; the tie net's columns
# cross that track to a Metal2 source track shared with the partner row.
proc pair::build {options nets} {
    pair::draw $options $nets
    draw::write_gds [dict get $options name] [dict get $options gds]
}

# The cell in memory, for this generator and for the cells that hold it as a
# subcell; returns the port positions and the outer box of the tie ring.
proc pair::draw {options nets} {
    variable wire
    variable source_w
    variable space1
    variable space2
    variable ring_gap
    variable frame
    variable dry
    variable extent
    dict with options {}
    set kind [expr {$type eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    units microns

    # ROW PLANS: the turned rows are planned in their own left-to-right order
    # the left riser carries A's drain (A's gate where the drain is tied)
    set tie [dict get $nets D tie]
    set left_net [dict get $nets A drain]
    if {$left_net eq $tie} {
        set left_net [dict get $nets A gate]
    }
    set plans {}
    set right_net ""
    set fingers 0
    for {set r 0} {$r < $rows} {incr r} {
        set roles [row_roles $options $nets $r]
        incr fingers [llength [lsearch -all -not $roles D]]
        if {$r % 2} {
            set roles [lreverse $roles]
        }
        set plan [plan $roles $nets $nf]
        foreach net [concat [dict get $plan regions] [dict get $plan gates]] {
            if {$net eq $tie || $net eq $left_net || $net eq $right_net} {
                continue
            }
            if {$right_net ne ""} {
                error "the net map puts more than two nets besides $tie in one row ($left_net, $right_net, $net)"
            }
            set right_net $net
        }
        lappend plans $plan
    }
    if {[dict exists $nets pattern] && $fingers != $nf} {
        error "argument -nf is $nf, but the row pattern [dict get $nets pattern] gives $fingers fingers in $rows rows"
    }

    load $name
    # The source/drain contacts stop at Metal1 and go up to Metal2 only at the
    # strip end that faces their track, so that neighbouring columns never run
    # side by side on Metal2. Gates are contacted at both ends where a strap
    # over the gate fits between the columns.
    set pitch [expr {$l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
    set both [expr {$pitch / 2.0 - $wire >= $space2 - 1e-6}]
    set device [draw::mos_row $kind $w $l [llength [dict get [lindex $plans 0] gates]]]
    set gate_count [dict get $device nf]
    set half [expr {$w / 2.0}]
    lassign [dict get $device metal1] - m1_end
    set column_end [expr {$m1_end - 0.29}]

    # EDGES, outward from the row centre
    # gate contact: 0.14 from the active (Cnt.e), clear of the strips' Metal1
    set pad [expr {max($half + 0.22, $m1_end + $space1 + 0.105)}]
    if {$both} {
        set outer_track [expr {$pad + 0.145 + $space2 + $wire / 2}]
        set inner_track [expr {-($pad + 0.105 + $space1 + 0.105)}]
        set lowest [expr {min($inner_track, -$pad) - 0.145}]
    } else {
        set outer_track $pad
        set inner_track [expr {-$pad}]
        set lowest [expr {$inner_track - 0.145}]
    }
    set source_y [expr {$lowest - $space2 - $source_w / 2}]
    set outer_top [expr {max($outer_track + $wire / 2, $pad + 0.15)}]
    set x_end [expr {$gate_count * $pitch / 2.0}]
    set riser [expr {$x_end + $wire / 2 + $space2 + $wire / 2}]

    # ROW CENTRES, top down; an upright row and its turned partner share a source track
    set centres {}
    set sources {}
    set shields {}
    set y 0.0
    for {set r 0} {$r < $rows} {incr r} {
        if {$r % 2} {
            set y [expr {$y + 2 * $source_y}]
        } elseif {$r > 0} {
            set shield [expr {$y - $outer_top - $space2 - $source_w / 2}]
            lappend shields $shield
            set y [expr {$shield - $source_w / 2 - $space2 - $outer_top}]
        }
        lappend centres $y
        if {$r % 2 == 0} {
            lappend sources [expr {$y + $source_y}]
        }
    }

    # DRAWING, once to measure and once to paint
    set kit_box [dict get $device bbox]
    foreach dry {1 0} {
        # wells before devices, over the measured extent
        if {!$dry && $type eq "pmos"} {
            lassign [ring_box $ring_gap] x1 y1 x2 y2
            draw::rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        }
        set extent {}
        set ends {}
        for {set r 0} {$r < $rows} {incr r} {
            set upright [expr {$r % 2 == 0}]
            set y [lindex $centres $r]
            set sign [expr {$upright ? 1 : -1}]
            set frame [list 0 $y $sign]
            if {!$dry} {
                draw::place [dict get $device cell] 0 $y
            }
            lassign $kit_box bx1 by1 bx2 by2
            rect none $bx1 $by1 $bx2 $by2
            set outer [expr {$upright ? $left_net : $right_net}]
            set inner [expr {$upright ? $right_net : $left_net}]
            wire_row [lindex $plans $r] $tie $outer $inner $pitch $l $half $m1_end $column_end \
                $pad $outer_track $inner_track $source_y $riser $both
            lappend ends $outer [expr {$y + $sign * $outer_track}] $inner [expr {$y + $sign * $inner_track}]
        }
        set frame {0 0 1}

        # SOURCE TRACKS AND SHIELDS, joined on Metal3 at the centre line
        set x_source [expr {$x_end + $wire / 2}]
        foreach ys [concat $sources $shields] {
            rect metal2 -$x_source [expr {$ys - $source_w / 2}] $x_source [expr {$ys + $source_w / 2}]
        }
        set tracks [lsort -real [concat $sources $shields]]
        if {[llength $tracks] > 1} {
            rect metal3 -0.15 [expr {[lindex $tracks 0] - 0.15}] 0.15 [expr {[lindex $tracks end] + 0.15}]
            foreach ys $tracks {
                via via2 0 $ys
            }
        }

        # RISERS
        set mids {}
        foreach net [list $left_net $right_net] side {-1 1} {
            set ys {}
            foreach {end_net ye} $ends {
                if {$end_net eq $net} {
                    lappend ys $ye
                }
            }
            if {![llength $ys]} {
                continue
            }
            set xr [expr {$side * $riser}]
            set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
            set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            # a riser with one end still needs the least Metal2 area (M2.d)
            set short [expr {max(0.0, 0.8 - ($hi - $lo)) / 2}]
            set lo [expr {$lo - $short}]
            set hi [expr {$hi + $short}]
            rect metal2 [expr {$xr - $wire / 2}] $lo [expr {$xr + $wire / 2}] $hi
            dict set mids $net [list $xr [expr {($lo + $hi) / 2.0}]]
        }
    }
    dict set mids $tie [list 0.0 [lindex $sources 0]]

    # BODY TIE RING
    lassign [ring_box $ring_gap] x1 y1 x2 y2
    if {$type eq "nmos"} {
        set tap psd
        set tap_contact psc
    } else {
        set tap nsd
        set tap_contact nsc
    }
    draw::tie_ring $tap $tap_contact $x1 $y1 $x2 $y2

    # PORTS
    set index 1
    foreach port [dict get $nets ports] {
        if {![dict exists $mids $port]} {
            error "port $port is none of the nets $left_net, $right_net and $tie that the rows carry"
        }
        lassign [dict get $mids $port] xp yp
        draw::pin $port metal2 $xp $yp $index
        incr index
    }
    draw::pin [dict get $nets body] metal1 [expr {$x1 + $draw::tie_width / 2.0}] [expr {($y1 + $y2) / 2.0}] $index

    return [dict create ports $mids ring [list $x1 $y1 $x2 $y2]]
}

# Wiring of one row in its own frame: outer edge up, inner edge down.
proc pair::wire_row {plan tie outer inner pitch l half m1_end column_end pad outer_track inner_track source_y riser both} {
    variable wire
    variable source_w
    set regions [dict get $plan regions]
    set gates [dict get $plan gates]
    set count [llength $gates]
    set x0 [expr {-$count * $pitch / 2.0}]

    # COLUMNS from a via at the strip end that faces their track
    set outer_end {}
    set inner_start {}
    set k 0
    foreach net $regions {
        set xr [expr {$x0 + $k * $pitch}]
        set x1 [expr {$xr - $wire / 2}]
        set x2 [expr {$xr + $wire / 2}]
        via via1 $xr [expr {($net eq $outer ? 1 : -1) * ($m1_end - 0.145)}]
        if {$net eq $outer} {
            rect metal2 $x1 $column_end $x2 [expr {$outer_track + $wire / 2}]
            lappend outer_end $x2
        } elseif {$net eq $inner} {
            rect metal2 $x1 [expr {$inner_track - 0.145}] $x2 [expr {-$column_end}]
            via via1 $xr $inner_track
            lappend inner_start [expr {$xr - 0.145}]
        } else {
            rect metal2 $x1 [expr {$source_y - $source_w / 2}] $x2 [expr {-$column_end}]
        }
        incr k
    }

    # GATES: runs of neighbouring gates of one net share their pad bars
    set runs {}
    set k 0
    foreach net $gates {
        if {[llength $runs] && $net eq [lindex $runs end 0] && $net ne $tie} {
            lset runs end 2 $k
        } else {
            lappend runs [list $net $k $k]
        }
        incr k
    }
    foreach run $runs {
        lassign $run net first last
        set x_first [expr {$x0 + ($first + 0.5) * $pitch}]
        set x_last [expr {$x0 + ($last + 0.5) * $pitch}]
        if {$net eq $tie} {
            # dummy gate on the outer edge, tied on Metal1 to its outer region
            set xr [expr {$first == 0 ? $x0 : $x0 + $count * $pitch}]
            gate_stem $x_first $l $half $pad
            contact $x_first $pad $l
            rect metal1 [expr {min($xr - 0.13, $x_first - 0.145)}] [expr {$pad - 0.105}] \
                [expr {max($xr + 0.13, $x_first + 0.145)}] [expr {$pad + 0.105}]
            rect metal1 [expr {$xr - 0.13}] [expr {$m1_end - 0.01}] [expr {$xr + 0.13}] $pad
            continue
        }

        # contacts on the net's own edge, or on both
        set own [expr {$net eq $outer ? 1 : -1}]
        set edges [expr {$both ? {1 -1} : $own}]
        foreach side $edges {
            for {set k $first} {$k <= $last} {incr k} {
                set xg [expr {$x0 + ($k + 0.5) * $pitch}]
                gate_stem $xg $l [expr {$side * $half}] [expr {$side * $pad}]
                contact $xg [expr {$side * $pad}] $l
            }
            # a single-ended inner run lies on the inner track itself
            if {$both || $side == 1} {
                pad_bar $x_first $x_last [expr {$side * $pad}] $side
            }
        }

        if {!$both} {
            if {$own == 1} {
                for {set k $first} {$k <= $last} {incr k} {
                    via via1 [expr {$x0 + ($k + 0.5) * $pitch}] $pad
                }
                lappend outer_end [expr {$x_last + 0.145}]
            } else {
                lappend inner_start [expr {$x_first - 0.145}]
            }
            continue
        }

        # one Metal2 strap per run joins its two bars and runs on to the
        # outer track; an inner run reaches the inner track on Metal1
        set xs [expr {$x0 + (($first + $last) / 2 + 0.5) * $pitch}]
        via via1 $xs $pad
        via via1 $xs -$pad
        set top [expr {$own == 1 ? $outer_track + $wire / 2 : $pad + 0.145}]
        rect metal2 [expr {$xs - $wire / 2}] [expr {-$pad - 0.145}] [expr {$xs + $wire / 2}] $top
        if {$own == 1} {
            lappend outer_end [expr {$xs + $wire / 2}]
        } else {
            rect metal1 [expr {$xs - 0.145}] [expr {$inner_track - 0.105}] [expr {$xs + 0.145}] [expr {-$pad}]
            lappend inner_start [expr {$xs - 0.145}]
        }
    }

    # OUTER TRACK to the left riser, INNER TRACK to the right one
    if {[llength $outer_end]} {
        rect metal2 [expr {-$riser - $wire / 2}] [expr {$outer_track - $wire / 2}] \
            [tcl::mathfunc::max {*}$outer_end] [expr {$outer_track + $wire / 2}]
    }
    if {[llength $inner_start]} {
        rect metal1 [tcl::mathfunc::min {*}$inner_start] [expr {$inner_track - 0.105}] \
            [expr {$riser + 0.145}] [expr {$inner_track + 0.105}]
        via via1 $riser $inner_track
    }
}

# Metal1 over the gate contacts from x1 to x2; a short bar grows away from
# the row to the least Metal1 area (M1.d).
proc pair::pad_bar {x1 x2 y side} {
    set x1 [expr {$x1 - 0.145}]
    set x2 [expr {$x2 + 0.145}]
    set height [expr {max(0.21, 0.09 / ($x2 - $x1) + 0.005)}]
    set y_near [expr {$y - $side * 0.105}]
    set y_far [expr {$y_near + $side * $height}]
    rect metal1 $x1 [expr {min($y_near, $y_far)}] $x2 [expr {max($y_near, $y_far)}]
}

# Poly from the kit's gate end out to a contact centred at y.
proc pair::gate_stem {xg l edge y} {
    set half_l [expr {$l / 2.0}]
    rect poly [expr {$xg - $half_l}] [expr {min($edge, $y)}] [expr {$xg + $half_l}] [expr {max($edge, $y)}]
}

# PAINTING IN THE ROW FRAME
proc pair::rect {layer x1 y1 x2 y2} {
    variable frame
    variable dry
    variable extent
    lassign $frame dx dy sign
    set cx1 [expr {$dx + $sign * $x1}]
    set cx2 [expr {$dx + $sign * $x2}]
    set cy1 [expr {$dy + $sign * $y1}]
    set cy2 [expr {$dy + $sign * $y2}]
    set box [list [expr {min($cx1, $cx2)}] [expr {min($cy1, $cy2)}] [expr {max($cx1, $cx2)}] [expr {max($cy1, $cy2)}]]
    set extent [draw::union $extent $box]
    if {!$dry && $layer ne "none"} {
        draw::rect $layer {*}$box
    }
}

proc pair::via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pair::contact {x y l} {
    set half [expr {max($l, 0.3) / 2.0}]
    rect poly [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Outer box of the body tie ring round everything drawn.
proc pair::ring_box {gap} {
    variable extent
    lassign $extent x1 y1 x2 y2
    set tie $draw::tie_width
    return [list [expr {$x1 - $gap - $tie}] [expr {$y1 - $gap - $tie}] [expr {$x2 + $gap + $tie}] [expr {$y2 + $gap + $tie}]]
}

# Items in their first order, each once.
proc pair::unique {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {
            lappend out $item
        }
    }
    return $out
}
