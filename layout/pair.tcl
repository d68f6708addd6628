# Cross-coupled MOS pair, common centroid, written as one GDS cell.
# magic -dnull -noconsole -rcfile $RC layout/pair.tcl <<< "pair::main -name pair_n -type nmos -w 1 -l 0.13 -nf 4 -rows 2 -gds build/gds/pair_n.gds"

set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join $here draw.tcl]

namespace eval pair {
    # Below 0.6 um a finger's own contacts break Metal1 area (M1.d) and
    # Metal2 space (M2.b), so the floor sits above the kit's 0.15 um.
    variable spec {
        name {text}
        type {word {nmos pmos}}
        w    {real 0.6 20}
        l    {real 0.13 10}
        nf   {int 1 64}
        rows {int 1 8}
        gds  {text}
    }
    variable rail_w 0.4
    variable rail_gap 0.3
    variable gap 0.3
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

proc pair::build {options nets} {
    variable rail_w
    variable rail_gap
    variable gap
    dict with options {}
    set kind [expr {$type eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set fingers [expr {$nf / (2 * $rows)}]
    units microns

    load $name

    # DEVICE CELLS
    foreach topc {1 0} {
        set unit($topc) [draw::mos $kind $w $l $fingers $topc]
        set dummy($topc) [draw::mos $kind $w $l 1 $topc]
    }

    # NETS: rails in the order of upright rows, mirrored rows reverse all but the first
    set a_nets [dict get $nets A]
    set b_nets [dict get $nets B]
    set sd_order [pair::unique [list [dict get $a_nets source] [dict get $a_nets drain] \
        [dict get $b_nets drain] [dict get $b_nets source] [dict get $nets D tie]]]
    set gate_order [pair::unique [list [dict get $a_nets gate] [dict get $b_nets gate]]]

    # ROWS
    set pitch_rail [expr {$rail_w + $rail_gap}]
    set sd_depth [expr {[llength $sd_order] * $pitch_rail}]
    set gate_depth [expr {[llength $gate_order] * $pitch_rail}]
    set rails {}
    set y 0.0
    set x_right 0.0
    for {set r 0} {$r < $rows} {incr r} {
        set up [expr {$r % 2 == 0}]
        set topc $up
        lassign [dict get $unit($topc) bbox] bx1 by1 bx2 by2
        if {$up} {
            set oy [expr {$y + $sd_depth + $rail_gap - $by1}]
            set y [expr {$oy + $by2 + $rail_gap + $gate_depth + 0.5}]
            set sd_nets $sd_order
            set gate_nets $gate_order
        } else {
            set oy [expr {$y + $gate_depth + $rail_gap - $by1}]
            set y [expr {$oy + $by2 + $rail_gap + $sd_depth + 0.5}]
            set sd_nets [concat [lindex $sd_order 0] [lreverse [lrange $sd_order 1 end]]]
            set gate_nets [lreverse $gate_order]
        }
        set dev_lo [expr {$oy + $by1}]
        set dev_hi [expr {$oy + $by2}]

        # rail centres, counted outward from the devices
        set sd_side [expr {$up ? -1 : 1}]
        set sd_edge [expr {$up ? $dev_lo : $dev_hi}]
        set gate_edge [expr {$up ? $dev_hi : $dev_lo}]
        set sd_y {}
        set k 0
        foreach net $sd_nets {
            set yc [expr {$sd_edge + $sd_side * ($rail_gap + $rail_w / 2.0 + $k * $pitch_rail)}]
            dict set sd_y $net $yc
            lappend rails $net $yc
            incr k
        }
        set gate_y {}
        set k 0
        foreach net $gate_nets {
            set yc [expr {$gate_edge - $sd_side * ($rail_gap + $rail_w / 2.0 + $k * $pitch_rail)}]
            dict set gate_y $net $yc
            lappend rails $net $yc
            incr k
        }

        # dummy, ABBA (BAAB in mirrored rows), dummy
        set order [expr {$up ? {D A B B A D} : {D B A A B D}}]
        set x 0.0
        foreach role $order {
            set device [expr {$role eq "D" ? $dummy($topc) : $unit($topc)}]
            lassign [dict get $device bbox] cx1 cy1 cx2 cy2
            set ox [expr {$x - $cx1}]
            draw::place [dict get $device cell] $ox $oy
            set x [expr {$ox + $cx2 + $gap}]
            wire_device $device [dict get $nets $role] $ox $oy $up $sd_y $gate_y
        }
        set x_right [expr {$x - $gap}]
    }

    # SIDE RISERS: A's gate net left, B's right, the other rails further left
    set risers [list [dict get $a_nets gate] -0.7 [dict get $b_nets gate] [expr {$x_right + 0.7}]]
    set xl -1.5
    foreach net $sd_order {
        if {![dict exists $risers $net]} {
            lappend risers $net $xl
            set xl [expr {$xl - 0.8}]
        }
    }
    set rail_x1 [expr {$xl + 0.5}]
    set rail_x2 [expr {$x_right + 1.0}]
    set y_lo 1e9
    set y_hi -1e9
    foreach {net yc} $rails {
        draw::rect metal3 $rail_x1 [expr {$yc - $rail_w / 2}] $rail_x2 [expr {$yc + $rail_w / 2}]
        set y_lo [expr {min($y_lo, $yc)}]
        set y_hi [expr {max($y_hi, $yc)}]
    }
    foreach {net xc} $risers {
        draw::rect metal2 [expr {$xc - 0.2}] [expr {$y_lo - 0.3}] [expr {$xc + 0.2}] [expr {$y_hi + 0.3}]
        foreach {rail yc} $rails {
            if {$rail eq $net} {
                draw::via via2 $xc $yc
            }
        }
    }

    # BODY TIE RING
    set x1 [expr {$rail_x1 - 0.9}]
    set x2 [expr {$rail_x2 + 0.9}]
    set y1 [expr {$y_lo - 1.2}]
    set y2 [expr {$y_hi + 1.2}]
    if {$type eq "nmos"} {
        set tap psd
        set tap_contact psc
    } else {
        set tap nsd
        set tap_contact nsc
        draw::rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    draw::ring $tap $x1 $y1 $x2 $y2 0.3
    draw::ring metal1 $x1 $y1 $x2 $y2 0.3
    draw::ring $tap_contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}] 0.16

    # PORTS
    set mid [expr {($y_lo + $y_hi) / 2.0}]
    set index 1
    foreach port [dict get $nets ports] {
        draw::pin $port metal2 [dict get $risers $port] $mid $index
        incr index
    }
    draw::pin [dict get $nets body] metal1 [expr {$x1 + 0.15}] $mid $index

    draw::write_gds $name $gds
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

# Strips to the source/drain rails, pads to the gate rails.
proc pair::wire_device {device role ox oy up sd_y gate_y} {
    # role: {drain D gate G source S} or, for a dummy, {tie T}
    variable rail_w
    set half [expr {$rail_w / 2.0}]
    lassign [dict get $device strip] s1 s2
    lassign [dict get $device pad] p1 p2
    set s1 [expr {$oy + $s1}]
    set s2 [expr {$oy + $s2}]
    set p1 [expr {$oy + $p1}]
    set p2 [expr {$oy + $p2}]

    set dummy [dict exists $role tie]
    if {$dummy} {
        set role [dict create drain [dict get $role tie] source [dict get $role tie]]
    }

    foreach {xc side} [draw::mos_contacts $device $ox] {
        set net [dict get $role $side]
        set yc [dict get $sd_y $net]
        if {$up} {
            draw::rect metal2 [expr {$xc - 0.1}] [expr {$yc - $half}] [expr {$xc + 0.1}] $s2
        } else {
            draw::rect metal2 [expr {$xc - 0.1}] $s1 [expr {$xc + 0.1}] [expr {$yc + $half}]
        }
        draw::via via2 $xc $yc
    }

    set gates [draw::mos_gates $device $ox]
    if {$dummy} {
        # dummy gate tied to its own source and drain
        set xs [lsort -real [concat [dict keys [draw::mos_contacts $device $ox]] $gates]]
        draw::rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {min($s1, $p1)}] \
            [expr {[lindex $xs end] + 0.1}] [expr {max($s2, $p2)}]
        return
    }
    # fingers' gate pads sit closer than the Metal1 space, so join them
    if {[llength $gates] > 1} {
        lassign [dict get $device pad_m1] m1 m2
        draw::rect metal1 [expr {[lindex $gates 0] - 0.2}] [expr {$oy + $m1}] \
            [expr {[lindex $gates end] + 0.2}] [expr {$oy + $m2}]
    }
    foreach xg $gates {
        set yc [dict get $gate_y [dict get $role gate]]
        if {$up} {
            draw::rect metal2 [expr {$xg - 0.1}] $p1 [expr {$xg + 0.1}] [expr {$yc + $half}]
        } else {
            draw::rect metal2 [expr {$xg - 0.1}] [expr {$yc - $half}] [expr {$xg + 0.1}] $p2
        }
        draw::via via2 $xg $yc
    }
}
