set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout spiral_geometry.tcl]
source [file join [file dirname $here] layout args.tcl]

namespace eval inductor {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4e-7 * acos(-1.0)}]
    variable eps0 8.8541878128e-12
    variable tnom 27.0

    # METALS
    # SG13G2 Process Specification, section 2.13 (typical sheet resistance
    # and TC1, no TC2 given) and section 2.16 (thickness)
    variable metal {
        TopMetal2 {sheet 0.011 tc1 3.8e-3 tc2 0.0 thick 3.0e-6 z 12.73 eps_area 3.232}
        TopMetal1 {sheet 0.018 tc1 3.7e-3 tc2 0.0 thick 2.0e-6 z 7.43 eps_area 5.646}
    }
    # z is the mid-height in um above silicon from the kit's KLayout
    # cross-section script for EM (TopMetal1 from 6.43 um, TopMetal2 from
    # 11.23 um). eps_area is the oxide capacitance to substrate in aF/um^2
    # over that height, at the relative permittivity 4.1 that section 2.17
    # implies (CATOPMET2, 13 aF/um^2 across the 2.8 um of TILTM2).

    # VIAS
    # section 2.14 (RTV2), with the TopMetal1 coefficient because neither
    # section gives one for TopVia2
    variable via_ohm 1.1
    variable via_tc1 3.7e-3

    # FRINGE AND COUPLING
    # the kit's Magic extraction rules: TopMetal2 and TopMetal1 perimeter
    # capacitance to substrate, TopMetal2 sidewall coupling value/(s + offset),
    # TopMetal2 over TopMetal1 fringe
    variable fringe {TopMetal2 31.175 TopMetal1 37.383}
    variable sidewall 227.323
    variable sidewall_offset 1.893
    variable cross_area 13.0
    variable cross_fringe [expr {44.735 + 33.071}]
    # Magic keeps (2/pi) atan(s / 15.5 um) of the perimeter capacitance on a
    # horizontal or vertical edge that faces other TopMetal2 at s, and all
    # of it on a 45-degree edge (measured on parallel wires and on drawn
    # spirals). The extraction holds Magic's figure, so the model follows it.
    variable shield_length 15.5

    # SUBSTRATE
    # RSBLK 50 Ohm cm from section 2.13. The kit gives no temperature
    # coefficient, so the resistivity follows the lattice-limited hole
    # mobility of silicon, about T^-2.2 (Sze, Physics of Semiconductor
    # Devices). The permittivity of silicon (11.9) is not a kit figure either.
    variable rho_sub 0.50
    variable rho_sub_exponent 2.2
    variable eps_si 11.9

    # CURRENT SHEET
    # octagon coefficients of Mohan et al., Simple Accurate Expressions for
    # Planar Spiral Inductances
    variable sheet_coefficients {1.07 2.29 0.0 0.19}

    # SEGMENTED NETLIST
    # The inter-turn term is raised by the share that the segmented netlist
    # of the drawn pick holds above it (model/segments.tcl, doc/inductor.md):
    # the couplings at corners, bridges and leads that the term does not
    # count, the voltage along the winding following the flux it links
    # rather than its length, and the winding's own inductance between the
    # turns.
    variable turn_excess 0.1065
}

# COMPLEX ARITHMETIC
proc inductor::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc inductor::cinv {a} {
    lassign $a ar ai
    set m [expr {$ar * $ar + $ai * $ai}]
    return [list [expr {$ar / $m}] [expr {-$ai / $m}]]
}

proc inductor::cscale {a k} {
    return [list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]]
}

proc inductor::asinh {x} {
    if {$x < 0} {
        return [expr {-log(-$x + sqrt($x * $x + 1.0))}]
    }
    return [expr {log($x + sqrt($x * $x + 1.0))}]
}

# EQS. 7 TO 10
# Ghorbel et al., A subthreshold low-power CMOS LC-VCO with high immunity to
# PVT variations. With R_p = Q_L^2 R_s (Eq. 9) the second term of Eq. 8
# equals 1/R_p, so the sum would count the series loss twice; we take g_L as
# 1/R_p, the parallel loss of the whole inductor.
proc inductor::eq7 {c_v q_v f} {
    variable pi
    return [expr {$c_v * 2.0 * $pi * $f / $q_v}]
}

proc inductor::eq10 {l r_s f} {
    variable pi
    return [expr {2.0 * $pi * $f * $l / $r_s}]
}

proc inductor::eq9 {q_l r_s} {
    return [expr {$q_l * $q_l * $r_s}]
}

proc inductor::eq8 {r_p} {
    return [expr {1.0 / $r_p}]
}

# CURRENT-SHEET INDUCTANCE
# Lengths in um, result in H. coefficients {c1 c2 c3 c4} of another shape
# stand in for the octagon's.
proc inductor::current_sheet {n d_out d_in {coefficients ""}} {
    variable mu0
    variable sheet_coefficients
    if {$coefficients eq ""} {
        set coefficients $sheet_coefficients
    }
    lassign $coefficients c1 c2 c3 c4
    set d_avg [expr {($d_out + $d_in) / 2.0 * 1e-6}]
    set rho [expr {($d_out - $d_in) / double($d_out + $d_in)}]
    return [expr {$mu0 * $n * $n * $d_avg * $c1 / 2.0
        * (log($c2 / $rho) + $c3 * $rho + $c4 * $rho * $rho)}]
}

# GREENHOUSE
# Self inductance of every centreline segment as a rectangular bar, and the
# mutual inductance of every pair: closed form for parallel segments (with
# the geometric mean distance of two equal bars side by side on one layer),
# Neumann's integral for segments at 45 degrees (analytic along one segment,
# Gauss-Legendre along the other), zero at 90 degrees.
proc inductor::gauss {count} {
    if {$count == 8} {
        return {
            -0.9602898564975363 0.1012285362903763 -0.7966664774136267 0.2223810344533745
            -0.5255324099163290 0.3137066458778873 -0.1834346424956498 0.3626837833783620
            0.1834346424956498 0.3626837833783620 0.5255324099163290 0.3137066458778873
            0.7966664774136267 0.2223810344533745 0.9602898564975363 0.1012285362903763
        }
    }
    return {
        -0.9894009349916499 0.0271524594117541 -0.9445750230732326 0.0622535239386479
        -0.8656312023878318 0.0951585116824928 -0.7554044083550030 0.1246289712555339
        -0.6178762444026438 0.1495959888165767 -0.4580167776572274 0.1691565193950025
        -0.2816035507792589 0.1826034150449236 -0.0950125098376374 0.1894506104550685
        0.0950125098376374 0.1894506104550685 0.2816035507792589 0.1826034150449236
        0.4580167776572274 0.1691565193950025 0.6178762444026438 0.1495959888165767
        0.7554044083550030 0.1246289712555339 0.8656312023878318 0.0951585116824928
        0.9445750230732326 0.0622535239386479 0.9894009349916499 0.0271524594117541
    }
}

proc inductor::bars {path} {
    variable metal
    set bars {}
    foreach segment $path {
        lassign $segment layer x1 y1 x2 y2 w
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        lappend bars [list $layer $x1 $y1 $x2 $y2 $w $length \
            [expr {($x2 - $x1) / $length}] [expr {($y2 - $y1) / $length}] \
            [dict get $metal $layer z] [expr {[dict get $metal $layer thick] * 1e6}]]
    }
    return $bars
}

proc inductor::self_bar {bar} {
    lassign $bar layer x1 y1 x2 y2 w l ux uy z t
    set l [expr {$l * 1e-6}]
    set wt [expr {($w + $t) * 1e-6}]
    return [expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.50049 + $wt / (3.0 * $l))}]
}

proc inductor::mutual_bars {a b} {
    lassign $a la ax1 ay1 ax2 ay2 aw al aux auy az
    lassign $b lb bx1 by1 bx2 by2 bw bl bux buy bz
    set dot [expr {$aux * $bux + $auy * $buy}]
    if {abs($dot) < 1e-9} {
        return 0.0
    }
    set cross [expr {$aux * $buy - $auy * $bux}]
    if {abs($cross) < 1e-9} {
        # parallel: axis along a, b projected onto it
        set p [expr {($bx1 - $ax1) * $aux + ($by1 - $ay1) * $auy}]
        set q [expr {($bx2 - $ax1) * $aux + ($by2 - $ay1) * $auy}]
        set lo [expr {min($p, $q)}]
        set hi [expr {max($p, $q)}]
        set dy [expr {abs(($bx1 - $ax1) * $auy - ($by1 - $ay1) * $aux)}]
        set dz [expr {$bz - $az}]
        set d [expr {hypot($dy, $dz)}]
        if {$la eq $lb && abs($dz) < 1e-9 && $dy > $aw && abs($aw - $bw) < 1e-9} {
            set r [expr {($aw / $d) ** 2}]
            set d [expr {$d * exp(-($r / 12.0 + $r ** 2 / 60.0 + $r ** 3 / 168.0
                + $r ** 4 / 360.0 + $r ** 5 / 660.0))}]
        }
        set d [expr {max($d, 1e-9)}]
        set sum 0.0
        foreach {x sign} [list [expr {$al - $lo}] 1 [expr {$al - $hi}] -1 \
                [expr {-$lo}] -1 [expr {-$hi}] 1] {
            set sum [expr {$sum + $sign * ($x * [asinh [expr {$x / $d}]] - hypot($x, $d))}]
        }
        return [expr {1e-13 * ($dot > 0 ? 1.0 : -1.0) * $sum}]
    }

    # 45 degrees: Neumann's integral
    set near [expr {hypot(($ax1 + $ax2 - $bx1 - $bx2) / 2.0, ($ay1 + $ay2 - $by1 - $by2) / 2.0)
        < $al + $bl}]
    set dz [expr {$bz - $az}]
    set sum 0.0
    foreach {x weight} [gauss [expr {$near ? 16 : 8}]] {
        set s [expr {$al * (1.0 + $x) / 2.0}]
        set rx [expr {$bx1 - ($ax1 + $s * $aux)}]
        set ry [expr {$by1 - ($ay1 + $s * $auy)}]
        set lo [expr {$rx * $bux + $ry * $buy}]
        set rho2 [expr {$rx * $rx + $ry * $ry + $dz * $dz - $lo * $lo}]
        set rho [expr {sqrt(max($rho2, 1e-18))}]
        set sum [expr {$sum + $weight * ([asinh [expr {($lo + $bl) / $rho}]] - [asinh [expr {$lo / $rho}]])}]
    }
    return [expr {1e-13 * $dot * $sum * $al / 2.0}]
}

# Returns {l l_half k}: the whole path, the half from LA to the centre tap,
# and the coupling of the two halves.
proc inductor::greenhouse {geometry} {
    set bars [bars [dict get $geometry path]]
    set half [dict get $geometry half]
    set count [llength $bars]
    set total 0.0
    set first 0.0
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $bars $i]
        set self [self_bar $a]
        set total [expr {$total + $self}]
        if {$i < $half} {
            set first [expr {$first + $self}]
        }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set m [expr {2.0 * [mutual_bars $a [lindex $bars $j]]}]
            set total [expr {$total + $m}]
            if {$i < $half && $j < $half} {
                set first [expr {$first + $m}]
            }
        }
    }
    set mutual [expr {($total - 2.0 * $first) / 2.0}]
    return [list $total $first [expr {$mutual / $first}]]
}

# WINDING WITHOUT LEADS
# The generator's rings and crossing sides, for any N, W, S and d_out. Every
# crossing is drawn as two 45-degree diagonals one pitch long, the bridge on
# TopMetal2 and the cross-under on TopMetal1, with a TopVia2 array of W x W at
# each end of the cross-under. LA and LB are the ends of the inner turn, S
# apart at the bottom, and LC is where the halves of the outer turn meet.
# Left out against the drawn spiral: the TopMetal1 leads from the inner turn
# to LA and LB, their TopVia2 landings and their crossings under the outer
# turns, the TopMetal2 lead to LC, and the TopMetal1 runs out to the wide
# cross-under landings. The area is still taken with the 10 um IND margin.
proc inductor::octagon {n w s d_out} {
    lassign [spiral::check_arguments $n $w $s $d_out] wn sn dn
    set pitch [expr {$wn + $sn}]
    lassign [spiral::rings $n $wn $sn $dn] d_in ring
    set r0 [dict get $ring 0]
    set flat [expr {([dict get $r0 k_in] + [dict get $r0 k_out] - [dict get $r0 h_in] - [dict get $r0 h_out]) / 2.0}]
    if {2.0 * $flat < $pitch} {
        error "inductor: d_out is too small for $n turns of W $w um and S $s um: a crossing one pitch wide does not fit on the straight side of the inner turn (d_in is [spiral::um $d_in] um)"
    }

    # CROSSINGS AND ENDS
    set crossings [dict create]
    for {set i 0} {$i < $n - 1} {incr i} {
        dict set crossings $i [spiral::crossing $ring $i [expr {$i + 1}] $wn $sn]
    }
    set ends [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach end {top bottom} {
            foreach sx {-1 1} {
                set kind [lindex [spiral::end_of $i $end $sx $n $crossings 0 $wn $pitch] 3]
                set reach [expr {$kind eq "join" ? 0.0 : $pitch / 2000.0}]
                dict set ends $i $end $sx [list 0 none $reach $kind]
            }
        }
    }
    set h0 [expr {([dict get $r0 h_in] + [dict get $r0 h_out]) / 2000.0}]
    set path [spiral::path_of $n $ring $crossings $ends [expr {$pitch / 2000.0}] $h0 $wn]

    set cuts [llength [spiral::via_array 0 0 $wn $wn]]
    set landings [dict create]
    dict for {i x} $crossings {
        dict set landings $i,outer $cuts
        dict set landings $i,inner $cuts
    }
    set h_ind [expr {$dn / 2 + 10000}]
    return [dict create n $n w [spiral::um $wn] s [spiral::um $sn] d_out [spiral::um $dn] \
        d_in [spiral::um $d_in] path [dict get $path segments] half [dict get $path half] \
        landings $landings area_mm2 [expr {(2.0 * $h_ind / 1e6) ** 2}] \
        lvs [dict create w [spiral::um $wn] s [spiral::um $sn] d [spiral::um $d_in] nr_r $n]]
}

# MODEL
# Everything that depends on the spiral alone, at tnom. leads is drawn for
# the generator's geometry or none for the winding alone.
proc inductor::build {n w s d_out {greenhouse 0} {leads drawn}} {
    variable metal
    variable via_ohm
    variable fringe
    variable sidewall
    variable sidewall_offset
    variable cross_area
    variable cross_fringe
    variable shield_length
    variable pi
    variable eps0
    variable eps_si
    variable rho_sub

    switch $leads {
        drawn {set geometry [spiral::geometry $n $w $s $d_out]}
        none {set geometry [octagon $n $w $s $d_out]}
        default {error "inductor: leads must be drawn or none, not '$leads'"}
    }
    set w [dict get $geometry w]
    set s [dict get $geometry s]
    set pitch [expr {$w + $s}]
    set path [dict get $geometry path]

    # PATH POSITION
    # The voltage along the winding is taken as proportional to path length,
    # from -1 at LA through 0 at LC to +1 at LB.
    set total 0.0
    foreach segment $path {
        lassign $segment layer x1 y1 x2 y2
        set total [expr {$total + hypot($x2 - $x1, $y2 - $y1)}]
    }
    set run 0.0
    set segments {}
    set squares [dict create TopMetal2 0.0 TopMetal1 0.0]
    set length [dict create TopMetal2 0.0 TopMetal1 0.0]
    foreach segment $path {
        lassign $segment layer x1 y1 x2 y2 wd
        set l [expr {hypot($x2 - $x1, $y2 - $y1)}]
        set p1 [expr {2.0 * $run / $total - 1.0}]
        set run [expr {$run + $l}]
        set p2 [expr {2.0 * $run / $total - 1.0}]
        lappend segments [list $layer $x1 $y1 $x2 $y2 $wd $l $p1 $p2]
        dict set squares $layer [expr {[dict get $squares $layer] + $l / $wd}]
        dict set length $layer [expr {[dict get $length $layer] + $l}]
    }

    # VIAS
    set via_dc 0.0
    dict for {landing cuts} [dict get $geometry landings] {
        set via_dc [expr {$via_dc + $via_ohm / $cuts}]
    }

    # TURN-TO-TURN CAPACITANCE
    # Parallel TopMetal2 segments one pitch apart, weighted by the square of
    # their voltage difference in units of V(LA) - V(LB).
    set per_um [expr {$sidewall / ($s + $sidewall_offset) * 1e-18}]
    set c_turns 0.0
    set facing 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] la ax1 ay1 ax2 ay2 aw al ap1 ap2
        if {$la ne "TopMetal2"} continue
        set ux [expr {($ax2 - $ax1) / $al}]
        set uy [expr {($ay2 - $ay1) / $al}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] lb bx1 by1 bx2 by2 bw bl bp1 bp2
            if {$lb ne "TopMetal2"} continue
            set vx [expr {($bx2 - $bx1) / $bl}]
            set vy [expr {($by2 - $by1) / $bl}]
            if {abs($ux * $vy - $uy * $vx) > 1e-9} continue
            set gap [expr {abs(($bx1 - $ax1) * $uy - ($by1 - $ay1) * $ux)}]
            if {abs($gap - $pitch) > 0.05} continue
            set t1 [expr {($bx1 - $ax1) * $ux + ($by1 - $ay1) * $uy}]
            set t2 [expr {($bx2 - $ax1) * $ux + ($by2 - $ay1) * $uy}]
            set lo [expr {max(0.0, min($t1, $t2))}]
            set hi [expr {min($al, max($t1, $t2))}]
            if {$hi - $lo < 1e-6} continue
            # Simpson over the overlap; p is linear along each segment
            set weight 0.0
            foreach {t k} [list $lo 1 [expr {($lo + $hi) / 2.0}] 4 $hi 1] {
                set pa [expr {$ap1 + ($ap2 - $ap1) * $t / $al}]
                set pb [expr {$bp1 + ($bp2 - $bp1) * ($t - $t1) / ($t2 - $t1)}]
                set weight [expr {$weight + $k * (($pa - $pb) / 2.0) ** 2 / 6.0}]
            }
            set c_turns [expr {$c_turns + $per_um * ($hi - $lo) * $weight}]
            if {abs($ux) < 1e-9 || abs($uy) < 1e-9} {
                set facing [expr {$facing + $hi - $lo}]
            }
        }
    }

    # CROSSINGS
    # TopMetal1 under TopMetal2 where the centrelines cross, overlap W x W
    set c_one [expr {($cross_area * $w * $w + $cross_fringe * 2.0 * $w) * 1e-18}]
    set c_cross 0.0
    set crossings 0
    foreach a $segments {
        lassign $a la ax1 ay1 ax2 ay2 aw al ap1 ap2
        if {$la ne "TopMetal1"} continue
        foreach b $segments {
            lassign $b lb bx1 by1 bx2 by2 bw bl bp1 bp2
            if {$lb ne "TopMetal2"} continue
            set hit [intersect $ax1 $ay1 $ax2 $ay2 $bx1 $by1 $bx2 $by2]
            if {$hit eq ""} continue
            lassign $hit ta tb
            set pa [expr {$ap1 + ($ap2 - $ap1) * $ta}]
            set pb [expr {$bp1 + ($bp2 - $bp1) * $tb}]
            set c_cross [expr {$c_cross + $c_one * (($pa - $pb) / 2.0) ** 2}]
            incr crossings
        }
    }

    # OXIDE
    # area from the layer height, perimeter from Magic's rules, with the
    # horizontal and vertical faces between turns mostly shielded
    set kept [expr {2.0 / $pi * atan($s / $shield_length)}]
    set c_raw 0.0
    set c_end 0.0
    foreach segment $segments {
        lassign $segment layer x1 y1 x2 y2 wd l p1 p2
        set c [expr {([dict get $metal $layer eps_area] * $wd * $l
            + [dict get $fringe $layer] * 2.0 * $l) * 1e-18}]
        set c_raw [expr {$c_raw + $c}]
        set c_end [expr {$c_end + $c * ($p1 * $p1 + $p1 * $p2 + $p2 * $p2) / 3.0 / 2.0}]
    }
    set c_ox [expr {$c_raw - [dict get $fringe TopMetal2] * 2.0 * $facing * (1.0 - $kept) * 1e-18}]
    # share of the shunt network that each of LA and LB carries in the
    # differential mode, for a linear voltage along the winding
    set split [expr {$c_end / $c_raw}]

    # SUBSTRATE
    # spreading resistance of a disc with the spiral's outer octagon area
    # into a semi-infinite substrate, rho / (4 a); its capacitance follows
    # from the same field, C = eps_si rho / R
    set footprint [expr {2.0 * (sqrt(2.0) - 1.0) * ($d_out * 1e-6) ** 2}]
    set radius [expr {sqrt($footprint / $pi)}]
    set r_sub [expr {$rho_sub / (4.0 * $radius)}]
    set c_sub [expr {$eps_si * $eps0 * 4.0 * $radius}]

    set d_in [dict get $geometry d_in]
    set model [dict create n $n w $w s $s d_out [dict get $geometry d_out] d_in $d_in \
        leads $leads geometry $geometry l [current_sheet $n $d_out $d_in] \
        squares $squares length $length via_dc $via_dc \
        c_turns $c_turns c_cross $c_cross crossings $crossings facing $facing \
        c_ox $c_ox split $split r_sub $r_sub c_sub $c_sub \
        area_mm2 [dict get $geometry area_mm2]]
    if {$greenhouse} {
        lassign [greenhouse $geometry] l_gh l_half k
        dict set model l_greenhouse $l_gh
        dict set model k $k
    }
    return $model
}

# Parameters {ta tb} in (0, 1) where two segments cross, or "".
proc inductor::intersect {ax1 ay1 ax2 ay2 bx1 by1 bx2 by2} {
    set dax [expr {$ax2 - $ax1}]
    set day [expr {$ay2 - $ay1}]
    set dbx [expr {$bx2 - $bx1}]
    set dby [expr {$by2 - $by1}]
    set den [expr {$dax * $dby - $day * $dbx}]
    if {abs($den) < 1e-12} {
        return ""
    }
    set ta [expr {(($bx1 - $ax1) * $dby - ($by1 - $ay1) * $dbx) / $den}]
    set tb [expr {(($bx1 - $ax1) * $day - ($by1 - $ay1) * $dax) / $den}]
    if {$ta <= 1e-6 || $ta >= 1.0 - 1e-6 || $tb <= 1e-6 || $tb >= 1.0 - 1e-6} {
        return ""
    }
    return [list $ta $tb]
}

# TEMPERATURE
proc inductor::tc {tc1 tc2 temp} {
    variable tnom
    set dt [expr {$temp - $tnom}]
    return [expr {1.0 + $tc1 * $dt + $tc2 * $dt * $dt}]
}

proc inductor::rho_sub_at {temp} {
    variable rho_sub
    variable rho_sub_exponent
    variable tnom
    return [expr {$rho_sub * (($temp + 273.15) / ($tnom + 273.15)) ** $rho_sub_exponent}]
}

# Capacitance across the winding, LA to LB: turns and cross-unders with
# the segmented netlist's excess.
proc inductor::between {model} {
    variable turn_excess
    return [expr {([dict get $model c_turns] + [dict get $model c_cross]) * (1.0 + $turn_excess)}]
}

# WINDING
# Series resistance of each metal with skin effect, after Yue and Wong,
# Physical Modeling of Spiral Inductors on Silicon: the current fills a
# thickness delta (1 - exp(-t / delta)).
proc inductor::skin {layer f temp} {
    variable metal
    variable pi
    variable mu0
    if {$f <= 0} {
        return 1.0
    }
    dict with metal $layer {}
    set rho [expr {$sheet * $thick * [tc $tc1 $tc2 $temp]}]
    set delta [expr {sqrt($rho / ($pi * $f * $mu0))}]
    return [expr {$thick / ($delta * (1.0 - exp(-$thick / $delta)))}]
}

# {total TopMetal2 TopMetal1 vias} in Ohm.
proc inductor::winding {model f temp} {
    variable metal
    variable via_tc1
    set parts {}
    set total 0.0
    foreach layer {TopMetal2 TopMetal1} {
        dict with metal $layer {}
        set r [expr {$sheet * [dict get $model squares $layer] * [tc $tc1 $tc2 $temp]
            * [skin $layer $f $temp]}]
        lappend parts $r
        set total [expr {$total + $r}]
    }
    set via [expr {[dict get $model via_dc] * [tc $via_tc1 0.0 $temp]}]
    return [list [expr {$total + $via}] {*}$parts $via]
}

# SHUNT
# Oxide capacitance in series with the substrate, the whole spiral to B.
proc inductor::shunt {model f temp} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set r_sub [expr {[dict get $model r_sub] * [rho_sub_at $temp] / [rho_sub_at 27.0]}]
    set y_sub [list [expr {1.0 / $r_sub}] [expr {$w * [dict get $model c_sub]}]]
    set z [cadd [cinv [list 0.0 [expr {$w * [dict get $model c_ox]}]]] [cinv $y_sub]]
    return [cinv $z]
}

# Admittance from LA to LB with LC open and B grounded, driven
# differentially or single-ended with LB grounded too. Single-ended, the
# voltage falls linearly from LA to LB, so the shunt carries the LA share at
# full voltage, the LC share at half and the LB share at none: 1/4 + split/2
# of the whole, against split/2 differentially.
proc inductor::admittance {model f temp {drive differential}} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set r [lindex [winding $model $f $temp] 0]
    set y [cinv [list $r [expr {$w * [dict get $model l]}]]]
    set y [cadd $y [list 0.0 [expr {$w * [between $model]}]]]
    set split [dict get $model split]
    switch $drive {
        differential {set share [expr {$split / 2.0}]}
        single {set share [expr {0.25 + $split / 2.0}]}
        default {error "inductor: drive must be differential or single, not '$drive'"}
    }
    return [cadd $y [cscale [shunt $model $f $temp] $share]]
}

# FIGURES
# Series equivalent of the complete network at f and temp, with Eqs. 8 to 10.
proc inductor::figures {model f temp} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    lassign [cinv [admittance $model $f $temp]] r x
    set l_eff [expr {$x / $w}]
    set q [eq10 $l_eff $r $f]
    set r_p [eq9 $q $r]
    set winding [winding $model $f $temp]
    set own [expr {[lindex [admittance $model $f $temp] 1]
        - [lindex [cinv [list [lindex $winding 0] [expr {$w * [dict get $model l]}]]] 1]}]
    return [dict create f $f temp $temp l [dict get $model l] l_eff $l_eff r_eff $r \
        q $q r_p $r_p g_l [eq8 $r_p] r_s [lindex $winding 0] \
        q_winding [eq10 [dict get $model l] [lindex $winding 0] $f] \
        c_self [expr {$own / $w}]]
}

# First frequency where the reactance changes sign, or 1 THz when there is
# none below.
proc inductor::srf {model temp {drive differential}} {
    set f 1e9
    while {[lindex [cinv [admittance $model $f $temp $drive]] 1] > 0} {
        set f [expr {$f * 1.05}]
        if {$f > 1e12} {
            return 1e12
        }
    }
    set lo [expr {$f / 1.05}]
    set hi $f
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[lindex [cinv [admittance $model $mid $temp $drive]] 1] > 0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# FITS FOR THE SUBCIRCUIT
# Gaussian elimination, rows {a1 a2 ... b}.
proc inductor::solve {rows} {
    set n [llength $rows]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set factor [expr {[lindex $rows $j $i] / [lindex $rows $i $i]}]
            for {set k $i} {$k <= $n} {incr k} {
                lset rows $j $k [expr {[lindex $rows $j $k] - $factor * [lindex $rows $i $k]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rows $i $n]
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $rows $i $k] * [lindex $x $k]}]
        }
        lset x $i [expr {$sum / [lindex $rows $i $i]}]
    }
    return $x
}

# Skin ladder R0 + (R1 || L1) + (R2 || L2) + (R3 || L3) of one metal, corners
# at 0.8, 2.5 and 8 GHz. Every resistor of it carries the metal's
# coefficient, which scales the ladder as the skin depth scales with
# resistivity (R(f) at T is k R(f / k) at 27 C), so matching it at 2.44 GHz
# divided by k at -40, 27 and 125 C makes it exact at 2.44 GHz at all three.
# Returns {r0 r1 l1 r2 l2 r3 l3}.
proc inductor::ladder {model layer} {
    variable metal
    variable pi
    set r0 [expr {[dict get $metal $layer sheet] * [dict get $model squares $layer]}]
    set corners {0.8e9 2.5e9 8e9}
    set rows {}
    foreach temp {125.0 27.0 -40.0} {
        set f [expr {2.44e9 / [tc [dict get $metal $layer tc1] [dict get $metal $layer tc2] $temp]}]
        set row {}
        foreach corner $corners {
            set x [expr {($f / $corner) ** 2}]
            lappend row [expr {$x / (1.0 + $x)}]
        }
        lappend rows [list {*}$row [expr {$r0 * ([skin $layer $f 27.0] - 1.0)}]]
    }
    set ladder [list $r0]
    foreach r [solve $rows] corner $corners {
        if {$r <= 0} {
            error "inductor: the $layer skin ladder needs a negative resistor"
        }
        lappend ladder $r [expr {$r / (2.0 * $pi * $corner)}]
    }
    return $ladder
}

proc inductor::ladder_z {ladder f scale} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set z [list [expr {[lindex $ladder 0] * $scale}] 0.0]
    foreach {r l} [lrange $ladder 1 end] {
        set z [cadd $z [cinv [list [expr {1.0 / ($r * $scale)}] [expr {-1.0 / ($w * $l)}]]]]
    }
    return $z
}

# tc1 and tc2 of a value known at -40, 27 and 125 C.
proc inductor::coefficients {cold nominal hot} {
    variable tnom
    set d1 [expr {-40.0 - $tnom}]
    set d2 [expr {125.0 - $tnom}]
    set y1 [expr {$cold / $nominal - 1.0}]
    set y2 [expr {$hot / $nominal - 1.0}]
    set tc2 [expr {($y2 / $d2 - $y1 / $d1) / ($d2 - $d1)}]
    set tc1 [expr {$y1 / $d1 - $tc2 * $d1}]
    return [list $tc1 $tc2]
}

# SUBSTRATE NETWORK FOR THE EXTRACTION
# The extraction splits Magic's oxide capacitance over LA, LC and LB and
# puts each share's substrate, R_sub / share parallel with C_sub x share,
# between that capacitor and B, so each share is the complete shunt scaled.
# R carries tc1 and tc2 fitted to the T^2.2 resistivity at -40, 27 and
# 125 C. Returns {LA {share r c tc1 tc2} LC {...} LB {...}}.
proc inductor::substrate {model} {
    set values [lmap temp {-40.0 27.0 125.0} {
        expr {[dict get $model r_sub] * [rho_sub_at $temp] / [rho_sub_at 27.0]}
    }]
    lassign [coefficients {*}$values] tc1 tc2
    set split [dict get $model split]
    set out [dict create]
    foreach {pin share} [list LA $split LC [expr {1.0 - 2.0 * $split}] LB $split] {
        dict set out $pin [dict create share $share r [expr {[dict get $model r_sub] / $share}] \
            c [expr {[dict get $model c_sub] * $share}] tc1 $tc1 tc2 $tc2]
    }
    return $out
}

# SPICE lines of the substrate network from each node of nodes {LA node LC
# node LB node} to bulk. The coefficients are instance parameters, so the
# lines need no model card; they act from the circuit's TNOM, which neither
# the kit nor signoff moves from 27 C.
proc inductor::substrate_spice {model nodes bulk} {
    set lines {}
    dict for {pin part} [substrate $model] {
        set tag [string tolower $pin]
        set node [dict get $nodes $pin]
        lappend lines "Rsub_$tag $node $bulk [format %.6g [dict get $part r]] tc1=[format %.6g [dict get $part tc1]] tc2=[format %.6g [dict get $part tc2]]"
        lappend lines "Csub_$tag $node $bulk [format %.6g [dict get $part c]]"
    }
    return $lines
}

# WINDING OF THE SUBCIRCUIT
# The ladders' own reactance moves with temperature, so the main inductors
# carry a coefficient that keeps the 2.44 GHz inductance at L. Returns
# {ladders l_half ht1 ht2 k l_greenhouse via}, via being each half's TopVia2.
proc inductor::written_winding {model} {
    variable metal
    variable pi
    if {[dict exists $model k]} {
        set k [dict get $model k]
        set l_gh [dict get $model l_greenhouse]
    } else {
        lassign [greenhouse [dict get $model geometry]] l_gh - k
    }
    set f0 2.44e9
    set w0 [expr {2.0 * $pi * $f0}]
    set ladders {}
    foreach layer {TopMetal2 TopMetal1} {
        dict set ladders $layer [ladder $model $layer]
    }
    set halves {}
    foreach temp {-40.0 27.0 125.0} {
        set x_ladder 0.0
        foreach layer {TopMetal2 TopMetal1} {
            set scale [tc [dict get $metal $layer tc1] [dict get $metal $layer tc2] $temp]
            set x_ladder [expr {$x_ladder + [lindex [ladder_z [dict get $ladders $layer] $f0 $scale] 1]}]
        }
        lappend halves [expr {([dict get $model l] - $x_ladder / $w0) / (2.0 * (1.0 + $k))}]
    }
    lassign [coefficients {*}$halves] ht1 ht2
    return [dict create ladders $ladders l_half [lindex $halves 1] ht1 $ht1 ht2 $ht2 k $k \
        l_greenhouse $l_gh via [expr {[dict get $model via_dc] / 2.0}]]
}

# Differential admittance of the subcircuit with the extraction's split
# oxide capacitance and substrate networks, with every coefficient applied
# as ngspice applies it. LC sits at the midpoint of two equal halves, so its
# share carries no differential current.
proc inductor::written_admittance {model winding f temp} {
    variable metal
    variable via_tc1
    variable pi
    set w [expr {2.0 * $pi * $f}]
    dict with winding {}
    set x [expr {$w * 2.0 * $l_half * [tc $ht1 $ht2 $temp] * (1.0 + $k)}]
    set z [list [expr {2.0 * $via * [tc $via_tc1 0.0 $temp]}] $x]
    foreach layer {TopMetal2 TopMetal1} {
        set scale [tc [dict get $metal $layer tc1] [dict get $metal $layer tc2] $temp]
        set z [cadd $z [ladder_z [dict get $ladders $layer] $f $scale]]
    }
    set y [cadd [cinv $z] [list 0.0 [expr {$w * [between $model]}]]]
    set part [dict get [substrate $model] LA]
    set r [expr {[dict get $part r] * [tc [dict get $part tc1] [dict get $part tc2] $temp]}]
    set y_sub [list [expr {1.0 / $r}] [expr {$w * [dict get $part c]}]]
    set c_share [expr {[dict get $model c_ox] * [dict get $part share]}]
    set y_share [cinv [cadd [cinv [list 0.0 [expr {$w * $c_share}]]] [cinv $y_sub]]]
    return [cadd $y [cscale $y_share 0.5]]
}

# Differential Q and L of that network against the complete network at f:
# {q_error l_error}.
proc inductor::branch_error {model temp f} {
    set full [admittance $model $f $temp]
    set y [written_admittance $model [written_winding $model] $f $temp]
    lassign [cinv $full] r1 x1
    lassign [cinv $y] r2 x2
    return [list [expr {$x2 / $r2 * $r1 / $x1 - 1.0}] [expr {$x2 / $x1 - 1.0}]]
}

# SUBCIRCUIT
# inductor3 with the kit symbol's pins (LA LC LB B) and parameters. The
# element values belong to the spiral it was written for; w, s, d and nr_r
# are declared with the drawn values for the instance line and LVS. B is
# reached only through the extraction's oxide capacitance and substrate
# network, so nothing inside connects to it.
proc inductor::subcircuit {model command} {
    variable metal
    variable via_tc1
    set lvs [dict get $model geometry lvs]
    set winding [written_winding $model]
    dict with winding {}
    set split [dict get $model split]
    set centre [expr {1.0 - 2.0 * $split}]
    set network [substrate $model]

    set c_tt [between $model]
    set lines {}
    lappend lines "* inductor3: N [dict get $model n], W [dict get $model w] um, S [dict get $model s] um, d_out [dict get $model d_out] um"
    lappend lines "* written by $command"
    if {[dict get $model leads] eq "none"} {
        lappend lines "* winding alone, without the generator's leads and landings"
    }
    lappend lines "* L [format %.4g [expr {[dict get $model l] * 1e9}]] nH (current sheet), Greenhouse [format %.4g [expr {$l_greenhouse * 1e9}]] nH, k [format %.4f $k]"
    lappend lines "* the extraction holds the oxide capacitance [format %.4g [expr {[dict get $model c_ox] * 1e15}]] fF, to be split over LA, LC, LB as [format %.4f $split] [format %.4f $centre] [format %.4f $split]"
    lappend lines "* and each share in series with its substrate network to B (R, C):\
        [join [lmap pin {LA LC LB} {format "%s %.4g Ohm %.4g fF" $pin [dict get $network $pin r] [expr {[dict get $network $pin c] * 1e15}]}] {, }],\
        tc1 [format %.6g [dict get $network LA tc1]] tc2 [format %.6g [dict get $network LA tc2]]"
    lappend lines ".subckt inductor3 LA LC LB B w=[format %.6g [expr {[dict get $lvs w] * 1e-6}]] s=[format %.6g [expr {[dict get $lvs s] * 1e-6}]] d=[format %.6g [expr {[dict get $lvs d] * 1e-6}]] nr_r=[dict get $lvs nr_r]"
    lappend lines "* TC1 of TopMetal2 and TopMetal1 from SG13G2 Process Specification section 2.13, which gives no TC2"
    lappend lines ".model rtm2 r tnom=27 tc1=[dict get $metal TopMetal2 tc1] tc2=0"
    lappend lines ".model rtm1 r tnom=27 tc1=[dict get $metal TopMetal1 tc1] tc2=0"
    lappend lines "* TopVia2 takes the TopMetal1 coefficient"
    lappend lines ".model rtv2 r tnom=27 tc1=$via_tc1 tc2=0"
    foreach {side from to} {a LA LC b LC LB} {
        lappend lines "* WINDING $from TO $to"
        lappend lines "l_half_$side $from ${side}0 [format %.6g $l_half] tc1=[format %.6g $ht1] tc2=[format %.6g $ht2]"
        set node ${side}0
        foreach {layer tag model_name} {TopMetal2 t2 rtm2 TopMetal1 t1 rtm1} {
            set ladder [dict get $ladders $layer]
            set out ${side}_${tag}0
            lappend lines "r_${side}_${tag}0 $node $out [format %.6g [expr {[lindex $ladder 0] / 2.0}]] $model_name"
            set node $out
            set index 0
            foreach {r l} [lrange $ladder 1 end] {
                incr index
                set out ${side}_${tag}$index
                lappend lines "r_${side}_${tag}$index $node $out [format %.6g [expr {$r / 2.0}]] $model_name"
                lappend lines "l_${side}_${tag}$index $node $out [format %.6g [expr {$l / 2.0}]]"
                set node $out
            }
        }
        lappend lines "r_${side}_via $node $to [format %.6g $via] rtv2"
    }
    lappend lines "k_halves l_half_a l_half_b [format %.6f $k]"
    lappend lines "* TURNS AND CROSS-UNDERS"
    lappend lines "* [format %.4g [expr {([dict get $model c_turns] + [dict get $model c_cross]) * 1e15}]] fF by formula,\
        raised by [format %.2f [expr {$inductor::turn_excess * 100.0}]]% to the segmented netlist of the drawn winding"
    lappend lines "c_turns LA LB [format %.6g $c_tt]"
    lappend lines ".ends inductor3"
    return [join $lines \n]
}

# COMMAND LINE
# tclsh model/inductor.tcl -n N -w W -s S -d_out D [-f Hz] [-temp C]
#     [-leads drawn|none] [-spice FILE]
proc inductor::main {argv} {
    set defaults {-f 2.44e9 -temp 27 -leads drawn -spice -}
    foreach {key value} $defaults {
        if {[lsearch -exact $argv $key] < 0} {
            lappend argv $key $value
        }
    }
    set options [args::parse {
        n {int 2 12} w {real 2 30} s {real 2 20} d_out {real 10 2000}
        f {real 1e6 1e11} temp {real -60 200} leads {word {drawn none}} spice {text}
    } $argv]
    dict with options {}
    if {$leads eq "drawn" && $n % 2} {
        error "argument -n is $n, odd: the generator draws even N only, because the kit's LVS deck cannot measure d when the centre tap leaves on the far side (-leads none evaluates the winding alone)"
    }
    set model [build $n $w $s $d_out 1 $leads]
    set fig [figures $model $f $temp]
    set srf [srf $model $temp]
    set srf_se [srf $model $temp single]
    puts "l_nh = [format %.4f [expr {[dict get $model l] * 1e9}]]"
    puts "l_greenhouse_nh = [format %.4f [expr {[dict get $model l_greenhouse] * 1e9}]]"
    puts "k_halves = [format %.4f [dict get $model k]]"
    puts "l_eff_nh = [format %.4f [expr {[dict get $fig l_eff] * 1e9}]]"
    puts "r_s_ohm = [format %.4f [dict get $fig r_s]]"
    puts "r_eff_ohm = [format %.4f [dict get $fig r_eff]]"
    puts "q_l = [format %.3f [dict get $fig q]]"
    puts "r_p_ohm = [format %.1f [dict get $fig r_p]]"
    puts "g_l_ms = [format %.5f [expr {[dict get $fig g_l] * 1e3}]]"
    puts "c_self_ff = [format %.2f [expr {[dict get $fig c_self] * 1e15}]]"
    puts "c_ox_ff = [format %.2f [expr {[dict get $model c_ox] * 1e15}]]"
    puts "srf_ghz = [format %.3f [expr {$srf / 1e9}]]"
    puts "srf_se_ghz = [format %.3f [expr {$srf_se / 1e9}]]"
    puts "area_mm2 = [format %.4f [dict get $model area_mm2]]"
    if {$spice ne "-"} {
        set out [open $spice w]
        puts $out [subcircuit $model "tclsh model/inductor.tcl $argv"]
        close $out
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    args::run {
        inductor::main $argv
    }
}
