set here [file dirname [file normalize [info script]]]
source [file join $here pair.tcl]
source [file join $here swcap.tcl]

namespace eval corebias {
    # src and ref are the fingers of M9 and M10 over both mirror rows; bias
    # is M11, one finger; rb_l and rb_nx the rppd bars of R_B; rh_l the rhigh
    # bar length and r1 to r4 the bar counts of R1 to R4. Below 1 um the
    # Metal2 strips of a one-finger kit device fall under the least Metal2
    # area (M2.d), so M11, MN1, MN2 and MP1 start there.
    variable one_finger_floor 1.0   ;# M2.d
    variable spec [subst -nocommands {
        name  {text}
        w     {real $one_finger_floor 20}
        l     {real 0.13 10}
        src   {int 8 256}
        ref   {int 4 64}
        bias  {int 1 1}
        rb_l  {real 2 100}
        rb_nx {int 1 32}
        n_w   {real $one_finger_floor 10}
        n_l   {real 0.13 10}
        p_w   {real $one_finger_floor 10}
        p_l   {real 0.13 10}
        rh_l  {real 2 100}
        r1    {int 1 32}
        r2    {int 1 32}
        r3    {int 1 32}
        r4    {int 1 32}
        gds   {text}
    }]
    variable track_pitch 0.8
    variable well_gap 1.0     ;# n-well to substrate ring and to NMOS
    variable bar_gap 2.4      ;# between strings, so that rhigh and rppd implants stay apart
    variable tracks {}
    variable drops {}
    variable sinks {}
}

proc corebias::main {args} {
    args::run {
        corebias::build [corebias::options $args]
    }
    exit 0
}

proc corebias::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    dict with options {}
    if {$src % 8} {
        error "argument -src is $src, not a multiple of 8, so the four runs of M9 (two in each row) would not each end on VDD"
    }
    if {$ref % 4} {
        error "argument -ref is $ref, not a multiple of 4, so the run of M10 in each row would not end on VDD"
    }
    return $options
}

# Net map of the mirror: in each row M9 on both sides of M10, M10 at the centroid.
proc corebias::mirror_nets {src ref} {
    set side [expr {$src / 4}]
    return [dict create \
        A {drain VT gate VG source VDD} \
        B {drain VG gate VG source VDD} \
        D {tie VDD} \
        pattern [list A $side B [expr {$ref / 2}] A $side] \
        body VDD \
        ports {VT VG VDD}]
}

proc corebias::build {options} {
    variable track_pitch
    variable well_gap
    variable bar_gap
    variable tracks
    variable drops
    variable sinks
    dict with options {}
    units microns
    set tracks {}
    set drops {}
    set sinks {}

    # DEVICE CELLS, all probed before anything is placed
    set mirror ${name}_mirror
    set geo [pair::draw [dict create name $mirror type pmos w $w l $l nf [expr {$src + $ref}] rows 2] \
        [mirror_nets $src $ref]]
    load $name
    set rh [swcap::resistor rhigh probe_rhigh $rh_l]
    set rb [swcap::resistor rppd probe_rppd $rb_l]
    set m11 [draw::mos sg13_lv_pmos $w $l 1 0]
    set mn [draw::mos sg13_lv_nmos $n_w $n_l 1 1]
    set mp [draw::mos sg13_lv_pmos $p_w $p_l 1 1]
    select clear

    # MIRROR at the origin
    draw::place $mirror 0 0
    lassign [dict get $geo ring] mx1 my1 mx2 my2
    lassign [dict get $geo ports VT] x_vt y_vt
    lassign [dict get $geo ports VG] x_vg y_vg
    lassign [dict get $geo ports VDD] x_vdd y_vdd
    set extent [list [expr {$mx1 - 0.4}] [expr {$my1 - 0.4}] [expr {$mx2 + 0.4}] [expr {$my2 + 0.4}]]

    # CHANNEL of Metal3 tracks under the mirror, VT at the top
    set top_track [expr {$my1 - 0.6}]
    foreach net {VT NB PB} {
        dict set tracks $net [list $top_track {}]
        set top_track [expr {$top_track - $track_pitch}]
    }

    # tie track to the n-well ring
    up $x_vdd $y_vdd 2 3
    draw::rect metal3 [expr {$x_vdd - 0.2}] [expr {$my1 - 0.05}] [expr {$x_vdd + 0.2}] $y_vdd
    draw::rect metal1 [expr {$x_vdd - 0.2}] [expr {$my1 - 0.05}] [expr {$x_vdd + 0.2}] [expr {$my1 + 0.35}]
    up $x_vdd [expr {$my1 + 0.15}] 1 3

    # M11 beside the mirror in its n-well, gate pad down on the VG line
    lassign [dict get $m11 bbox] bx1 by1 bx2 by2
    lassign [dict get $m11 pad] p1 p2
    lassign [dict get $m11 strip] s1 s2
    set x_m11 [expr {$mx2 + 1.2}]
    set y_m11 [expr {$y_vg - ($p1 + $p2) / 2.0}]
    draw::place [dict get $m11 cell] $x_m11 $y_m11
    set well [list [expr {$mx2 + 0.3}] [expr {$y_m11 + $by1}] [expr {$x_m11 + $bx2 + 0.2}] [expr {$y_m11 + $by2}]]
    draw::rect nwell {*}$well
    set extent [draw::union $extent $well]
    set half [expr {[dict get $m11 pitch] / 2.0}]
    set x_source [expr {$x_m11 - $half}]
    draw::rect metal1 [expr {$mx2 - 0.3}] [expr {$y_m11 - 0.15}] [expr {$x_source + 0.1}] [expr {$y_m11 + 0.15}]
    set vdd_pin [list [expr {($mx2 + $x_source) / 2.0}] $y_m11]
    drop NB [expr {$x_m11 + $half}] [expr {$y_m11 + $s2 - 0.15}] 2

    # FIELD below the channel, clear of M11's n-well
    set y_field [expr {min($top_track + $track_pitch - 1.0, [lindex $well 1] - 1.5)}]
    drop VT $x_vt $y_vt 2
    set vt_pin [list $x_vt $y_vt]

    # R_B under the VG riser, its last bar below it
    set swcap::extent {}
    set x_rb [expr {$x_vg - ($rb_nx - 1) * $swcap::bar_pitch}]
    set r [bars $rb $x_rb $y_field $rb_nx 1]
    sink [dict get $r first]
    lassign [dict get $r last] xg yg
    up $xg $yg 2 4
    draw::rect metal4 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$y_vg + 0.2}]
    vertical VG $xg $yg $y_vg
    up $xg $y_vg 3 4
    up $x_vg $y_vg 2 3
    set x_gate $x_m11
    gate $m11 $x_gate $y_m11
    draw::rect metal3 [expr {min($xg, $x_vg) - 0.2}] [expr {$y_vg - 0.2}] [expr {$x_gate + 0.2}] [expr {$y_vg + 0.2}]

    # R1 AND R2, NB to VB2 to VSS, heads up
    set x_r12 [expr {$x_rb - $bar_gap}]
    set r [bars $rh $x_r12 $y_field [expr {$r1 + $r2}] -1]
    drop NB {*}[dict get $r first] 2
    set vb2_pin [lindex [dict get $r joins] [expr {$r1 - 1}]]
    sink [dict get $r last]

    # R3 AND R4, VT to VB1 to PB
    set x_r34 [expr {$x_r12 - ($r1 + $r2 - 1) * $swcap::bar_pitch - $bar_gap}]
    set r [bars $rh $x_r34 $y_field [expr {$r3 + $r4}] -1]
    drop VT {*}[dict get $r first] 2
    set vb1_pin [lindex [dict get $r joins] [expr {$r3 - 1}]]
    drop PB {*}[dict get $r last] 2
    set x_left [expr {$x_r34 - ($r3 + $r4 - 1) * $swcap::bar_pitch - 0.43}]
    set extent [draw::union $extent $swcap::extent]

    # MN1 AND MN2, gate pads up to the field's top edge
    lassign [dict get $mn bbox] bx1 by1 bx2 by2
    lassign [dict get $mn strip] s1 s2
    set half [expr {[dict get $mn pitch] / 2.0}]
    set x_n1 [expr {$x_left - 1.5 - $bx2}]
    set x_n2 [expr {$x_n1 - 2 * $bx2 - 1.0}]
    set y_n [expr {$y_field - $by2}]
    foreach x [list $x_n1 $x_n2] {
        draw::place [dict get $mn cell] $x $y_n
        set y_pad [gate $mn $x $y_n]
        set extent [draw::union $extent [list [expr {$x + $bx1}] [expr {$y_n + $by1}] [expr {$x + $bx2}] [expr {$y_n + $by2}]]]
    }
    diode $mn $x_n1 $y_n $y_pad
    draw::rect metal3 [expr {$x_n2 - 0.2}] [expr {$y_pad - 0.2}] $x_n1 [expr {$y_pad + 0.2}]
    drop NB $x_n1 $y_pad 3
    drop PB [expr {$x_n2 - $half}] [expr {$y_n + $s1 + 0.15}] 2
    set n_bottom [expr {$y_n + $s1}]
    set n_sources [list [expr {$x_n1 + $half}] [expr {$x_n2 + $half}]]

    # MP1 in its own n-well on VT, tap right of it
    # the n-well encloses the diffusion by 0.5 and keeps well_gap from MN2
    set n_edge [expr {$x_n2 - [dict get $mn pitch] / 2.0 - 0.15}]
    lassign [dict get $mp bbox] bx1 by1 bx2 by2
    lassign [dict get $mp strip] s1 s2
    set half [expr {[dict get $mp pitch] / 2.0}]
    set tie [expr {$draw::tie_width / 2.0}]
    set x_tap [expr {$n_edge - $well_gap - 0.5 - $tie}]
    set x_p [expr {$x_tap - $tie - 1.0 - $half - 0.15}]
    set y_p [expr {$y_field - $by2}]
    draw::place [dict get $mp cell] $x_p $y_p
    set well [list [expr {$x_p - $half - 0.65}] [expr {$y_p + $by1}] [expr {$x_tap + 0.65}] [expr {$y_p + $by2}]]
    draw::rect nwell {*}$well
    set extent [draw::union $extent $well]
    set t1 [expr {$y_p + $s1}]
    set t2 [expr {$y_p + $s2}]
    set cut [expr {$draw::contact / 2.0}]
    set inset $draw::contact_inset
    draw::rect nsd [expr {$x_tap - $tie}] $t1 [expr {$x_tap + $tie}] $t2
    draw::rect nsc [expr {$x_tap - $cut}] [expr {$t1 + $inset}] [expr {$x_tap + $cut}] [expr {$t2 - $inset}]
    draw::rect metal1 [expr {$x_tap - $tie}] $t1 [expr {$x_tap + $tie}] $t2
    set y_bar [expr {$y_p + ($s1 + $s2) / 2.0}]
    draw::rect metal1 [expr {$x_p + $half - 0.1}] [expr {$y_bar - 0.15}] $x_tap [expr {$y_bar + 0.15}]
    set y_pad [gate $mp $x_p $y_p]
    diode $mp $x_p $y_p $y_pad
    drop PB $x_p $y_pad 3
    drop VT [expr {$x_p + $half + 0.65}] $y_bar 1

    # NMOS SOURCES on a Metal1 strap to the ring
    set y_vss [expr {min($n_bottom, [lindex $well 1]) - 0.6}]
    set extent [draw::union $extent [list $x_n1 [expr {$y_vss - 0.15}] $x_n1 $y_vss]]

    # SUBSTRATE RING
    lassign $extent ex1 ey1 ex2 ey2
    set gx1 [expr {$ex1 - $well_gap - $draw::tie_width}]
    set gy1 [expr {$ey1 - $well_gap - $draw::tie_width}]
    set gx2 [expr {$ex2 + $well_gap + $draw::tie_width}]
    set gy2 [expr {$ey2 + $well_gap + $draw::tie_width}]
    draw::tie_ring psd psc $gx1 $gy1 $gx2 $gy2
    foreach xs $n_sources {
        draw::rect metal2 [expr {$xs - 0.1}] [expr {$y_vss - 0.15}] [expr {$xs + 0.1}] $n_bottom
        draw::via via1 $xs $y_vss
    }
    draw::rect metal1 $gx1 [expr {$y_vss - 0.15}] [expr {[lindex $n_sources 0] + 0.15}] [expr {$y_vss + 0.15}]
    sinks [expr {$gy1 + $draw::tie_width / 2.0}]

    # TRACKS AND DROPS
    check_drops
    dict for {net track} $tracks {
        lassign $track y xs
        draw::rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    }

    # PORTS
    draw::pin VDD metal1 {*}$vdd_pin 1
    draw::pin VT metal3 {*}$vt_pin 2
    draw::pin VB1 metal2 {*}$vb1_pin 3
    draw::pin VB2 metal2 {*}$vb2_pin 4
    draw::pin VSS metal1 [expr {$gx1 + $draw::tie_width / 2.0}] [expr {($gy1 + $gy2) / 2.0}] 5

    draw::write_gds $name $gds
}

# ROUTING HELPERS
# Vias from metal level `from` up to level `to` at x y, with a pad on every
# level above the first.
proc corebias::up {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        draw::via via$level $x $y
        draw::rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# A terminal on metal level `from` taken up to Metal4 and down or up to its
# net's track.
proc corebias::drop {net x y from} {
    variable tracks
    lassign [dict get $tracks $net] yt xs
    up $x $y $from 4
    draw::rect metal4 [expr {$x - 0.2}] [expr {min($y, $yt) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $yt) + 0.2}]
    draw::via via3 $x $yt
    vertical $net $x $y $yt
    dict set tracks $net [list $yt [concat $xs $x]]
}

proc corebias::vertical {net x y1 y2} {
    variable drops
    lappend drops [list $net $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}]]
}

# Metal4 verticals of different nets must keep the Metal4 space.
proc corebias::check_drops {} {
    variable drops
    set least [expr {0.4 + $draw::metal_space}]
    foreach a $drops {
        foreach b $drops {
            lassign $a net_a xa lo_a hi_a
            lassign $b net_b xb lo_b hi_b
            if {$net_a ne $net_b && abs($xa - $xb) < $least && $lo_a < $hi_b && $lo_b < $hi_a} {
                error "the Metal4 drops of $net_a and $net_b meet at x = $xa and $xb; these sizes do not fit the floor plan"
            }
        }
    }
}

# VSS heads are taken down on Metal4 to the ring's lower side once it is known.
proc corebias::sink {head} {
    variable sinks
    lappend sinks $head
}

proc corebias::sinks {y_ring} {
    variable sinks
    foreach head $sinks {
        lassign $head x y
        up $x $y 2 4
        draw::rect metal4 [expr {$x - 0.2}] [expr {$y_ring - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        vertical VSS $x $y_ring $y
        draw::rect metal1 [expr {$x - 0.2}] [expr {$y_ring - 0.2}] [expr {$x + 0.2}] [expr {$y_ring + 0.2}]
        up $x $y_ring 1 4
    }
    set sinks {}
}

# Gate pad of a one-finger device at x y up to Metal3; returns its centre.
# The kit's pad is below the least Metal2 area, so it grows away from the
# device.
proc corebias::gate {device x y} {
    lassign [dict get $device pad] p1 p2
    if {$p1 > 0} {
        draw::rect metal2 [expr {$x - 0.14}] [expr {$y + $p1}] [expr {$x + 0.14}] [expr {$y + $p2 + 0.3}]
    } else {
        draw::rect metal2 [expr {$x - 0.14}] [expr {$y + $p1 - 0.3}] [expr {$x + 0.14}] [expr {$y + $p2}]
    }
    set centre [expr {$y + ($p1 + $p2) / 2.0}]
    up $x $centre 2 3
    return $centre
}

# Drain strip of a one-finger device at x y joined to its gate pad on Metal3.
proc corebias::diode {device x y y_pad} {
    set xd [expr {$x - [dict get $device pitch] / 2.0}]
    set yd [expr {$y + [lindex [dict get $device strip] 1] - 0.15}]
    draw::via via2 $xd $yd
    draw::rect metal3 [expr {$xd - 0.2}] [expr {$yd - 0.2}] [expr {$x + 0.2}] [expr {$y_pad + 0.2}]
}

# A string of count bars, its first bar at x and the top of the bars at
# y_top; turn -1 draws it turned by 180 degrees, heads up and the first bar
# on the right. Returns first, last and joins in cell coordinates.
proc corebias::bars {bar x y_top count turn} {
    lassign [dict get $bar bbox] - by1 - by2
    lassign [dict get $bar low] - ly
    # pSD runs 0.18 past the poly ends
    if {$turn == 1} {
        set y_low [expr {$y_top - 0.18 - $by2 + $ly}]
    } else {
        set y_low [expr {$y_top - 0.18 + $by1 - $ly}]
    }
    set swcap::turn $turn
    set r [swcap::snake $bar [expr {$turn * $x}] [expr {$turn * $y_low}] $count]
    set swcap::turn 1
    set out [dict create]
    foreach key {first last} {
        dict set out $key [turned $turn [dict get $r $key]]
    }
    dict set out joins [lmap point [dict get $r joins] {turned $turn $point}]
    return $out
}

proc corebias::turned {turn point} {
    lassign $point x y
    return [list [expr {$turn * $x}] [expr {$turn * $y}]]
}
