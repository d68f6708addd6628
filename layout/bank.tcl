set here [file dirname [file normalize [info script]]]
source [file join $here swcap.tcl]

namespace eval bank {
    # the unit takes swcap's own arguments, prefixed with unit_
    variable spec [subst -nocommands {
        name     {text}
        w        {real $draw::finger_floor 10}
        l        {real 0.13 2}
        nf       {int 1 8}
        gds      {text}
    }]
    # slots of the two rows, bit number or E for the empty slot; every bit
    # but the LSB has its centroid on the middle of the array
    variable rows {
        {3 2 3 1 0 3 2 3}
        {3 2 3 E 1 3 2 3}
    }
    variable bus_pitch 0.8
    variable bus_w 0.4
}

proc bank::main {args} {
    args::run {
        bank::build {*}[bank::options $args]
    }
    exit 0
}

# Split into the bank's own options and the unit's, each checked by its generator.
proc bank::options {argv} {
    variable spec
    if {[llength $argv] % 2} {
        error "arguments must come in -name value pairs: $argv"
    }
    set own {}
    set unit {}
    foreach {key value} $argv {
        if {[string match -unit_* $key]} {
            lappend unit -[string range $key 6 end] $value
        } else {
            lappend own $key $value
        }
    }
    set options [args::parse $spec $own]
    # the unit's refusals name its arguments as the bank takes them
    if {[catch {swcap::options [concat $unit -name swcap -gds none]} unit_options]} {
        error [regsub -all {argument -(\w+)} $unit_options {argument -unit_\1}]
    }
    return [list $options $unit_options]
}

proc bank::build {options unit_options} {
    variable rows
    variable bus_pitch
    variable bus_w
    dict with options {}
    units microns
    set half [expr {$bus_w / 2.0}]

    set unit [dict get $unit_options name]
    set geo [swcap::draw $unit_options]
    lassign [dict get $geo ring] ux1 uy1 ux2 uy2
    # neighbouring units share a side of their substrate rings
    set pitch [expr {$ux2 - $ux1 - $draw::tie_width}]
    set slots [llength [lindex $rows 0]]

    load $name
    set nmos [draw::mos sg13_lv_nmos $w $l $nf 1]
    set pmos [draw::mos sg13_lv_pmos $w $l $nf 0]

    # CHANNEL: G0..G3 then BIAS0..BIAS3 from the bottom
    set ch_bot 0.0
    set buses {}
    set k 0
    foreach net {G0 G1 G2 G3 BIAS0 BIAS1 BIAS2 BIAS3} {
        dict set buses $net [expr {$ch_bot + 0.8 + $k * $bus_pitch}]
        incr k
    }
    set ch_top [expr {$ch_bot + 1.6 + 7 * $bus_pitch}]

    # UNITS: row 1 upright above the channel, row 0 turned 180 degrees below it
    set risers {}
    set plates {}
    foreach row {0 1} {
        set column 0
        foreach bit [lindex $rows $row] {
            set left [expr {$column * $pitch}]
            incr column
            if {$bit eq "E"} {
                continue
            }
            if {$row == 1} {
                set ox [expr {$left - $ux1}]
                set oy [expr {$ch_top - $uy1}]
                draw::place_turned $unit $ox $oy 0
                set map [list 1 $ox $oy]
            } else {
                set ox [expr {$left + $ux2}]
                set oy [expr {$ch_bot + $uy1}]
                draw::place_turned $unit $ox $oy 180
                set map [list -1 $ox $oy]
            }
            foreach pin {G BIAS} {
                lassign [map_point $map [dict get $geo $pin]] px py
                lappend risers $pin$bit $px $py
            }
            foreach pin {P N} {
                lassign [map_point $map [dict get $geo $pin]] px py
                lappend plates $pin $row $px $py
            }
        }
    }
    set x_end [expr {$slots * $pitch + 0.3}]

    # RISERS into the channel on Metal4
    foreach {net px py} $risers {
        set yb [dict get $buses $net]
        draw::rect metal4 [expr {$px - 0.2}] [expr {min($py, $yb) - $half}] [expr {$px + 0.2}] [expr {max($py, $yb) + $half}]
        draw::via via3 $px $yb
    }

    # BIAS DRIVERS left of the array, NMOS below the channel, PMOS above
    set drv_pitch 3.0
    set x_drv0 [expr {-4 * $drv_pitch}]
    lassign [dict get $nmos bbox] nx1 ny1 nx2 ny2
    lassign [dict get $pmos bbox] qx1 qy1 qx2 qy2
    set oy_n [expr {$ch_bot - 1.2 - $ny2}]
    set oy_p [expr {$ch_top + 1.2 - $qy1}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set ox [expr {$x_drv0 + $bit * $drv_pitch}]
        draw::place [dict get $nmos cell] $ox $oy_n
        draw::place [dict get $pmos cell] $ox $oy_p
        driver_wires $nmos $ox $oy_n 1 [dict get $buses G$bit] [dict get $buses BIAS$bit]
        driver_wires $pmos $ox $oy_p 0 [dict get $buses G$bit] [dict get $buses BIAS$bit]
    }
    set x_bus1 [expr {$x_drv0 - 1.5}]
    dict for {net yb} $buses {
        draw::rect metal3 $x_bus1 [expr {$yb - $half}] $x_end [expr {$yb + $half}]
    }

    # DRIVER SUPPLIES: VSS tie under the NMOS, VMID well and tie over the PMOS
    set y_vss [expr {$oy_n + $ny1 - 1.0}]
    set y_vmid [expr {$oy_p + $qy2 + 1.0}]
    set x_s1 [expr {$x_drv0 - 1.0}]
    set x_s2 [expr {$x_drv0 + 3 * $drv_pitch + 1.0}]
    draw::rect nwell [expr {$x_s1 - 0.6}] [expr {$oy_p + $qy1 - 0.4}] [expr {$x_s2 + 0.6}] [expr {$y_vmid + 0.7}]
    set tie [expr {$draw::tie_width / 2.0}]
    set cut [expr {$draw::contact / 2.0}]
    set inset $draw::contact_inset
    draw::rect psd $x_s1 [expr {$y_vss - $tie}] $x_s2 [expr {$y_vss + $tie}]
    draw::rect psc [expr {$x_s1 + $inset}] [expr {$y_vss - $cut}] [expr {$x_s2 - $inset}] [expr {$y_vss + $cut}]
    draw::rect nsd $x_s1 [expr {$y_vmid - $tie}] $x_s2 [expr {$y_vmid + $tie}]
    draw::rect nsc [expr {$x_s1 + $inset}] [expr {$y_vmid - $cut}] [expr {$x_s2 - $inset}] [expr {$y_vmid + $cut}]
    draw::rect metal1 $x_s1 [expr {$y_vss - $tie}] [expr {$x_s2 + 1.0}] [expr {$y_vss + $tie}]
    draw::rect metal1 $x_s1 [expr {$y_vmid - $tie}] $x_s2 [expr {$y_vmid + $tie}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set ox [expr {$x_drv0 + $bit * $drv_pitch}]
        source_wire $nmos $ox $oy_n $y_vss
        source_wire $pmos $ox $oy_p $y_vmid
    }
    # VSS tie runs on into the ring of the first unit below the channel
    draw::rect metal1 [expr {$x_s2 + 0.7}] [expr {$y_vss - $tie}] $draw::tie_width [expr {$y_vss + $tie}]

    # PLATE BUSES: TopMetal1 along each row, fed from the middle of the array
    # by TopMetal2 trunks that join the rows, so that no unit hangs on more
    # than half a row of bus
    set x_mid [expr {$slots * $pitch / 2.0}]
    set x_p [expr {$x_mid - 4.5}]
    set x_n [expr {$x_mid + 4.5}]
    set strips {}
    set xs {}
    foreach {pin row px py} $plates {
        dict set strips $pin$row $py
        lappend xs $px
    }
    set x_first [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
    set x_last [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
    foreach {pin x_v} [list P $x_p N $x_n] {
        set y0 [dict get $strips ${pin}0]
        set y1 [dict get $strips ${pin}1]
        foreach y [list $y0 $y1] {
            draw::rect metal6 $x_first [expr {$y - 1.0}] $x_last [expr {$y + 1.0}]
            # 2 x 2 TopVia2 cuts: each cut needs 0.5 um of border on both
            # metals (cifout squares-grid), and one cut is 1.1 Ohm in series
            # with half the bank
            draw::rect metal6 [expr {$x_v - 2.5}] [expr {$y - 2.5}] [expr {$x_v + 2.5}] [expr {$y + 2.5}]
            draw::via via6 $x_v $y 4.0
        }
        draw::rect metal7 [expr {$x_v - 2.5}] [expr {min($y0, $y1) - 2.5}] [expr {$x_v + 2.5}] [expr {max($y0, $y1) + 2.5}]
    }

    # PORTS on the trunks, in the channel
    set y_port [expr {($ch_bot + $ch_top) / 2.0}]
    set index 1
    foreach {port x} [list P $x_p N $x_n] {
        draw::pin $port metal7 $x $y_port $index
        incr index
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        draw::pin B$bit metal3 [expr {$x_bus1 + 0.3}] [dict get $buses G$bit] $index
        incr index
    }
    draw::pin VMID metal1 [expr {$x_s1 + 0.3}] $y_vmid $index
    draw::pin VSS metal1 [expr {$x_s1 + 0.3}] $y_vss [incr index]

    draw::write_gds $name $gds
}

proc bank::map_point {map point} {
    lassign $map sense ox oy
    lassign $point x y
    return [list [expr {$ox + $sense * $x}] [expr {$oy + $sense * $y}]]
}

# Gate pad and drain of one driver device to their buses, through Metal4 risers.
proc bank::driver_wires {device ox oy up y_gate y_bias} {
    lassign [dict get $device pad] p1 p2
    lassign [dict get $device strip] s1 s2
    set xg [lindex [draw::mos_gates $device $ox] 0]
    set contacts [draw::mos_contacts $device $ox]
    set xd [lindex $contacts 0]
    if {$up} {
        draw::rect metal2 [expr {$xg - 0.1}] [expr {$oy + $p1}] [expr {$xg + 0.1}] [expr {$y_gate + 0.2}]
        set y_jog [expr {$oy + $s1 - 0.4}]
        draw::rect metal2 [expr {$xd - 0.1}] [expr {$y_jog - 0.2}] [expr {$xd + 0.1}] [expr {$oy + $s2}]
    } else {
        draw::rect metal2 [expr {$xg - 0.1}] [expr {$y_gate - 0.2}] [expr {$xg + 0.1}] [expr {$oy + $p2}]
        set y_jog [expr {$oy + $s2 + 0.4}]
        draw::rect metal2 [expr {$xd - 0.1}] [expr {$oy + $s1}] [expr {$xd + 0.1}] [expr {$y_jog + 0.2}]
    }
    draw::via via2 $xg $y_gate
    set xr [expr {$xd - 1.0}]
    draw::via via2 $xd $y_jog
    draw::rect metal3 [expr {$xr - 0.2}] [expr {$y_jog - 0.2}] [expr {$xd + 0.2}] [expr {$y_jog + 0.2}]
    draw::via via3 $xr $y_jog
    draw::rect metal4 [expr {$xr - 0.2}] [expr {min($y_jog, $y_bias) - 0.2}] [expr {$xr + 0.2}] [expr {max($y_jog, $y_bias) + 0.2}]
    draw::via via3 $xr $y_bias
}

# Source strip of one driver device to its supply line on Metal1, away from
# the gate pads.
proc bank::source_wire {device ox oy y_supply} {
    lassign [dict get $device strip] s1 s2
    set xs [lindex [draw::mos_contacts $device $ox] 2]
    if {$y_supply < $oy + $s1} {
        draw::rect metal2 [expr {$xs - 0.1}] [expr {$y_supply - 0.15}] [expr {$xs + 0.1}] [expr {$oy + $s2}]
    } else {
        draw::rect metal2 [expr {$xs - 0.1}] [expr {$oy + $s1}] [expr {$xs + 0.1}] [expr {$y_supply + 0.15}]
    }
    draw::via via1 $xs $y_supply
}
