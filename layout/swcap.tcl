# Switched MIM unit: two MIMs in series through one LV NMOS switch, rppd bias on both plates.
# magic -dnull -noconsole -rcfile $RC layout/swcap.tcl <<< "swcap::main -name swcap -cap 4.3 -w 2 -l 0.13 -nf 5 -rl 20 -rnx 8 -gds build/gds/swcap.gds"

set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]

namespace eval swcap {
    # cap is the MIM side (kit 2 to 30 um); rl and rnx are the rppd stripe
    # length and count, even so that both heads sit at the bottom
    variable spec {
        name {text}
        cap  {real 2 30}
        w    {real 0.6 10}
        l    {real 0.13 1}
        nf   {int 1 32}
        rl   {real 2 100}
        rnx  {int 2 32}
        gds  {text}
    }
    variable rail_w 0.4
    variable node_w 0.72   ;# nd and ns rails, two via2 cuts high
    # via3 and via4 arrays of 3 x 5 cuts. Magic keeps the 0.22 um cut space
    # only in areas under 1.42 um wide, so the width must stay below that.
    variable stack {1.02 1.84}
    variable gap 0.3
    variable bar_pitch 1.2
}

proc swcap::main {args} {
    args::run {
        swcap::build [swcap::options $args]
    }
    exit 0
}

proc swcap::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    if {[dict get $options rnx] % 2} {
        error "argument -rnx is [dict get $options rnx], not even, so one rppd head would sit at the top"
    }
    return $options
}

# One straight rppd; return cell, bbox and the centres of its two heads.
# The kit's snake option breaks the second head (pSD.n, Rppd.a), so snakes
# are built from straight bars joined on Metal2.
proc swcap::resistor {name rl} {
    set top [cellname list self]
    set cell [draw::device rppd $name [list w 0.5 l $rl bar 0 guard 0]]
    load $cell
    select top cell
    set bbox [box values]
    lassign $bbox x1 y1 x2 y2
    set low [centre [draw::probe metal2 $x1 $y1 $x2 [expr {$y1 + 1.0}]]]
    set high [centre [draw::probe metal2 $x1 [expr {$y2 - 1.0}] $x2 $y2]]
    load $top
    select cell $name
    delete
    return [dict create cell $cell bbox $bbox low $low high $high]
}

# rnx bars in series from x y (lower-left), both ends at the bottom.
# Return the two end heads and the bbox.
proc swcap::snake {bar x y rnx} {
    variable bar_pitch
    lassign [dict get $bar bbox] bx1 by1 bx2 by2
    lassign [dict get $bar low] lx ly
    lassign [dict get $bar high] hx hy
    set heads {}
    for {set k 0} {$k < $rnx} {incr k} {
        set ox [expr {$x - $bx1 + $k * $bar_pitch}]
        set oy [expr {$y - $by1}]
        draw::place [dict get $bar cell] $ox $oy
        lappend heads [list [expr {$ox + $lx}] [expr {$oy + $ly}] [expr {$ox + $hx}] [expr {$oy + $hy}]]
    }

    # jumpers alternate top and bottom; every head is padded for M2.d
    for {set k 0} {$k < $rnx} {incr k} {
        lassign [lindex $heads $k] xl yl xh yh
        foreach {xp yp} [list $xl $yl $xh $yh] {
            draw::rect metal2 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
        }
        if {$k + 1 < $rnx} {
            set next [lindex $heads [expr {$k + 1}]]
            if {$k % 2 == 0} {
                draw::rect metal2 [expr {$xh - 0.2}] [expr {$yh - 0.2}] [expr {[lindex $next 2] + 0.2}] [expr {$yh + 0.2}]
            } else {
                draw::rect metal2 [expr {$xl - 0.2}] [expr {$yl - 0.2}] [expr {[lindex $next 0] + 0.2}] [expr {$yl + 0.2}]
            }
        }
    }
    set first [lrange [lindex $heads 0] 0 1]
    set last [lrange [lindex $heads end] 0 1]
    set width [expr {($rnx - 1) * $bar_pitch + $bx2 - $bx1}]
    return [dict create first $first last $last \
        bbox [list $x $y [expr {$x + $width}] [expr {$y + $by2 - $by1}]]]
}

proc swcap::cap {name side} {
    set top [cellname list self]
    set cell [draw::device cap_cmim $name [list w $side l $side]]
    load $cell
    select top cell
    set bbox [box values]
    load $top
    select cell $name
    delete
    return [dict create cell $cell bbox $bbox]
}

# Via array of the stack size centred on x y, with each metal 0.05 um around it.
proc swcap::stack {via metals x y} {
    variable stack
    lassign $stack width height
    set hx [expr {$width / 2.0}]
    set hy [expr {$height / 2.0}]
    draw::rect $via [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    foreach metal $metals {
        draw::rect $metal [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
    }
}

proc swcap::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc swcap::build {options} {
    swcap::draw $options
    draw::write_gds [dict get $options name] [dict get $options gds]
}

# The unit cell in memory, for this generator and for bank.tcl; returns its
# substrate ring and port positions.
proc swcap::draw {options} {
    variable rail_w
    variable node_w
    variable stack
    variable gap
    variable bar_pitch
    dict with options {}
    units microns
    load $name
    set half [expr {$rail_w / 2.0}]
    set node_half [expr {$node_w / 2.0}]
    set stack_x [expr {[lindex $stack 0] / 2.0 + 0.05}]
    set stack_y [expr {[lindex $stack 1] / 2.0 + 0.05}]

    # DEVICE CELLS
    set bar [resistor probe_rppd $rl]
    set mim [cap probe_cmim $cap]
    set sw [draw::mos sg13_lv_nmos $w $l $nf 1]
    lassign [dict get $bar bbox] rx1 ry1 rx2 ry2
    set rheight [expr {$ry2 - $ry1}]
    lassign [dict get $mim bbox] cx1 cy1 cx2 cy2
    lassign [dict get $sw bbox] mx1 my1 mx2 my2
    set rwidth [expr {($rnx - 1) * $bar_pitch + $rx2 - $rx1}]
    set plate [expr {$cx2 - $cx1}]
    set centre_w [expr {max($plate, $mx2 - $mx1) + 1.0}]

    # COLUMNS: R1, nd riser, centre, ns riser, R2
    set x_r1 0.0
    set x_nd [expr {$rwidth + 0.8}]
    set x_c1 [expr {$x_nd + 0.8}]
    set x_mid [expr {$x_c1 + $centre_w / 2.0}]
    set x_c2 [expr {$x_c1 + $centre_w}]
    set x_ns [expr {$x_c2 + 0.8}]
    set x_r2 [expr {$x_ns + 0.8}]
    set x_end [expr {$x_r2 + $rwidth}]

    # ROWS from the bottom: bias line, ns rail, nd rail, switch, gate rail, C2, C1
    # The switch sits right on the nd rail because drain strips running beside
    # source strips add to C_off.
    set y_bias 0.65
    set y_ns [expr {$y_bias + 0.95}]
    set y_nd [expr {$y_ns + 1.0}]
    set oy_sw [expr {$y_nd + $node_half - $my1}]
    lassign [dict get $sw pad] p1 p2
    set y_gate [expr {$oy_sw + $p2 + 0.5}]
    set oy_c2 [expr {$y_gate + $half + 0.8 - $cy1}]
    set oy_c1 [expr {$oy_c2 + $cy2 - $cy1 + 1.0}]

    # SWITCH
    set ox_sw $x_mid
    draw::place [dict get $sw cell] $ox_sw $oy_sw
    lassign [dict get $sw strip] s1 s2
    set contact_x {}
    foreach {xc side} [draw::mos_contacts $sw $ox_sw] {
        dict lappend contact_x $side $xc
        set yc [expr {$side eq "drain" ? $y_nd : $y_ns}]
        draw::rect metal2 [expr {$xc - 0.1}] [expr {$yc - $node_half}] [expr {$xc + 0.1}] [expr {$oy_sw + $s2}]
        draw::rect via2 [expr {$xc - 0.1}] [expr {$yc - 0.305}] [expr {$xc + 0.1}] [expr {$yc + 0.305}]
    }
    set gates [draw::mos_gates $sw $ox_sw]
    if {[llength $gates] > 1} {
        lassign [dict get $sw pad_m1] m1 m2
        draw::rect metal1 [expr {[lindex $gates 0] - 0.2}] [expr {$oy_sw + $m1}] \
            [expr {[lindex $gates end] + 0.2}] [expr {$oy_sw + $m2}]
    }
    foreach xg $gates {
        draw::rect metal2 [expr {$xg - 0.1}] [expr {$oy_sw + $p1}] [expr {$xg + 0.1}] [expr {$y_gate + $half}]
        draw::via via2 $xg $y_gate
    }
    set x_sw1 [expr {$ox_sw + $mx1}]
    set x_sw2 [expr {$ox_sw + $mx2}]
    draw::rect metal3 [expr {$x_sw1 - 0.4}] [expr {$y_gate - $half}] [expr {$x_sw2 + 0.2}] [expr {$y_gate + $half}]

    # RESISTORS, R2 lower so that each inner head meets its rail
    set head_y [expr {[lindex [dict get $bar low] 1] - $ry1}]
    set r1 [snake $bar $x_r1 [expr {$y_nd - $head_y}] $rnx]
    set r2 [snake $bar $x_r2 [expr {$y_ns - $head_y}] $rnx]
    set r1_outer [lindex [dict get $r1 first] 0]
    set r1_inner [lindex [dict get $r1 last] 0]
    set r2_inner [lindex [dict get $r2 first] 0]
    set r2_outer [lindex [dict get $r2 last] 0]
    set oy_r1 [lindex [dict get $r1 bbox] 1]

    # RAILS: nd to R1 and C1, ns to R2 and C2, each ending at its last strip
    set x_drain [lindex [dict get $contact_x drain] end]
    set x_source [lindex [dict get $contact_x source] 0]
    draw::rect metal3 [expr {$r1_inner - 0.2}] [expr {$y_nd - $node_half}] [expr {max($x_drain, $x_nd) + 0.15}] [expr {$y_nd + $node_half}]
    draw::rect metal3 [expr {min($x_source, $x_ns) - 0.15}] [expr {$y_ns - $node_half}] [expr {$r2_inner + 0.2}] [expr {$y_ns + $node_half}]
    draw::via via2 $r1_inner $y_nd
    draw::via via2 $r2_inner $y_ns

    # BIAS LINE under everything, to both outer heads
    draw::rect metal3 [expr {$r1_outer - 0.2}] [expr {$y_bias - $half}] [expr {$r2_outer + 0.2}] [expr {$y_bias + $half}]
    draw::rect metal3 [expr {$r1_outer - 0.2}] [expr {$y_bias - $half}] [expr {$r1_outer + 0.2}] [expr {$y_nd + 0.2}]
    draw::rect metal3 [expr {$r2_outer - 0.2}] [expr {$y_bias - $half}] [expr {$r2_outer + 0.2}] [expr {$y_ns + 0.2}]
    draw::via via2 $r1_outer $y_nd
    draw::via via2 $r2_outer $y_ns

    # CAPACITORS with bottom-plate tabs to the risers
    set x_cap [expr {$x_mid}]
    draw::place [dict get $mim cell] $x_cap $oy_c2
    draw::place [dict get $mim cell] $x_cap $oy_c1
    set y_tab2 [expr {$oy_c2 + $cy1 + $stack_y}]
    set y_tab1 [expr {$oy_c1 + $cy1 + $stack_y}]
    draw::rect metal5 [expr {$x_cap + $cx2 - 0.1}] [expr {$y_tab2 - $stack_y}] $x_ns [expr {$y_tab2 + $stack_y}]
    draw::rect metal5 $x_nd [expr {$y_tab1 - $stack_y}] [expr {$x_cap + $cx1 + 0.1}] [expr {$y_tab1 + $stack_y}]
    stack via4 {metal4 metal5} $x_ns $y_tab2
    stack via4 {metal4 metal5} $x_nd $y_tab1

    # RISERS on Metal4, each stack standing on its rail
    foreach x [list $x_nd $x_ns] y [list $y_nd $y_ns] top [list $y_tab1 $y_tab2] {
        set y_stack [expr {$y - $node_half + $stack_y}]
        stack via3 {metal3 metal4} $x $y_stack
        draw::rect metal4 [expr {$x - $stack_x}] $y_stack [expr {$x + $stack_x}] $top
    }

    # GATE AND BIAS PINS at the bottom edge, on Metal4
    # both pins left of the centre, so that a unit turned by 180 degrees
    # beside this one never puts a pin on the same column
    set x_gpin [expr {$x_sw1 - 0.1}]
    set x_bpin [expr {$x_sw1 - 0.9}]
    draw::rect metal4 [expr {$x_gpin - 0.2}] 0 [expr {$x_gpin + 0.2}] [expr {$y_gate + $half}]
    draw::via via3 $x_gpin $y_gate
    draw::rect metal4 [expr {$x_bpin - 0.2}] 0 [expr {$x_bpin + 0.2}] [expr {$y_bias + $half}]
    draw::via via3 $x_bpin $y_bias

    # SUBSTRATE RING
    set top_y [expr {max($oy_c1 + $cy2, $oy_r1 + $rheight)}]
    set gx1 -1.0
    set gy1 -0.6
    set gx2 [expr {$x_end + 1.0}]
    set gy2 [expr {$top_y + 1.0}]
    draw::ring psd $gx1 $gy1 $gx2 $gy2 0.3
    draw::ring metal1 $gx1 $gy1 $gx2 $gy2 0.3
    draw::ring psc [expr {$gx1 + 0.07}] [expr {$gy1 + 0.07}] [expr {$gx2 - 0.07}] [expr {$gy2 - 0.07}] 0.16

    # PORTS
    lassign [centre [dict get $mim bbox]] dx dy
    foreach port {P N} oy [list $oy_c1 $oy_c2] index {1 2} {
        set px [expr {$x_cap + $dx}]
        set py [expr {$oy + $dy}]
        draw::rect metal6 [expr {$px - 0.9}] [expr {$py - 0.9}] [expr {$px + 0.9}] [expr {$py + 0.9}]
        draw::pin $port metal6 $px $py $index
    }
    draw::pin G metal4 $x_gpin 0.2 3
    draw::pin BIAS metal4 $x_bpin 0.2 4
    draw::pin VSS metal1 [expr {$gx1 + 0.15}] [expr {($gy1 + $gy2) / 2.0}] 5

    return [dict create ring [list $gx1 $gy1 $gx2 $gy2] \
        P [list [expr {$x_cap + $dx}] [expr {$oy_c1 + $dy}]] \
        N [list [expr {$x_cap + $dx}] [expr {$oy_c2 + $dy}]] \
        G [list $x_gpin 0.2] BIAS [list $x_bpin 0.2]]
}
