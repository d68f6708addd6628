set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]

namespace eval swcap {
    # cap is the MIM side (kit 2 to 30 um); nf odd; rl and rnx are the rhigh
    # bar length and count, even so that both heads sit on the rail line
    variable spec [subst -nocommands {
        name {text}
        cap  {real 2 30}
        w    {real $draw::finger_floor 10}
        l    {real 0.13 1}
        nf   {int 1 32}
        rl   {real 2 100}
        rnx  {int 2 32}
        gds  {text}
    }]
    variable node_w 0.72   ;# nd and ns rails, two via2 cuts high
    # via3 and via4 arrays of 3 x 5 cuts. Magic keeps the 0.22 um cut space
    # only in areas under 1.42 um wide, so the width must stay below that.
    variable stack {1.02 1.84}
    variable bar_pitch 1.2
    variable turn 1
    variable extent {}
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
    if {[dict get $options nf] % 2 == 0} {
        error "argument -nf is [dict get $options nf], not odd, so the turned half would not map drains onto sources"
    }
    if {[dict get $options rnx] % 2} {
        error "argument -rnx is [dict get $options rnx], not even, so one head would sit away from the rail"
    }
    return $options
}

proc swcap::build {options} {
    swcap::draw $options
    draw::write_gds [dict get $options name] [dict get $options gds]
}

# PAINTING IN THE HALF'S FRAME
# The unit is point-symmetric about the centre of the switch: the upper half
# (turn 1) holds R1, C1 and the nd rail, and the same drawing turned by 180
# degrees (turn -1) holds R2, C2 and the ns rail. With an odd finger count the
# turn maps drain strips onto source strips, so nd and ns see the same wiring.
proc swcap::rect {layer x1 y1 x2 y2} {
    variable turn
    variable extent
    set box [list [expr {min($turn * $x1, $turn * $x2)}] [expr {min($turn * $y1, $turn * $y2)}] \
        [expr {max($turn * $x1, $turn * $x2)}] [expr {max($turn * $y1, $turn * $y2)}]]
    set extent [draw::union $extent $box]
    if {$layer ne "none"} {
        draw::rect $layer {*}$box
    }
}

proc swcap::via {layer x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A device cell with its origin at x y of the half, and its bbox in the extent.
proc swcap::put {cell bbox x y} {
    variable turn
    draw::place_turned $cell [expr {$turn * $x}] [expr {$turn * $y}] [expr {$turn == 1 ? 0 : 180}]
    lassign $bbox x1 y1 x2 y2
    rect none [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc swcap::point {x y} {
    variable turn
    return [list [expr {$turn * $x}] [expr {$turn * $y}]]
}

# One straight poly resistor of the kind (rhigh or rppd); return cell, bbox
# and the centres of its two heads. The kit's snake option breaks the second
# head (pSD.n), so snakes are built from straight bars joined on Metal2.
proc swcap::resistor {kind name rl} {
    if {$kind ni {rhigh rppd}} {
        error "resistor kind $kind is neither rhigh nor rppd"
    }
    set top [cellname list self]
    set cell [draw::device $kind $name [list w 0.5 l $rl bar 0 guard 0]]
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

# rnx bars in series, the low heads at y, the first bar's centre at x.
# Return the centres of the first and last heads, and of the jumpers in
# order (joins). With an odd count the last head is a high one.
proc swcap::snake {bar x y rnx} {
    variable bar_pitch
    lassign [dict get $bar low] lx ly
    lassign [dict get $bar high] hx hy
    set heads {}
    for {set k 0} {$k < $rnx} {incr k} {
        set ox [expr {$x - $lx + $k * $bar_pitch}]
        set oy [expr {$y - $ly}]
        put [dict get $bar cell] [dict get $bar bbox] $ox $oy
        lappend heads [list [expr {$ox + $lx}] [expr {$oy + $ly}] [expr {$ox + $hx}] [expr {$oy + $hy}]]
    }

    # jumpers alternate top and bottom; every head is padded for M2.d
    set joins {}
    for {set k 0} {$k < $rnx} {incr k} {
        lassign [lindex $heads $k] xl yl xh yh
        foreach {xp yp} [list $xl $yl $xh $yh] {
            rect metal2 [expr {$xp - 0.2}] [expr {$yp - 0.2}] [expr {$xp + 0.2}] [expr {$yp + 0.2}]
        }
        if {$k + 1 < $rnx} {
            set next [lindex $heads [expr {$k + 1}]]
            if {$k % 2 == 0} {
                rect metal2 [expr {$xh - 0.2}] [expr {$yh - 0.2}] [expr {[lindex $next 2] + 0.2}] [expr {$yh + 0.2}]
                lappend joins [list [expr {($xh + [lindex $next 2]) / 2.0}] $yh]
            } else {
                rect metal2 [expr {$xl - 0.2}] [expr {$yl - 0.2}] [expr {[lindex $next 0] + 0.2}] [expr {$yl + 0.2}]
                lappend joins [list [expr {($xl + [lindex $next 0]) / 2.0}] $yl]
            }
        }
    }
    set end [expr {$rnx % 2 ? {2 3} : {0 1}}]
    return [dict create first [lrange [lindex $heads 0] 0 1] \
        last [lrange [lindex $heads end] {*}$end] joins $joins]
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

# The switch with its gates contacted at both ends on a Metal1 ring and no
# via on the gate contacts, so that drain and source straps leave on Metal2
# over the ring.
proc swcap::switch {w l nf} {
    set params [list w $w l $l nf $nf guard 0 topc 1 botc 1 gate_ring 1 conn_gates 1 \
        viagate 0 doports 0]
    set probe [draw::open_mos sg13_lv_nmos probe_switch $params $l $nf]
    dict with probe {}
    lassign $bbox bx1 by1 bx2 by2
    set strip [draw::probe metal2 [expr {$x0 - 0.02}] $by1 [expr {$x0 + 0.02}] $by2]
    draw::close_mos $probe probe_switch
    return [dict create cell $cell bbox $bbox pitch $pitch nf $nf \
        strip [list [lindex $strip 1] [lindex $strip 3]]]
}

# Via array of the stack size centred on x y, with each metal 0.05 um around it.
proc swcap::stack {via metals x y} {
    variable stack
    lassign $stack width height
    set hx [expr {$width / 2.0}]
    set hy [expr {$height / 2.0}]
    rect $via [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    foreach metal $metals {
        rect $metal [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]
    }
}

proc swcap::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# The unit cell in memory, for this generator and for bank.tcl; returns its
# substrate ring and port positions. The switch centre is the origin.
proc swcap::draw {options} {
    variable node_w
    variable stack
    variable bar_pitch
    variable turn
    variable extent
    dict with options {}
    units microns
    load $name
    set node_half [expr {$node_w / 2.0}]
    lassign $stack stack_w stack_h
    set stack_x [expr {$stack_w / 2.0 + 0.05}]
    set stack_y [expr {$stack_h / 2.0 + 0.05}]

    # DEVICE CELLS
    set bar [resistor rhigh probe_rhigh $rl]
    set mim [cap probe_cmim $cap]
    set sw [switch $w $l $nf]
    lassign [dict get $bar bbox] rx1 ry1 rx2 ry2
    lassign [dict get $mim bbox] cx1 cy1 cx2 cy2
    lassign [dict get $sw bbox] mx1 my1 mx2 my2
    lassign [dict get $sw strip] s1 s2
    set rwidth [expr {($rnx - 1) * $bar_pitch + $rx2 - $rx1}]

    # PLAN OF THE UPPER HALF, x from the switch centre
    # nd rail over the gate ring; the gate pick-up column beside the switch;
    # R1 left of the drain straps with its inner head on the rail; C1 right of
    # the column, its bottom plate on a via stack standing on the rail
    set y_nd [expr {$my2 + 0.35 + $node_half}]
    set x_col [expr {$mx2 + 0.45}]
    set x_r1 [expr {-($mx2 - 0.035) - $rwidth}]
    set x_stack [expr {$x_col + 0.65 + $stack_x}]
    set x_c1 [expr {$x_stack + $stack_x - 0.1 - $cx1}]
    set y_c1 [expr {$y_nd - $stack_y - $cy1}]
    set y_end [expr {max($y_nd - ([lindex [dict get $bar low] 1] - $ry1) + $ry2 - $ry1, $y_c1 + $cy2)}]

    set extent {}
    set turn 1
    put [dict get $sw cell] [dict get $sw bbox] 0 0
    set heads {}
    foreach turn {1 -1} {
        # drain straps up to the rail, two via2 cuts each
        foreach {xc side} [draw::mos_contacts $sw 0] {
            if {$side ne "drain"} {
                continue
            }
            rect metal2 [expr {$xc - 0.1}] [expr {($s1 + $s2) / 2.0}] [expr {$xc + 0.1}] [expr {$y_nd + $node_half}]
            rect via2 [expr {$xc - 0.1}] [expr {$y_nd - 0.305}] [expr {$xc + 0.1}] [expr {$y_nd + 0.305}]
        }

        # gate pick-up from the ring side, and its column on Metal2
        rect metal1 [expr {$mx2 - 0.1}] -0.2 [expr {$x_col + 0.2}] 0.2
        via via1 $x_col 0
        rect metal2 [expr {$x_col - 0.15}] -0.2 [expr {$x_col + 0.15}] $y_end

        # R1, heads on the rail line
        set r [snake $bar [expr {$x_r1 - $rx1}] $y_nd $rnx]
        lassign [dict get $r last] x_inner y_inner
        lassign [dict get $r first] x_outer y_outer
        via via2 $x_inner $y_nd
        via via2 $x_outer $y_nd
        dict set heads $turn [point $x_outer $y_nd]

        # nd rail from the inner head to the stack under C1
        rect metal3 [expr {$x_inner - 0.3}] [expr {$y_nd - $node_half}] [expr {$x_stack + $stack_x}] [expr {$y_nd + $node_half}]
        stack via3 {metal3 metal4} $x_stack $y_nd
        stack via4 {metal4 metal5} $x_stack $y_nd
        put [dict get $mim cell] [dict get $mim bbox] $x_c1 $y_c1
    }
    set turn 1
    lassign $extent ex1 ey1 ex2 ey2

    # BIAS RING on Metal3 inside the substrate ring, fed by the outer heads
    set bx1 [expr {$ex1 - 0.8}]
    set by1 [expr {$ey1 - 0.8}]
    set bx2 [expr {$ex2 + 0.8}]
    set by2 [expr {$ey2 + 0.8}]
    draw::ring metal3 $bx1 $by1 $bx2 $by2 0.3
    foreach t {1 -1} {
        lassign [dict get $heads $t] hx hy
        set edge [expr {$t == 1 ? $bx1 + 0.15 : $bx2 - 0.15}]
        draw::rect metal3 [expr {min($hx, $edge) - 0.15}] [expr {$hy - 0.2}] [expr {max($hx, $edge) + 0.15}] [expr {$hy + 0.2}]
    }

    # SUBSTRATE RING
    set gx1 [expr {$bx1 - 0.8}]
    set gy1 [expr {$by1 - 0.8}]
    set gx2 [expr {$bx2 + 0.8}]
    set gy2 [expr {$by2 + 0.8}]
    draw::tie_ring psd psc $gx1 $gy1 $gx2 $gy2

    # GATE AND BIAS PINS on Metal4 near the bottom edge, both left of the
    # centre, so that a unit turned by 180 degrees beside this one never puts
    # a pin on the same column
    set x_gpin [expr {-$x_col}]
    set y_gpin [expr {-$y_end + 0.2}]
    draw::via via2 $x_gpin $y_gpin
    draw::rect metal3 [expr {$x_gpin - 0.2}] [expr {$y_gpin - 0.2}] [expr {$x_gpin + 0.2}] [expr {$y_gpin + 0.2}]
    draw::via via3 $x_gpin $y_gpin
    draw::rect metal4 [expr {$x_gpin - 0.2}] [expr {$y_gpin - 0.3}] [expr {$x_gpin + 0.2}] [expr {$y_gpin + 0.3}]
    set x_bpin [expr {$x_gpin - 1.0}]
    set y_bpin [expr {$by1 + 0.15}]
    draw::via via3 $x_bpin $y_bpin
    draw::rect metal4 [expr {$x_bpin - 0.2}] [expr {$y_bpin - 0.3}] [expr {$x_bpin + 0.2}] [expr {$y_bpin + 0.3}]

    # PORTS
    lassign [centre [dict get $mim bbox]] dx dy
    set p [list [expr {$x_c1 + $dx}] [expr {$y_c1 + $dy}]]
    set n [list [expr {-$x_c1 - $dx}] [expr {-$y_c1 - $dy}]]
    foreach port {P N} at [list $p $n] index {1 2} {
        lassign $at px py
        draw::rect metal6 [expr {$px - 0.9}] [expr {$py - 0.9}] [expr {$px + 0.9}] [expr {$py + 0.9}]
        draw::pin $port metal6 $px $py $index
    }
    draw::pin G metal4 $x_gpin $y_gpin 3
    draw::pin BIAS metal4 $x_bpin $y_bpin 4
    draw::pin VSS metal1 [expr {$gx1 + $draw::tie_width / 2.0}] 0 5

    return [dict create ring [list $gx1 $gy1 $gx2 $gy2] P $p N $n \
        G [list $x_gpin $y_gpin] BIAS [list $x_bpin $y_bpin]]
}
