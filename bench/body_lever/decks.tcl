namespace eval body_lever {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # tt_hot is not a corner of the specification, it gives the tt junction
    # current at 125 C. cornerDIO.lib has no fs or sf section, and its corners
    # move only the Schottky diode, so those two take dio_tt.
    variable corners {
        tt      {models tt diodes tt temp 27}
        ss_hot  {models ss diodes ss temp 125}
        ff_cold {models ff diodes ff temp -40}
        fs      {models fs diodes tt temp 27}
        sf      {models sf diodes tt temp 27}
        tt_hot  {models tt diodes tt temp 125}
    }

    # Columns of every core sweep, in wrdata order after the scale.
    variable columns {
        v(vdd) v(nb1) v(nb2) v(cm)
        @n.xn1.nsg13_lv_nmos[gm] @n.xp1.nsg13_lv_pmos[gm]
        @n.xn1.nsg13_lv_nmos[ids] @n.xp1.nsg13_lv_pmos[ids]
        @n.xn1.nsg13_lv_nmos[vth] @n.xp1.nsg13_lv_pmos[vth]
        i(vib2) i(vib1) i(viso)
        i(vdn_hi) i(vdn_lo) i(vdp_hi) i(vdp_lo)
    }

    # drawn nBuLay of pair_n_iso, as in bench/iso_tb.sch
    variable iso_w 14.82
    variable iso_l 17.06
}

# SIZES
proc body_lever::device {cell} {
    variable root
    source [file join $root sizing sizes.tcl]
    if {![dict exists $sizes $cell]} {
        error "sizing/sizes.tcl has no entry for $cell"
    }
    set size [dict get $sizes $cell]
    foreach key {w l nf} {
        if {![dict exists $size $key] || ![string is double -strict [dict get $size $key]]} {
            error "sizing/sizes.tcl: $cell has no number for $key"
        }
    }
    dict with size {}
    set model [expr {$cell eq "pair_p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    return [format "%s w=%gu l=%gu ng=%d m=1" $model [expr {$w * $nf}] $l $nf]
}

proc body_lever::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict get $corners $name]
}

# CORE DECK
# Both pairs have OUTP and OUTN tied to one node cm, so every device is
# diode-connected and ngspice finds the common mode where the NMOS and PMOS
# currents are equal. mode n sweeps VB2, mode p sweeps VDD - VB1, mode both
# sweeps the two together.
proc body_lever::core_deck {path corner mode vdd fwd} {
    variable columns
    variable iso_w
    variable iso_l
    set setting [corner $corner]
    dict with setting {}
    if {$mode ni {n p both}} {
        error "unknown mode $mode"
    }
    set nmos [device pair_n]
    set pmos [device pair_p]
    lassign $vdd vdd_start vdd_stop vdd_step
    lassign $fwd fwd_start fwd_stop fwd_step

    set out [open $path w]
    puts $out "body lever core at $corner, forward bias on [dict get {n {the NMOS pair} p {the PMOS pair} both {both pairs}} $mode]"
    puts $out ".lib cornerMOSlv.lib mos_$models"
    puts $out ".lib cornerDIO.lib dio_$diodes"
    puts $out ".temp $temp"

    puts $out "\n* CORE"
    puts $out "XP1 cm cm vdd wp $pmos"
    puts $out "XP2 cm cm vdd wp $pmos"
    puts $out "XN1 cm cm 0 wn $nmos"
    puts $out "XN2 cm cm 0 wn $nmos"
    puts $out "XISO wiso vdd 0 isolbox w=${iso_w}u l=${iso_l}u"
    puts $out "viso wn wiso 0"
    puts $out "vib2 nb2 wn 0"
    puts $out "vib1 nb1 wp 0"

    puts $out "\n* SUPPLY AND BODY BIAS"
    puts $out "vdd vdd 0 $vdd_start"
    puts $out "vfn nb2 0 0"
    if {$mode eq "both"} {
        puts $out "efp vdd nb1 nb2 0 1"
        set swept vfn
    } else {
        puts $out "vfp vdd nb1 0"
        set swept [expr {$mode eq "n" ? "vfn" : "vfp"}]
    }

    # Copies stepped by 1 mV on their gates check the model's gm. Every
    # terminal is driven from the core nodes, so they load nothing.
    puts $out "\n* GM CHECK"
    puts $out "bdn dn 0 v=v(cm)\nbbn bn 0 v=v(nb2)"
    puts $out "bsp sp 0 v=v(vdd)\nbbp bp 0 v=v(nb1)\nbdp dp 0 v=v(cm)"
    foreach side {hi lo} sign {+ -} {
        puts $out "bgn_$side gn_$side 0 v=v(cm)${sign}1m"
        puts $out "vdn_$side dn dn_$side 0"
        puts $out "XFN_$side dn_$side gn_$side 0 bn $nmos"
        puts $out "bgp_$side gp_$side 0 v=v(cm)${sign}1m"
        puts $out "vdp_$side dp_$side dp 0"
        puts $out "XFP_$side dp_$side gp_$side sp bp $pmos"
    }

    puts $out "\n.control"
    puts $out "save [join $columns]"
    puts $out "dc vdd $vdd_start $vdd_stop $vdd_step $swept $fwd_start $fwd_stop $fwd_step"
    puts $out "set wr_vecnames\nset wr_singlescale"
    puts $out "wrdata sweep.dat [join $columns]"
    puts $out ".endc\n.end"
    close $out
}

# THRESHOLD DECK
# One pair_n device with drain and gate at 0.6 V, about the tt common mode,
# and its body swept from 1 V reverse to 0.3 V forward.
proc body_lever::vth_deck {path} {
    set nmos [device pair_n]
    set out [open $path w]
    puts $out "body lever threshold against body bias, tt, 27 C"
    puts $out ".lib cornerMOSlv.lib mos_tt"
    puts $out ".temp 27"
    puts $out "XM1 d g 0 b $nmos"
    puts $out "vd d 0 0.6\nvg g 0 0.6\nvb b 0 0"
    puts $out ".control"
    puts $out "save v(b) @n.xm1.nsg13_lv_nmos\[vth\] @n.xm1.nsg13_lv_nmos\[ids\]"
    puts $out "dc vb -1 0.3 0.1"
    puts $out "set wr_vecnames\nset wr_singlescale"
    puts $out "wrdata sweep.dat v(b) @n.xm1.nsg13_lv_nmos\[vth\] @n.xm1.nsg13_lv_nmos\[ids\]"
    puts $out ".endc\n.end"
    close $out
}

# RUNNING
proc body_lever::grid_file {path lines} {
    set out [open $path w]
    foreach {key value} $lines {
        puts $out "$key $value"
    }
    close $out
}

# ngspice in batch mode inside dir, one thread, with the kit's .spiceinit.
proc body_lever::ngspice {dir deck} {
    variable pdk_root
    set ::env(PDK_ROOT) $pdk_root
    set ::env(PDK) ihp-sg13g2
    set init [open [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [read $init]
    close $init
    set init [open [file join $dir .spiceinit] w]
    puts $init "$text\nset num_threads=1"
    close $init

    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    set log [file join $dir ngspice.log]
    if {$code} {
        error "ngspice failed in $dir: $message (see $log)"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line -nocase {^.*(error|fatal|aborted|too small).*$} $text line]} {
        error "ngspice in $dir: $line"
    }
}

# Core run in its own folder: deck, grid, ngspice.
proc body_lever::core_run {dir corner mode vdd fwd} {
    file delete -force $dir
    file mkdir $dir
    core_deck [file join $dir core.spice] $corner $mode $vdd $fwd
    set setting [corner $corner]
    dict with setting {}
    grid_file [file join $dir grid.txt] [list kind core corner $corner models $models \
        temp $temp mode $mode vdd $vdd fwd $fwd]
    ngspice $dir core.spice
}

proc body_lever::vth_run {dir} {
    file delete -force $dir
    file mkdir $dir
    vth_deck [file join $dir vth.spice]
    grid_file [file join $dir grid.txt] {kind vth vb {-1 0.3 0.1} vds 0.6}
    ngspice $dir vth.spice
}
