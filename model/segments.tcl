set here [file dirname [file normalize [info script]]]
source [file join $here inductor.tcl]

namespace eval segments {
    variable f0 2.44e9
    variable temps {-40 27 125}
    variable points {1 2.44 5}      ;# GHz of the comparison table
    variable sweep {0.5e9 8e9 151}  ;# AC sweep for the SRF and the plot, 50 MHz apart
    variable refine 21              ;# points of the second sweep round each SRF, 5 MHz apart
    variable slit 5                 ;# nm, one grid step
    variable overhang 100           ;# nm of slit past the metal at each end
    variable substrate_name SUB
    variable ports {la LA lb LB lc LC}
    variable halo 8.0               ;# um, sidehalo of the kit's Magic extraction rules
    variable probe {length 1000.0 narrow 10.0 wide 20.0 space 5.0}
    # SG13G2 Process Specification, section 2.16 (um) and section 2.17
    # (CATOPMET2, aF/um2); TSTI stands above the silicon, as in the kit's
    # cross-section script for EM
    variable stack {
        below {TSTI 0.4 TILD0 0.64 TMET1 0.42 TILD1 0.54 TMET2 0.49 TILD2 0.54 TMET3 0.49
            TILD3 0.54 TMET4 0.49 TILD4 0.54 TMET5 0.49 TILDTM1 0.85 TTM1 2.0 TILTM2 2.8}
        thickness 3.0 catopmet2 13.0 tiltm2 2.8
    }

    # LIMITS
    # The slits may move Magic's total to the substrate a little (+0.1% on
    # the pick) and no more.
    variable split_tolerance 0.002
    variable area_tolerance 0.01
    # Past these the lumped model is corrected (design review R21, R24).
    variable l_tolerance 0.10
    variable srf_tolerance 0.10
    variable c_margin 3e-15
}

# WINDING
# Segments {name layer x1 y1 x2 y2 width from to} of the drawn winding: the
# centreline path from LA (node la) through the centre tap to LB (node lb),
# and the LC lead from the tap vertex to the IND edge (node lc).
proc segments::winding {geometry} {
    set path [dict get $geometry path]
    set last [expr {[llength $path] - 1}]
    set out {}
    set index 0
    foreach segment $path {
        lassign $segment layer x1 y1 x2 y2 width
        set from [expr {$index == 0 ? "la" : "n$index"}]
        set to [expr {$index == $last ? "lb" : "n[expr {$index + 1}]"}]
        lappend out [list seg$index $layer $x1 $y1 $x2 $y2 $width $from $to]
        incr index
    }
    set half [dict get $geometry half]
    lassign [lindex $path $half] - tap_x tap_y
    lassign [dict get $geometry lc_lead] layer - - - - width
    set edge [expr {[dict get $geometry join_side] * [lindex [dict get $geometry bbox] 2]}]
    lappend out [list seg$index $layer $tap_x $tap_y $tap_x $edge $width n$half lc]
    return $out
}

# A winding whose segments do not meet, or that does not lead from LA to
# LB, is refused with the place where it breaks.
proc segments::check_winding {winding} {
    set at [dict create]
    set degree [dict create]
    set names {}
    foreach segment $winding {
        if {[llength $segment] != 9} {
            error "segment '$segment' is not {name layer x1 y1 x2 y2 width from to}"
        }
        lassign $segment name layer x1 y1 x2 y2 width from to
        if {$name in $names} {
            error "segment $name is given twice"
        }
        lappend names $name
        if {$layer ni {TopMetal2 TopMetal1}} {
            error "segment $name is on $layer, not on TopMetal2 or TopMetal1"
        }
        foreach value [list $x1 $y1 $x2 $y2 $width] {
            if {![string is double -strict $value]} {
                error "segment $name holds '$value' where a length in um belongs"
            }
        }
        set dx [expr {abs($x2 - $x1)}]
        set dy [expr {abs($y2 - $y1)}]
        if {hypot($dx, $dy) < 1e-3 || $width <= 0} {
            error "segment $name has no length or no width"
        }
        if {$dx > 1e-6 && $dy > 1e-6 && abs($dx - $dy) > 1e-6} {
            error "segment $name runs at neither 0, 45 nor 90 degrees"
        }
        if {$from eq $to} {
            error "segment $name starts and ends on node $from"
        }
        foreach {node x y} [list $from $x1 $y1 $to $x2 $y2] {
            dict incr degree $node
            if {![dict exists $at $node]} {
                dict set at $node [list $x $y $name]
                continue
            }
            lassign [dict get $at $node] px py owner
            if {hypot($x - $px, $y - $py) > 1e-3} {
                error "the winding is broken at node $node: segment $name ends there at\
                    ([format %.3f $x], [format %.3f $y]) um and segment $owner at ([format %.3f $px], [format %.3f $py]) um"
            }
        }
    }
    foreach port {la lb lc} {
        if {![dict exists $degree $port]} {
            error "the winding has no node $port"
        }
    }
    dict for {node count} $degree {
        if {$count == 1 && $node ni {la lb lc}} {
            error "the winding is broken at node $node: only segment [lindex [dict get $at $node] 2] reaches it"
        }
    }
    set reached [list la]
    set queue [list la]
    while {[llength $queue]} {
        set node [lindex $queue 0]
        set queue [lrange $queue 1 end]
        foreach segment $winding {
            lassign $segment - - - - - - - from to
            foreach {a b} [list $from $to $to $from] {
                if {$a eq $node && $b ni $reached} {
                    lappend reached $b
                    lappend queue $b
                }
            }
        }
    }
    if {"lb" ni $reached} {
        error "the winding is broken: no chain of segments leads from la to lb"
    }
    return $winding
}

proc segments::node_position {winding node} {
    foreach segment $winding {
        lassign $segment name layer x1 y1 x2 y2 width from to
        if {$from eq $node} {
            return [list $x1 $y1]
        }
        if {$to eq $node} {
            return [list $x2 $y2]
        }
    }
    error "no segment reaches node $node"
}

proc segments::axis {segment} {
    lassign $segment name layer x1 y1 x2 y2
    if {abs($y2 - $y1) < 1e-6} {
        return horizontal
    }
    if {abs($x2 - $x1) < 1e-6} {
        return vertical
    }
    return diagonal
}

# SLITS
# The winding is cut into one piece of metal per segment for Magic, which
# gives coupling capacitance only between different nets. Each joint of two
# segments on one layer is cut by a slit one grid step wide across the
# metal, perpendicular to the segment that runs flat there. Where the layer
# changes the TopVia2 cuts are taken out instead. The leads are cut where
# they join the winding and at the IND edge, so that their stubs outside
# IND are pieces of their own. Returns {layer x1 y1 x2 y2} boxes in nm.

# Intervals {lo hi} in nm of a line inside one polygon (points in nm). The
# line is x = at for a vertical cut and y = at for a horizontal one.
proc segments::crossings {points cut at} {
    set count [expr {[llength $points] / 2}]
    set hits {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x1 y1
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x2 y2
        if {$cut eq "vertical"} {
            lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
        }
        # now the line is y = at; x1 y1 x2 y2 in its frame
        if {($y1 < $at) != ($y2 < $at)} {
            lappend hits [expr {$x1 + ($at - $y1) * ($x2 - $x1) / double($y2 - $y1)}]
        }
    }
    set hits [lsort -real $hits]
    set out {}
    foreach {lo hi} $hits {
        lappend out [list $lo $hi]
    }
    return $out
}

# The stretch of a line through the metal of polygons that holds the point
# along, in nm, or an error.
proc segments::chord {polygons cut at along} {
    set intervals {}
    foreach points $polygons {
        lappend intervals {*}[crossings $points $cut $at]
    }
    set intervals [lsort -real -index 0 $intervals]
    set merged {}
    foreach interval $intervals {
        lassign $interval lo hi
        if {[llength $merged] && $lo <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max([lindex $merged end 1], $hi)}]
        } else {
            lappend merged [list $lo $hi]
        }
    }
    foreach interval $merged {
        lassign $interval lo hi
        if {$along >= $lo && $along <= $hi} {
            return $interval
        }
    }
    error "no metal under the $cut cut at [format %.3f [expr {$at / 1000.0}]] um through\
        [format %.3f [expr {$along / 1000.0}]] um"
}

proc segments::nm {um} {
    return [expr {round($um * 1000.0)}]
}

# um to nm on the 5 nm grid
proc segments::grid {um} {
    return [expr {5 * round($um * 200.0)}]
}

# One slit: a cut line at position at (nm) through point along (nm) in the
# polygons of its layer, from where the line enters the metal to where it
# leaves, on the grid. side is +1 or -1: the slit lies on that side of at.
proc segments::slit_box {layer polygons cut at along side} {
    variable slit
    variable overhang
    set base [expr {$slit * int(floor($at / double($slit)))}]
    if {$side < 0 && $base == $at} {
        set base [expr {$at - $slit}]
    }
    set middle [expr {$base + $slit / 2.0}]
    lassign [chord $polygons $cut $middle $along] lo hi
    set lo [expr {$slit * int(floor(($lo - $overhang) / double($slit)))}]
    set hi [expr {$slit * int(ceil(($hi + $overhang) / double($slit)))}]
    if {$cut eq "vertical"} {
        return [list $layer $base $lo [expr {$base + $slit}] $hi]
    }
    return [list $layer $lo $base $hi [expr {$base + $slit}]]
}

proc segments::slits {geometry winding} {
    set h_ind [nm [lindex [dict get $geometry bbox] 2]]
    set inside [dict create TopMetal2 {} TopMetal1 {}]
    foreach polygon [dict get $geometry polygons] {
        lassign $polygon layer points
        set points [lmap v $points {nm $v}]
        set outside 0
        foreach v $points {
            if {abs($v) > $h_ind} {
                set outside 1
            }
        }
        # the leads are cut on their own below, so their polygons stay out
        # of the chords across the winding
        if {!$outside} {
            dict lappend inside $layer $points
        }
    }
    set leads [dict create]
    foreach polygon [dict get $geometry polygons] {
        lassign $polygon layer points
        if {[lsearch -exact [dict get $inside $layer] [lmap v $points {nm $v}]] < 0} {
            dict lappend leads $layer [lmap v $points {nm $v}]
        }
    }

    set boxes {}
    set path [lrange $winding 0 end-1]
    for {set i 0} {$i < [llength $path] - 1} {incr i} {
        set a [lindex $path $i]
        set b [lindex $path [expr {$i + 1}]]
        if {[lindex $a 1] ne [lindex $b 1]} {
            continue
        }
        lassign $a - layer - - x y
        set x [nm $x]
        set y [nm $y]
        set flat [axis $a]
        if {$flat eq "diagonal"} {
            set flat [axis $b]
        }
        switch $flat {
            horizontal {lappend boxes [slit_box $layer [dict get $inside $layer] vertical $x $y 1]}
            vertical {lappend boxes [slit_box $layer [dict get $inside $layer] horizontal $y $x 1]}
            default {error "segments [lindex $a 0] and [lindex $b 0] meet at 45 degrees on both sides, where no slit on the grid parts them"}
        }
    }

    # LEADS
    # LA and LB on TopMetal1 at the IND edge, LC on TopMetal2 at the edge of
    # the outer turn and at the IND edge
    set side [dict get $geometry join_side]
    set lc [lindex $winding end]
    lassign $lc - layer x - - - width
    set x [nm $x]
    set outer [nm [lindex [dict get $geometry lc_lead] 2]]
    set lc_polygons [dict get $leads TopMetal2]
    lappend boxes [slit_box TopMetal2 $lc_polygons horizontal $outer $x $side]
    lappend boxes [slit_box TopMetal2 $lc_polygons horizontal [expr {$side * $h_ind}] $x $side]
    foreach segment [list [lindex $path 0] [lindex $path end]] {
        lassign $segment - layer x1 y1 x2 y2
        set x [nm [expr {abs($y1) > abs($y2) ? $x1 : $x2}]]
        lappend boxes [slit_box $layer [dict get $leads $layer] horizontal [expr {-$h_ind}] $x -1]
    }
    return $boxes
}

# LABELS
# {name layer points} with points {x y ...} in nm on the grid, the places
# to try for the label of each piece in turn: along the middle of its
# centreline first, then near its ends off the centreline, where a 45-degree
# piece meets the flat one in tiles of Magic's that are not split. Each
# lead stub outside IND is labelled by the name of its port.
proc segments::labels {geometry winding} {
    set out {}
    foreach segment $winding {
        lassign $segment name layer x1 y1 x2 y2 width
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        set ux [expr {($x2 - $x1) / $length}]
        set uy [expr {($y2 - $y1) / $length}]
        set points {}
        foreach t {0.5 0.45 0.55 0.4 0.6 0.35 0.65} {
            lappend points [grid [expr {$x1 + $t * ($x2 - $x1)}]] [grid [expr {$y1 + $t * ($y2 - $y1)}]]
        }
        set reach [expr {min(2.0, $length / 4.0)}]
        foreach {x y sign} [list $x1 $y1 1 $x2 $y2 -1] {
            foreach side {0.35 -0.35} {
                set px [expr {$x + $sign * $reach * $ux - $side * $width * $uy}]
                set py [expr {$y + $sign * $reach * $uy + $side * $width * $ux}]
                lappend points [grid $px] [grid $py]
            }
        }
        lappend out [list $name $layer $points]
    }
    set h_ind [nm [lindex [dict get $geometry bbox] 2]]
    set stub [nm [dict get $geometry stub]]
    foreach {pin layer box} [dict get $geometry pins] {
        lassign [lmap v $box {nm $v}] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2 < 0 ? -$h_ind - $stub / 2 : $h_ind + $stub / 2}]
        set x [expr {($x1 + $x2) / 2}]
        lappend out [list $pin $layer [list $x $y [expr {$x + 500}] $y [expr {$x - 500}] $y]]
    }
    return $out
}

# VIAS
# TopVia2 cuts of each landing where the winding changes layer, by node:
# each cut goes to the nearest such joint, which must lie within a width
# of it.
proc segments::landings {geometry winding} {
    set joints {}
    set path [lrange $winding 0 end-1]
    for {set i 0} {$i < [llength $path] - 1} {incr i} {
        set a [lindex $path $i]
        if {[lindex $a 1] ne [lindex $path [expr {$i + 1}] 1]} {
            lappend joints [lindex $a 8] [lindex $a 4] [lindex $a 5] [lindex $a 6]
        }
    }
    set out [dict create]
    foreach cut [dict get $geometry vias] {
        lassign $cut x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set best ""
        foreach {node jx jy width} $joints {
            set distance [expr {max(abs($x - $jx), abs($y - $jy))}]
            if {$distance <= $width && ($best eq "" || $distance < $nearest)} {
                set best $node
                set nearest $distance
            }
        }
        if {$best eq ""} {
            error "the TopVia2 cut at ([format %.3f $x], [format %.3f $y]) um lies at no joint of TopMetal1 and TopMetal2"
        }
        dict incr out $best
    }
    foreach {node jx jy width} $joints {
        if {![dict exists $out $node]} {
            error "no TopVia2 joins the winding's layers at node $node"
        }
    }
    return $out
}

# MAGIC'S CAPACITANCE
# Capacitors {a b farads} of an ext2spice netlist; every node must be a
# name in names or the substrate.
proc segments::read_extraction {path names {substrate ""}} {
    variable substrate_name
    if {$substrate eq ""} {
        set substrate $substrate_name
    }
    if {![file exists $path]} {
        error "no extraction at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {^\* NGSPICE file created from } $text]} {
        error "the extraction $path is garbled: it lacks ext2spice's title line"
    }
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string match {\**} $line] || [regexp -nocase {^\.(end|ends|subckt)\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] ne "C" || [llength $words] != 4} {
            error "the extraction $path is garbled at line $number: '$line'"
        }
        lassign $words - a b value
        set farads [farads $value]
        if {$farads eq "" || $farads < 0} {
            error "the extraction $path is garbled at line $number: '$value' is no capacitance"
        }
        foreach node [list $a $b] {
            if {$node ni $names && $node ne $substrate} {
                error "the extraction $path holds node $node, which is no piece of the winding and not $substrate: a piece of metal carries no label"
            }
        }
        lappend out [list $a $b $farads]
    }
    if {![llength $out]} {
        error "the extraction $path holds no capacitor"
    }
    return $out
}

proc segments::farads {word} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> number suffix]} {
        return ""
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# Capacitance from the winding (any name in names) to the substrate.
proc segments::to_substrate {capacitors names} {
    variable substrate_name
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {($a in $names) != ($b in $names) && $substrate_name in [list $a $b]} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# The split must leave Magic's total to the substrate as the whole winding
# has it.
proc segments::check_split {whole split} {
    variable split_tolerance
    if {$whole <= 0} {
        error "the whole winding has no capacitance to the substrate"
    }
    set change [expr {$split / $whole - 1.0}]
    if {abs($change) > $split_tolerance} {
        error "the split winding holds [format %.3f [expr {$split * 1e15}]] fF to the substrate against\
            [format %.3f [expr {$whole * 1e15}]] fF whole, [format %+.3f [expr {$change * 100.0}]]%,\
            past [format %.1f [expr {$split_tolerance * 100.0}]]%"
    }
    return $change
}

# Capacitances of the pieces: {ground {segment farads} coupling {{a b}
# farads} dropped farads stubs farads}. Two pieces that share a node are one
# piece of metal in the drawn winding, cut only for Magic, so what Magic
# gives between them is dropped. A stub outside IND counts as its port
# node: its coupling to the winding is kept, its own capacitance to the
# substrate is not, because the extraction of the layout around the spiral
# holds it.
proc segments::pieces {winding capacitors} {
    variable substrate_name
    variable ports
    set nodes [dict create]
    foreach segment $winding {
        lassign $segment name - - - - - - from to
        dict set nodes $name [list $from $to]
    }
    dict for {node pin} $ports {
        dict set nodes $pin [list $node]
    }
    set ground [dict create]
    set coupling [dict create]
    set dropped 0.0
    set stubs 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a eq $b} {
            continue
        }
        if {$b eq $substrate_name} {
            lassign [list $b $a] a b
        }
        if {$a eq $substrate_name} {
            if {[dict exists $ports [string tolower $b]] && [dict get $ports [string tolower $b]] eq $b} {
                set stubs [expr {$stubs + $farads}]
            } else {
                dict set ground $b [expr {([dict exists $ground $b] ? [dict get $ground $b] : 0.0) + $farads}]
            }
            continue
        }
        set shared 0
        foreach node [dict get $nodes $a] {
            if {$node in [dict get $nodes $b]} {
                set shared 1
            }
        }
        if {$shared} {
            set dropped [expr {$dropped + $farads}]
            continue
        }
        set key [lsort [list $a $b]]
        dict set coupling $key [expr {([dict exists $coupling $key] ? [dict get $coupling $key] : 0.0) + $farads}]
    }
    return [dict create ground $ground coupling $coupling dropped $dropped stubs $stubs]
}

# 45-DEGREE EDGES
# Magic's extraction gives no sidewall coupling between 45-degree edges and
# keeps their whole fringe to the substrate, where it gives a horizontal or
# vertical edge facing metal at s the coupling 227.323 aF/um / (s + 1.893
# um) and keeps (2/pi) atan(s / 15.5 um) of its fringe. Half of an
# octagon's turn-to-turn edge is at 45 degrees, so the same rules are
# applied there by hand: every pair of parallel diagonal TopMetal2
# segments facing each other within the kit's sidehalo gains the coupling
# over the length that they overlap, and each gives up the fringe that its
# neighbour shields. Returns pieces with {diagonal farads shielded farads}.
proc segments::diagonals {winding pieces} {
    variable halo
    set per_um [expr {$inductor::sidewall * 1e-18}]
    set fringe [expr {[dict get $inductor::fringe TopMetal2] * 1e-18}]
    set ground [dict get $pieces ground]
    set coupling [dict get $pieces coupling]
    set added 0.0
    set shielded 0.0
    set count [llength $winding]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $winding $i]
        lassign $a name_a layer_a ax1 ay1 ax2 ay2 width_a from_a to_a
        if {$layer_a ne "TopMetal2" || [axis $a] ne "diagonal"} {
            continue
        }
        set length [expr {hypot($ax2 - $ax1, $ay2 - $ay1)}]
        set ux [expr {($ax2 - $ax1) / $length}]
        set uy [expr {($ay2 - $ay1) / $length}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $winding $j]
            lassign $b name_b layer_b bx1 by1 bx2 by2 width_b from_b to_b
            if {$layer_b ne "TopMetal2" || [axis $b] ne "diagonal"} {
                continue
            }
            if {abs($ux * ($by2 - $by1) - $uy * ($bx2 - $bx1)) > 1e-6} {
                continue
            }
            set gap [expr {abs(($bx1 - $ax1) * $uy - ($by1 - $ay1) * $ux) - ($width_a + $width_b) / 2.0}]
            if {$gap <= 0 || $gap > $halo} {
                continue
            }
            set t1 [expr {($bx1 - $ax1) * $ux + ($by1 - $ay1) * $uy}]
            set t2 [expr {($bx2 - $ax1) * $ux + ($by2 - $ay1) * $uy}]
            set overlap [expr {min($length, max($t1, $t2)) - max(0.0, min($t1, $t2))}]
            if {$overlap <= 0} {
                continue
            }
            set c [expr {$per_um / ($gap + $inductor::sidewall_offset) * $overlap}]
            set key [lsort [list $name_a $name_b]]
            dict set coupling $key [expr {([dict exists $coupling $key] ? [dict get $coupling $key] : 0.0) + $c}]
            set added [expr {$added + $c}]
            set taken [expr {$fringe * (1.0 - 2.0 / $inductor::pi * atan($gap / $inductor::shield_length)) * $overlap}]
            foreach name [list $name_a $name_b] {
                if {![dict exists $ground $name] || [dict get $ground $name] < $taken} {
                    error "Magic gives segment $name less capacitance to the substrate than the fringe that its diagonal neighbour shields"
                }
                dict set ground $name [expr {[dict get $ground $name] - $taken}]
                set shielded [expr {$shielded + $taken}]
            }
        }
    }
    return [dict replace $pieces ground $ground coupling $coupling diagonal $added shielded $shielded]
}

# LAYER STACK BY HAND
# Test structures of TopMetal2 for Magic, {name points x y} in um, x y
# where the label goes: two wires of
# two widths for the area and fringe terms, a pair S apart for the
# sidewall term, and the same pair at 45 degrees.
proc segments::structures {} {
    variable probe
    dict with probe {}
    set structures {}
    foreach {name y width} [list narrow 0 $narrow wide 100 $wide] {
        lappend structures [list $name [list 0 $y $length $y $length [expr {$y + $width}] 0 [expr {$y + $width}]] \
            [expr {$length / 2.0}] [expr {$y + 2.0}]]
    }
    foreach {name y} [list pair_a 200 pair_b [expr {200 + $narrow + $space}]] {
        lappend structures [list $name [list 0 $y $length $y $length [expr {$y + $narrow}] 0 [expr {$y + $narrow}]] \
            [expr {$length / 2.0}] [expr {$y + 2.0}]]
    }
    # 45 degrees: the band between x - y = a and x - y = a + step, with
    # horizontal ends. Magic attaches no label to a band made of split
    # tiles alone, so each carries a 10 um tab to hold its label, at
    # opposite ends so that the tabs face nothing.
    set step [expr {5 * round($narrow * sqrt(2.0) * 200.0) / 1000.0}]
    set gap [expr {5 * round($space * sqrt(2.0) * 200.0) / 1000.0}]
    set rise [expr {5 * round($length / sqrt(2.0) * 200.0) / 1000.0}]
    foreach {name a tab} [list diagonal_a 1200.0 bottom diagonal_b [expr {1200.0 + $step + $gap}] top] {
        set x1 [expr {$a + 300}]
        set x2 [expr {$x1 + $step}]
        set top [expr {300 + $rise}]
        if {$tab eq "bottom"} {
            set points [list $x1 290 $x2 290 $x2 300 [expr {$x2 + $rise}] $top [expr {$x1 + $rise}] $top $x1 300]
            set label [list [expr {$x1 + 5.0}] 295]
        } else {
            set points [list $x1 300 $x2 300 [expr {$x2 + $rise}] $top [expr {$x2 + $rise}] [expr {$top + 10}] \
                [expr {$x1 + $rise}] [expr {$top + 10}] [expr {$x1 + $rise}] $top]
            set label [list [expr {$x1 + $rise + 5.0}] [expr {$top + 5.0}]]
        }
        lappend structures [list $name $points {*}$label]
    }
    return $structures
}

# Per um and um^2 from Magic's capacitance of the structures: area and
# fringe of the two wires, the sidewall coupling of the pair per um and
# that of the 45-degree pair per um of its edge.
proc segments::structure_figures {capacitors} {
    variable probe
    dict with probe {}
    set ground [dict create]
    set between [dict create]
    set names [lmap structure [structures] {lindex $structure 0}]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {$a in $names && $b in $names} {
            dict set between [lsort [list $a $b]] $farads
            continue
        }
        foreach name [list $a $b] {
            if {$name in $names} {
                dict set ground $name [expr {([dict exists $ground $name] ? [dict get $ground $name] : 0.0) + $farads}]
            }
        }
    }
    foreach name $names {
        if {![dict exists $ground $name]} {
            error "Magic gives the test structure $name no capacitance to the substrate"
        }
    }
    # C = area W L + fringe (2 L + 2 W) for each wire
    set c1 [dict get $ground narrow]
    set c2 [dict get $ground wide]
    set a1 [expr {$narrow * $length}]
    set a2 [expr {$wide * $length}]
    set p1 [expr {2.0 * ($length + $narrow)}]
    set p2 [expr {2.0 * ($length + $wide)}]
    set area [expr {($c2 * $p1 - $c1 * $p2) / ($a2 * $p1 - $a1 * $p2)}]
    set fringe [expr {($c1 - $area * $a1) / $p1}]
    set pair [expr {[dict exists $between {pair_a pair_b}] ? [dict get $between {pair_a pair_b}] : 0.0}]
    set diagonal [expr {[dict exists $between {diagonal_a diagonal_b}] ? [dict get $between {diagonal_a diagonal_b}] : 0.0}]
    return [dict create area [expr {$area * 1e18}] fringe [expr {$fringe * 1e18}] \
        sidewall [expr {$pair / $length * 1e18}] diagonal [expr {$diagonal / $length * 1e18}]]
}

# By hand from the SG13G2 process specification: TopMetal2 sits on the
# layers of section 2.16 at the oxide permittivity that CATOPMET2 gives
# over TILTM2 (section 2.17). The fringe of a W-wide line lies between the
# thin strip with air right above it (Hammerstad and Jensen's microstrip
# capacitance and effective permittivity) and the 3 um line in oxide all
# round (Yuan and Trick); the stack puts 1.9 um of passivation and then air
# above TopMetal2. The facing sidewalls alone give the least coupling.
# All in aF/um^2 and aF/um.
proc segments::stack_hand {width space} {
    variable stack
    set h 0.0
    foreach {name thickness} [dict get $stack below] {
        set h [expr {$h + $thickness}]
    }
    set t [dict get $stack thickness]
    set epsilon [expr {[dict get $stack catopmet2] * [dict get $stack tiltm2] / ($inductor::eps0 * 1e12)}]
    set e [expr {$inductor::eps0 * $epsilon * 1e12}]
    set area [expr {$e / $h}]
    set u [expr {$width / $h}]
    set z_air [expr {$u <= 1.0 ? 60.0 * log(8.0 / $u + $u / 4.0)
        : 120.0 * $inductor::pi / ($u + 1.393 + 0.667 * log($u + 1.444))}]
    set c_air [expr {1e12 / (299792458.0 * $z_air)}]
    set e_eff [expr {($epsilon + 1.0) / 2.0 + ($epsilon - 1.0) / 2.0 / sqrt(1.0 + 12.0 / $u)}]
    set low [expr {($c_air * $e_eff - $area * $width) / 2.0}]
    set r [expr {2.0 * $h / $t}]
    set yuan [expr {$e * ($width / $h - $t / (2.0 * $h) + 2.0 * $inductor::pi / log(1.0 + $r + sqrt($r * ($r + 2.0))))}]
    set high [expr {($yuan - $area * $width) / 2.0}]
    return [dict create height $h epsilon $epsilon area $area fringe_low $low fringe_high $high \
        sidewall_least [expr {$e * $t / $space}]]
}

# Magic's figures against the hand ones: reasons, empty where they agree.
proc segments::stack_check {magic hand} {
    variable area_tolerance
    set reasons {}
    foreach key {area fringe sidewall} {
        if {![dict exists $magic $key] || ![finite [dict get $magic $key]]} {
            error "Magic's figures without a number for $key"
        }
    }
    set change [expr {[dict get $magic area] / [dict get $hand area] - 1.0}]
    if {abs($change) > $area_tolerance} {
        lappend reasons "area [format %.3f [dict get $magic area]] aF/um2 against [format %.3f [dict get $hand area]] by hand, [format %+.2f [expr {$change * 100.0}]]%"
    }
    if {[dict get $magic fringe] < [dict get $hand fringe_low] || [dict get $magic fringe] > [dict get $hand fringe_high]} {
        lappend reasons "fringe [format %.3f [dict get $magic fringe]] aF/um outside [format %.2f [dict get $hand fringe_low]] to [format %.2f [dict get $hand fringe_high]] by hand"
    }
    if {[dict get $magic sidewall] < [dict get $hand sidewall_least]} {
        lappend reasons "sidewall [format %.3f [dict get $magic sidewall]] aF/um under the facing walls' [format %.2f [dict get $hand sidewall_least]]"
    }
    return $reasons
}

# INDUCTANCE
# Partial self inductance of every segment as a bar (Grover) and the
# mutual of every pair: parallel pairs in closed form, pairs at 45 degrees
# by Neumann's integral, both from model/inductor.tcl. Pairs at 90 degrees
# have none, because dl1 . dl2 is zero along both.
proc segments::inductances {winding} {
    set bars [inductor::bars [lmap segment $winding {lrange $segment 1 6}]]
    set count [llength $bars]
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            if {$i == $j} {
                lappend row [inductor::self_bar [lindex $bars $i]]
            } elseif {$j < $i} {
                lappend row [lindex $matrix $j $i]
            } else {
                lappend row [inductor::mutual_bars [lindex $bars $i] [lindex $bars $j]]
            }
        }
        lappend matrix $row
    }
    cholesky $matrix
    return $matrix
}

# A partial inductance matrix stores energy for every set of currents, so
# it must be positive definite; the factor fails where it is not.
proc segments::cholesky {matrix} {
    set n [llength $matrix]
    set factor [lrepeat $n [lrepeat $n 0.0]]
    for {set j 0} {$j < $n} {incr j} {
        set sum [lindex $matrix $j $j]
        for {set k 0} {$k < $j} {incr k} {
            set sum [expr {$sum - [lindex $factor $j $k] ** 2}]
        }
        if {$sum <= 0} {
            error "the partial inductance matrix is not positive definite at segment $j"
        }
        set diagonal [expr {sqrt($sum)}]
        lset factor $j $j $diagonal
        for {set i [expr {$j + 1}]} {$i < $n} {incr i} {
            set sum [lindex $matrix $i $j]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $factor $i $k] * [lindex $factor $j $k]}]
            }
            lset factor $i $j [expr {$sum / $diagonal}]
        }
    }
    return $factor
}

# Total inductance from LA to LB with every segment on the way carrying the
# same current: the sum of the matrix over the path, LC lead left out.
proc segments::path_inductance {winding matrix} {
    set path {}
    set index 0
    foreach segment $winding {
        if {[lindex $segment 8] ne "lc"} {
            lappend path $index
        }
        incr index
    }
    set sum 0.0
    foreach i $path {
        foreach j $path {
            set sum [expr {$sum + [lindex $matrix $i $j]}]
        }
    }
    return $sum
}

# VOLTAGE ALONG THE WINDING
# Potential of every node in units of (V(LB) - V(LA)) / 2, from -1 at LA
# to +1 at LB: in proportion to path length as the lumped model takes it
# (linear), or to the flux that the path up to the node links (linked).
proc segments::potentials {winding matrix profile} {
    set path {}
    set index 0
    foreach segment $winding {
        if {[lindex $segment 8] ne "lc"} {
            lappend path $index
        }
        incr index
    }
    set weights {}
    foreach i $path {
        lassign [lindex $winding $i] - - x1 y1 x2 y2
        switch $profile {
            linear {lappend weights [expr {hypot($x2 - $x1, $y2 - $y1)}]}
            linked {lappend weights [tcl::mathop::+ {*}[lmap j $path {lindex $matrix $i $j}]]}
            default {error "no voltage profile '$profile'"}
        }
    }
    set total [tcl::mathop::+ {*}$weights]
    set out [dict create la -1.0]
    set sum 0.0
    foreach i $path weight $weights {
        set sum [expr {$sum + $weight}]
        dict set out [lindex $winding $i 8] [expr {2.0 * $sum / $total - 1.0}]
    }
    set lead [lindex $winding end]
    dict set out lc [dict get $out [lindex $lead 7]]
    return $out
}

# The couplings of the pieces weighted as the lumped model weights its
# inter-turn term, by the square of half the potential difference.
proc segments::weighted {winding pieces potentials} {
    variable ports
    set sum 0.0
    dict for {key farads} [dict get $pieces coupling] {
        set values {}
        foreach name $key {
            set segment [lsearch -inline -index 0 $winding $name]
            if {$segment eq ""} {
                lappend values [dict get $potentials [string tolower $name]]
            } else {
                lappend values [expr {([dict get $potentials [lindex $segment 7]] + [dict get $potentials [lindex $segment 8]]) / 2.0}]
            }
        }
        lassign $values a b
        set sum [expr {$sum + $farads * (($a - $b) / 2.0) ** 2}]
    }
    return $sum
}

# SKIN LADDER PER SQUARE
# The model's ladder of each metal for one square, and its reactance at
# 2.44 GHz at -40, 27 and 125 C, which each segment gives back as the
# model's halves do, so that the 2.44 GHz inductance is the partial
# inductance at every temperature.
proc segments::ladders {} {
    variable f0
    variable temps
    set unit [dict create squares [dict create TopMetal2 1.0 TopMetal1 1.0]]
    set out [dict create]
    foreach layer {TopMetal2 TopMetal1} {
        set ladder [inductor::ladder $unit $layer]
        set reactance {}
        foreach temp $temps {
            set scale [inductor::tc [dict get $inductor::metal $layer tc1] [dict get $inductor::metal $layer tc2] $temp]
            lappend reactance [expr {[lindex [inductor::ladder_z $ladder $f0 $scale] 1] / (2.0 * $inductor::pi * $f0)}]
        }
        dict set out $layer [dict create ladder $ladder henries $reactance]
    }
    return $out
}

# NETLIST
# options: substrate {r c tc1 tc2} of the whole spiral or {} for every
# capacitance straight to B; landings {node cuts}; title.
proc segments::netlist {winding matrix pieces options} {
    set ladders [ladders]
    set landings [expr {[dict exists $options landings] ? [dict get $options landings] : {}}]
    set lines {}
    lappend lines "* [dict get $options title]"
    lappend lines ".subckt segments la lc lb b cs=1"
    lappend lines ".model rtm2 r tnom=27 tc1=[dict get $inductor::metal TopMetal2 tc1] tc2=0"
    lappend lines ".model rtm1 r tnom=27 tc1=[dict get $inductor::metal TopMetal1 tc1] tc2=0"
    lappend lines ".model rtv2 r tnom=27 tc1=$inductor::via_tc1 tc2=0"

    # WINDING
    set inductors {}
    set index 0
    foreach segment $winding {
        lassign $segment name layer x1 y1 x2 y2 width from to
        set squares [expr {hypot($x2 - $x1, $y2 - $y1) / $width}]
        set part [dict get $ladders $layer]
        # The coupled inductor gives back the ladder's reactance at 125 C and
        # keeps no temperature coefficient, because ngspice scales every
        # mutual with the inductors it couples. A small uncoupled one gives
        # back what the reactance is short of that at -40 and 27 C.
        lassign [lmap henries [dict get $part henries] {expr {$squares * $henries}}] cold nominal hot
        set coupled [expr {[lindex $matrix $index $index] - $hot}]
        if {$coupled <= 0} {
            error "segment $name is too short for its skin ladder"
        }
        lappend inductors $coupled
        set node ${name}_m
        lappend lines "l_$name $from ${name}_t [format %.6g $coupled]"
        lassign [inductor::coefficients [expr {$hot - $cold}] [expr {$hot - $nominal}] 0.0] tc1 tc2
        lappend lines "lt_$name ${name}_t $node [format %.6g [expr {$hot - $nominal}]] tc1=[format %.6g $tc1] tc2=[format %.6g $tc2]"
        set model [expr {$layer eq "TopMetal2" ? "rtm2" : "rtm1"}]
        set ladder [dict get $part ladder]
        set end [expr {[dict exists $landings $to] ? "${name}_v" : $to}]
        set sections [expr {([llength $ladder] - 1) / 2}]
        lappend lines "r_${name}_0 $node ${name}_r0 [format %.6g [expr {[lindex $ladder 0] * $squares}]] $model"
        set node ${name}_r0
        for {set k 1} {$k <= $sections} {incr k} {
            set out [expr {$k == $sections ? $end : "${name}_r$k"}]
            lappend lines "r_${name}_$k $node $out [format %.6g [expr {[lindex $ladder [expr {2 * $k - 1}]] * $squares}]] $model"
            lappend lines "ls_${name}_$k $node $out [format %.6g [expr {[lindex $ladder [expr {2 * $k}]] * $squares}]]"
            set node $out
        }
        if {$end ne $to} {
            lappend lines "r_${name}_via $end $to [format %.6g [expr {$inductor::via_ohm / [dict get $landings $to]}]] rtv2"
        }
        incr index
    }

    # MUTUALS
    set count [llength $winding]
    set couplings 0
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set m [lindex $matrix $i $j]
            if {$m == 0.0} {
                continue
            }
            set k [expr {$m / sqrt([lindex $inductors $i] * [lindex $inductors $j])}]
            if {abs($k) >= 1.0} {
                error "segments [lindex $winding $i 0] and [lindex $winding $j 0] couple by $k"
            }
            lappend lines "k_[lindex $winding $i 0]_[lindex $winding $j 0] l_[lindex $winding $i 0] l_[lindex $winding $j 0] [format %.6g $k]"
            incr couplings
        }
    }

    # CAPACITANCE TO THE SUBSTRATE
    # half of each segment's at either end, each node's through its own
    # share of the substrate network
    set shares [dict create]
    dict for {name farads} [dict get $pieces ground] {
        set segment [lsearch -inline -index 0 $winding $name]
        if {$segment eq ""} {
            error "the extraction gives $name capacitance to the substrate, but the winding has no such segment"
        }
        foreach node [lrange $segment 7 8] {
            dict set shares $node [expr {([dict exists $shares $node] ? [dict get $shares $node] : 0.0) + $farads / 2.0}]
        }
    }
    set total [tcl::mathop::+ 0.0 {*}[dict values $shares]]
    set substrate [dict get $options substrate]
    set index 0
    dict for {node farads} $shares {
        if {![llength $substrate]} {
            lappend lines "c_ox$index $node b {cs*[format %.6g $farads]}"
        } else {
            lassign $substrate r c tc1 tc2
            set share [expr {$farads / $total}]
            lappend lines "c_ox$index $node s_$node {cs*[format %.6g $farads]}"
            lappend lines "r_sub$index s_$node b [format %.6g [expr {$r / $share}]] tc1=[format %.6g $tc1] tc2=[format %.6g $tc2]"
            lappend lines "c_sub$index s_$node b [format %.6g [expr {$c * $share}]]"
        }
        incr index
    }

    # COUPLING
    # parallel pieces end to end with the nearer ends paired, others a
    # quarter on each pair of ends
    set index 0
    dict for {key farads} [dict get $pieces coupling] {
        set ends {}
        foreach name $key {
            set segment [lsearch -inline -index 0 $winding $name]
            if {$segment ne ""} {
                lappend ends $segment
            } else {
                set node [string tolower $name]
                lappend ends [list $name - {*}[node_position $winding $node] {*}[node_position $winding $node] 1 $node $node]
            }
        }
        lassign $ends a b
        lassign $a - - ax1 ay1 ax2 ay2 - a1 a2
        lassign $b - - bx1 by1 bx2 by2 - b1 b2
        set pairs {}
        set parallel [expr {abs(($ax2 - $ax1) * ($by2 - $by1) - ($ay2 - $ay1) * ($bx2 - $bx1)) < 1e-6}]
        if {$parallel} {
            if {hypot($bx1 - $ax1, $by1 - $ay1) <= hypot($bx2 - $ax1, $by2 - $ay1)} {
                set pairs [list $a1 $b1 0.5 $a2 $b2 0.5]
            } else {
                set pairs [list $a1 $b2 0.5 $a2 $b1 0.5]
            }
        } else {
            set pairs [list $a1 $b1 0.25 $a1 $b2 0.25 $a2 $b1 0.25 $a2 $b2 0.25]
        }
        foreach {p q share} $pairs {
            if {$p ne $q} {
                lappend lines "c_c$index $p $q {cs*[format %.6g [expr {$farads * $share}]]}"
                incr index
            }
        }
    }
    lappend lines ".ends segments"
    return [dict create text [join $lines \n] couplings $couplings oxide $total]
}

# THE LUMPED MODEL BESIDE IT
# The model's subcircuit with the extraction's oxide shares and substrate
# network, as sign-off simulates it, in the same wrapper; lumped_bare holds
# the winding alone.
proc segments::lumped {model command} {
    set lines {}
    set bare [dict replace $model c_turns 0.0 c_cross 0.0]
    set text [inductor::subcircuit $bare $command]
    lappend lines [string map {".subckt inductor3 " ".subckt inductor3_bare " ".ends inductor3" ".ends inductor3_bare"} $text]
    lappend lines [inductor::subcircuit $model $command]
    set lvs [dict get $model geometry lvs]
    set instance "w=[dict get $lvs w]e-6 s=[dict get $lvs s]e-6 d=[dict get $lvs d]e-6 nr_r=[dict get $lvs nr_r]"
    set split [dict get $model split]
    foreach {name cell} {lumped inductor3 lumped_bare inductor3_bare} {
        lappend lines ".subckt $name la lc lb b cs=1" "x_l la lc lb b $cell $instance"
        foreach {pin share} [list la $split lc [expr {1.0 - 2.0 * $split}] lb $split] {
            lappend lines "c_ox_$pin $pin s_$pin {cs*[format %.6g [expr {[dict get $model c_ox] * $share}]]}"
        }
        lappend lines {*}[inductor::substrate_spice $model {LA s_la LC s_lc LB s_lb} b]
        lappend lines ".ends $name"
    }
    return [join $lines \n]
}

# AC DECKS
# Three runs of one network, each a copy of its own: differential (LC
# open) over the sweep, at the table's points and at each temperature;
# single-ended (LB and B grounded) over the sweep; and differential without
# capacitance at 2.44 GHz, for the effective capacitance. Each SRF is found
# on the coarse sweep and read again on a sweep one step wide either side.
# full and bare are instance tails {cell parameters}.
proc segments::decks {include full bare} {
    variable f0
    variable temps
    variable points
    variable sweep
    variable refine
    lassign $sweep f_lo f_hi count
    set step [expr {($f_hi - $f_lo) / ($count - 1)}]
    set decks [dict create]

    set srf [list "let x = imag(Z)" "meas ac coarse when x=0 fall=1" \
        "let lo = coarse - $step" "let hi = coarse + $step" "ac lin $refine \$&lo \$&hi" \
        "let x = imag(Z)" "meas ac srf when x=0 fall=1"]

    set lines [list "differential over frequency and temperature" ".include $include" \
        "x_d p lc n 0 $full" "i_d n p dc 0 ac 1" ".control" "option temp=27" "ac lin $count $f_lo $f_hi" \
        "let l_curve = imag(v(p) - v(n)) / (2 * pi * frequency)" "let q_curve = imag(v(p) - v(n)) / real(v(p) - v(n))" \
        "wrdata curves.dat l_curve q_curve" {*}[string map {Z "v(p) - v(n)"} $srf]]
    foreach ghz $points {
        set tag [string map {. p} $ghz]
        set f [expr {$ghz * 1e9}]
        lappend lines "ac lin 1 $f $f" "let l_$tag = imag(v(p) - v(n)) / (2 * pi * $f)" \
            "let q_$tag = imag(v(p) - v(n)) / real(v(p) - v(n))" "print l_$tag q_$tag"
    }
    lappend lines "ac lin 1 $f0 $f0" "let b_full = imag(1 / (v(p) - v(n)))" "print b_full"
    foreach temp $temps {
        set tag [string map {- m} $temp]
        lappend lines "option temp=$temp" "ac lin 1 $f0 $f0" \
            "let l_t$tag = imag(v(p) - v(n)) / (2 * pi * $f0)" "let r_t$tag = real(v(p) - v(n))" "print l_t$tag r_t$tag"
    }
    dict set decks differential [join [list {*}$lines ".endc" ".end"] \n]

    dict set decks single [join [list "single-ended over frequency" ".include $include" \
        "x_s p lc 0 0 $full" "i_s 0 p dc 0 ac 1" ".control" "option temp=27" \
        "ac lin $count $f_lo $f_hi" {*}[string map {Z v(p)} $srf] ".endc" ".end"] \n]

    dict set decks bare [join [list "differential without capacitance" ".include $include" \
        "x_w p lc n 0 $bare" "i_w n p dc 0 ac 1" ".control" "option temp=27" \
        "ac lin 1 $f0 $f0" "let b_bare = imag(1 / (v(p) - v(n)))" "print b_bare" ".endc" ".end"] \n]
    return $decks
}

# Runs the three decks in folders of their own under dir and returns the
# figures of the network.
proc segments::run {dir include text full bare} {
    set output [dict create]
    dict for {name deck} [decks [file tail $include] $full $bare] {
        set run [file join $dir $name]
        file delete -force $run
        file mkdir $run
        write [file join $run $include] $text
        write [file join $run $name.spice] $deck
        dict set output $name [ngspice $run $name.spice]
    }
    return [figures $output]
}

# ngspice in batch in its own folder, with the kit's .spiceinit and one thread.
proc segments::ngspice {dir deck} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set root $env(PDK_ROOT)
    set in [open [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [read $in]
    close $in
    set out [open [file join $dir .spiceinit] w]
    puts $out "$init\nset num_threads=1"
    close $out
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    set log [open [file join $dir ngspice.log] w]
    puts $log $output
    close $log
    if {$code} {
        error "ngspice failed on [file join $dir $deck]: [string range $output end-400 end]"
    }
    return $output
}

proc segments::printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "ngspice printed no number for $name"
    }
    return $value
}

# Figures of one network from the output of its three runs: L_eff, Q at
# each point, both SRFs, the effective capacitance and L_eff, Q and R_p
# (Eq. 9) at each temperature. An SRF that the sweep does not reach is an
# error.
proc segments::figures {output} {
    variable points
    variable temps
    variable f0
    variable sweep
    set differential [dict get $output differential]
    set out [dict create]
    foreach ghz $points {
        set tag [string map {. p} $ghz]
        dict set out l_$tag [printed $differential l_$tag]
        dict set out q_$tag [printed $differential q_$tag]
    }
    foreach {drive run} {diff differential single single} {
        if {[catch {printed [dict get $output $run] srf} srf]} {
            error "no $run SRF between [expr {[lindex $sweep 0] / 1e9}] and [expr {[lindex $sweep 1] / 1e9}] GHz"
        }
        dict set out srf_$drive $srf
    }
    dict set out c_eff [expr {([printed $differential b_full] - [printed [dict get $output bare] b_bare])
        / (2.0 * $inductor::pi * $f0)}]
    foreach temp $temps {
        set tag [string map {- m} $temp]
        set l [printed $differential l_t$tag]
        set r [printed $differential r_t$tag]
        set q [expr {2.0 * $inductor::pi * $f0 * $l / $r}]
        dict set out l_t$tag $l
        dict set out q_t$tag $q
        dict set out r_p_t$tag [inductor::eq9 $q $r]
    }
    return $out
}

# COMPARISON
proc segments::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Reasons the segmented netlist is past the lumped model's bounds, empty
# where they agree.
proc segments::compare {lumped segmented} {
    variable l_tolerance
    variable srf_tolerance
    variable c_margin
    foreach figures [list $lumped $segmented] {
        foreach key {l_2p44 srf_diff srf_single c_eff} {
            if {![dict exists $figures $key] || ![finite [dict get $figures $key]]} {
                error "figures without a number for $key"
            }
        }
    }
    set reasons {}
    foreach {key name tolerance} [list l_2p44 "L_eff at 2.44 GHz" $l_tolerance \
            srf_diff "differential SRF" $srf_tolerance srf_single "single-ended SRF" $srf_tolerance] {
        set change [expr {[dict get $segmented $key] / [dict get $lumped $key] - 1.0}]
        if {abs($change) > $tolerance} {
            lappend reasons "$name [format %+.1f [expr {$change * 100.0}]]%, past [format %.0f [expr {$tolerance * 100.0}]]%"
        }
    }
    set more [expr {[dict get $segmented c_eff] - [dict get $lumped c_eff]}]
    if {$more > $c_margin} {
        lappend reasons "effective capacitance [format %.2f [expr {$more * 1e15}]] fF above the model's, past [format %.0f [expr {$c_margin * 1e15}]] fF"
    }
    return $reasons
}

# STUDY OF ONE SPIRAL
# extraction is the folder of model/split.tcl's whole.spice and
# split.spice; everything is written into folder.
proc segments::study {n w s d_out extraction folder command} {
    variable ports
    set geometry [spiral::geometry $n $w $s $d_out]
    set winding [check_winding [winding $geometry]]
    set names [lmap label [labels $geometry $winding] {lindex $label 0}]
    set whole [to_substrate [read_extraction [file join $extraction whole.spice] [dict values $ports]] [dict values $ports]]
    set capacitors [read_extraction [file join $extraction split.spice] $names]
    set change [check_split $whole [to_substrate $capacitors $names]]
    set pieces [diagonals $winding [pieces $winding $capacitors]]
    set matrix [inductances $winding]
    set model [inductor::build $n $w $s $d_out 1]
    set network [dict get [inductor::substrate $model] LA]
    set substrate [list [dict get $model r_sub] [dict get $model c_sub] [dict get $network tc1] [dict get $network tc2]]
    file mkdir $folder

    # SEGMENTED
    set dir [file join $folder segmented]
    file delete -force $dir
    file mkdir $dir
    set written [netlist $winding $matrix $pieces [dict create substrate $substrate \
        landings [landings $geometry $winding] \
        title "segmented netlist of N $n, W $w um, S $s um, d_out $d_out um, written by $command"]]
    write [file join $dir segments.spice] [dict get $written text]
    set segmented [run $dir segments.spice [dict get $written text] "segments cs=1" "segments cs=0"]

    # LUMPED
    set dir [file join $folder lumped]
    file delete -force $dir
    file mkdir $dir
    set text [lumped $model $command]
    write [file join $dir lumped.spice] $text
    set lumped [run $dir lumped.spice $text "lumped cs=1" "lumped_bare cs=0"]

    # FIGURES
    set reasons [compare $lumped $segmented]
    set lines [list "# $command"]
    foreach {key value} [list whole_ff [expr {$whole * 1e15}] split_change $change \
            ground_ff [expr {[tcl::mathop::+ 0.0 {*}[dict values [dict get $pieces ground]]] * 1e15}] \
            coupling_ff [expr {[tcl::mathop::+ 0.0 {*}[dict values [dict get $pieces coupling]]] * 1e15}] \
            dropped_ff [expr {[dict get $pieces dropped] * 1e15}] stubs_ff [expr {[dict get $pieces stubs] * 1e15}] \
            diagonal_ff [expr {[dict get $pieces diagonal] * 1e15}] shielded_ff [expr {[dict get $pieces shielded] * 1e15}] \
            segments [llength $winding] couplings [dict get $written couplings] \
            l_partial_nh [expr {[path_inductance $winding $matrix] * 1e9}] l_sheet_nh [expr {[dict get $model l] * 1e9}] \
            model_c_self_ff [expr {[dict get [inductor::figures $model 2.44e9 27.0] c_self] * 1e15}] \
            model_srf_diff [inductor::srf $model 27.0] model_srf_single [inductor::srf $model 27.0 single]] {
        lappend lines "$key = $value"
    }
    foreach {tag figures} [list lumped $lumped segmented $segmented] {
        dict for {key value} $figures {
            lappend lines "${tag}_$key = $value"
        }
    }
    set formula [expr {[dict get $model c_turns] + [dict get $model c_cross]}]
    set more [expr {[dict get $segmented c_eff] - [dict get $lumped c_eff]}]
    lappend lines "c_more_ff = [expr {$more * 1e15}]"
    lappend lines "between_formula_ff = [expr {$formula * 1e15}]"
    lappend lines "between_model_ff = [expr {[inductor::between $model] * 1e15}]"
    lappend lines "turn_excess = $inductor::turn_excess"
    lappend lines "turn_excess_needed = [expr {$more / $formula + $inductor::turn_excess}]"
    foreach profile {linear linked} {
        lappend lines "coupling_${profile}_ff = [expr {[weighted $winding $pieces [potentials $winding $matrix $profile]] * 1e15}]"
    }
    lappend lines "agree = [expr {[llength $reasons] == 0}]"
    foreach reason $reasons {
        lappend lines "past = $reason"
    }
    write [file join $folder figures.txt] [join $lines \n]
    return [dict create lumped $lumped segmented $segmented reasons $reasons]
}

proc segments::write {path text} {
    set out [open $path.part w]
    puts $out $text
    close $out
    file rename -force $path.part $path
}

# Magic's TopMetal2 figures from the test structures against the hand
# ones, as name = value lines; an error where they do not agree.
proc segments::stack_report {path} {
    variable probe
    set names [lmap structure [structures] {lindex $structure 0}]
    set magic [structure_figures [read_extraction $path $names sub]]
    set hand [stack_hand [dict get $probe narrow] [dict get $probe space]]
    set lines {}
    dict for {key value} $magic {
        lappend lines "magic_$key = [format %.4f $value]"
    }
    foreach key {height epsilon area fringe_low fringe_high sidewall_least} {
        lappend lines "hand_$key = [format %.4f [dict get $hand $key]]"
    }
    set reasons [stack_check $magic $hand]
    if {[llength $reasons]} {
        error "Magic's TopMetal2 capacitance disagrees with the layer stack: [join $reasons {; }]"
    }
    return [join $lines \n]
}

# BAND EDGES OVER THE SUBSTRATE FIGURES
# The external capacitance that tunes the spiral to 2.53 GHz at 1.1 L and to
# 2.34 GHz at 0.9 L, by the model at each temperature, over the resistivity
# of section 2.13 (37.5 to 62.5 Ohm cm), its temperature law (T^2.2 or
# none) and TopMetal2's fringe at both ends of the hand bracket. Returns
# name = value lines: the nominal figure and its least and most.
proc segments::spread {n w s d_out} {
    variable probe
    set hand [stack_hand $w [dict get $probe space]]
    set saved [list $inductor::rho_sub $inductor::rho_sub_exponent $inductor::fringe]
    set nominal_fringe [dict get $inductor::fringe TopMetal2]
    set results [dict create]
    try {
        foreach rho {0.375 0.50 0.625} {
            foreach exponent {2.2 0.0} {
                foreach {edge fringe} [list low [dict get $hand fringe_low] magic $nominal_fringe high [dict get $hand fringe_high]] {
                    set inductor::rho_sub $rho
                    set inductor::rho_sub_exponent $exponent
                    dict set inductor::fringe TopMetal2 $fringe
                    set model [inductor::build $n $w $s $d_out]
                    set case "rho [format %.1f [expr {$rho * 100}]] Ohm cm, T^$exponent, fringe $edge"
                    foreach temp {-40.0 27.0 125.0} {
                        foreach {scale f tag} {1.1 2.53e9 high 0.9 2.34e9 low} {
                            set moved [dict replace $model l [expr {[dict get $model l] * $scale}]]
                            set b [lindex [inductor::admittance $moved $f $temp] 1]
                            dict set results $tag,[format %.0f $temp] $case [expr {-$b / (2.0 * $inductor::pi * $f)}]
                        }
                    }
                }
            }
        }
    } finally {
        lassign $saved inductor::rho_sub inductor::rho_sub_exponent inductor::fringe
    }
    set nominal "rho 50.0 Ohm cm, T^2.2, fringe magic"
    set lines {}
    dict for {key cases} $results {
        set values [dict values $cases]
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        set tag [string map {, _ - m} $key]
        lappend lines "c_ext_${tag}_ff = [format %.2f [expr {[dict get $cases $nominal] * 1e15}]]"
        foreach {name value} [list least $least most $most] {
            set which [lindex [dict keys $cases] [lsearch -exact -real $values $value]]
            lappend lines "c_ext_${tag}_${name}_ff = [format %.2f [expr {$value * 1e15}]] ($which)"
        }
    }
    return [join $lines \n]
}

# COMMAND LINE
# tclsh model/segments.tcl -n N -w W -s S -d_out D -extraction DIR -out DIR
# tclsh model/segments.tcl -stack FILE
# tclsh model/segments.tcl -spread -n N -w W -s S -d_out D
proc segments::main {argv} {
    if {[lindex $argv 0] eq "-spread"} {
        set options [args::parse {n {int 2 12} w {real 2 30} s {real 2 30} d_out {real 20 1000}} [lrange $argv 1 end]]
        puts [spread {*}[dict values $options]]
        return
    }
    if {[lindex $argv 0] eq "-stack"} {
        if {[llength $argv] != 2} {
            error "-stack takes one file, Magic's netlist of the test structures"
        }
        puts [stack_report [lindex $argv 1]]
        return
    }
    set options [args::parse {
        n {int 2 12} w {real 2 30} s {real 2 30} d_out {real 20 1000} extraction {text} out {text}
    } $argv]
    dict with options {}
    set result [study $n $w $s $d_out $extraction $out "tclsh model/segments.tcl $argv"]
    foreach reason [dict get $result reasons] {
        puts "past: $reason"
    }
    puts "wrote [file join $out figures.txt]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    args::run {
        segments::main $argv
    }
}
