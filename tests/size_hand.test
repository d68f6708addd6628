source [file join [file dirname [info script]] lib.tcl]
source [file join $root sizing sizes.tcl]
source [file join $root sizing size.tcl]

set dir [run_folder size_hand]
set subcircuit [size::corebias_subcircuit [file join $root build netlist corebias.spice]]
set corebias [size::corebias_all $sizes $subcircuit $dir {ss_cold ff_cold}]
set nf_n [dict get $sizes pair_n nf]
set nf_p [dict get $sizes pair_p nf]

# Node voltages inside corebias at one corner and VT.
proc inside {corner vt} {
    global sizes subcircuit dir
    set lines [list "corebias nodes at $corner" {*}[size::corner_lines $corner {mos res}] \
        {*}[params::lines $sizes] $subcircuit "xcb vdd vt vb1 vb2 0 corebias" \
        "vdd vdd 0 [dict get [size::corner $corner] vdd]" "vt vt 0 $vt" \
        ".control" "op" "let supply = -i(vdd)" \
        "print v(xcb.vg) v(xcb.nb) v(xcb.pb) v(vb1) v(vb2) supply" ".endc" ".end"]
    set folder [file join $dir nodes_$corner]
    file mkdir $folder
    size::write [file join $folder nodes.spice] [join $lines \n]\n
    set log [size::ngspice $folder nodes.spice]
    set out {}
    foreach {name key} {v(xcb.vg) vg v(xcb.nb) nb v(xcb.pb) pb v(vb1) vb1 v(vb2) vb2 supply supply} {
        dict set out $key [printed $log [string map {( \\( ) \\) . \\.} $name]]
    }
    return $out
}

# START-UP GM AT SS_COLD
# The EKV interpolation, gm = I_D / (n U_T) x 2 / (1 + sqrt(1 + 4 IC)) with
# IC = I_D / (2 n beta U_T^2): n = 1 + gamma / (2 sqrt(2 phi_F - V_fwd)) from
# the Eq. 3 fit of doc/body-lever.md (gamma 0.2195 V^0.5, 2 phi_F 0.9486 V,
# taken for both pairs), beta from an operating point of one finger at the
# same bias, U_T at -40 C. Velocity saturation and the short channel take the
# model some 20% under it, so the table must read 0.6 to 1.1 of it; a factor
# of 2 either way falls outside.
size::device_run ss_cold [dict get $sizes varactor] [file join $dir devices]
set devices [size::device_table [file join $dir devices]]
set op [size::operating_point $devices [dict get $corebias ss_cold] $nf_n $nf_p powerup]
set vgs_n [dict get $op cm]
set vgs_p [expr {[dict get $op vt] - [dict get $op cm]}]
set geometry "w=1u l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u"
set folder [file join $dir beta]
file mkdir $folder
size::write [file join $folder beta.spice] [join [list "one finger of each pair at the ss_cold operating point" \
    {*}[size::corner_lines ss_cold mos] "XN dn dn 0 bn sg13_lv_nmos $geometry" "vdn dn 0 $vgs_n" "vbn bn 0 [dict get $op fwd_n]" \
    "XP dp dp 0 bp sg13_lv_pmos $geometry" "vdp dp 0 -$vgs_p" "vbp bp 0 -[dict get $op fwd_p]" \
    ".control" "op" "let beta_n = @n.xn.nsg13_lv_nmos\[beff\]" "let beta_p = @n.xp.nsg13_lv_pmos\[beff\]" \
    "print beta_n beta_p" ".endc" ".end"] \n]\n
set log [size::ngspice $folder beta.spice]
set u_t [expr {1.380649e-23 * (273.15 - 40.0) / 1.602176634e-19}]
set current [expr {[dict get $op core] / 2.0}]
set hand 0.0
foreach fwd [list [dict get $op fwd_n] [dict get $op fwd_p]] beta [list [printed $log beta_n] [printed $log beta_p]] nf [list $nf_n $nf_p] {
    set n [expr {1.0 + 0.2195 / (2.0 * sqrt(0.9486 - $fwd))}]
    set ic [expr {$current / $nf / (2.0 * $n * $beta * $u_t * $u_t)}]
    set hand [expr {$hand + $current / ($n * $u_t) * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic)) / 2.0}]
}
set table [expr {([dict get $op nmos gm] + [dict get $op pmos gm]) / 2.0}]
set ratio [expr {$table / $hand}]
check "size_hand start-up Gm at ss_cold" [expr {$ratio >= 0.6 && $ratio <= 1.1}] \
    "table [format %.1f [expr {$table * 1e6}]] uS, hand [format %.1f [expr {$hand * 1e6}]] uS"
puts "note size_hand Gm: [format %.1f [expr {$table * 1e6}]] uS from the table, [format %.1f [expr {$hand * 1e6}]] uS hand value at I_D [format %.2f [expr {$current * 1e6}]] uA, ratio [format %.3f $ratio]"

# HEAD SOURCE AT FF_COLD
# The check takes the supply at VT = 0. M10 carries V(VG) / R_B, M9 copies it
# by the finger ratio and M11 by its own; MN2 and MP1 carry nothing with VT at
# 0. Channel-length modulation of M9, with 1.32 V across it against the
# diode's V_SG, adds up to 15%, so the sweep must read 1.0 to 1.15 of it.
set nodes [inside ff_cold 0.0]
set i_ref [expr {[dict get $nodes vg] / [dict get $corebias ff_cold rb]}]
set fingers [dict get $sizes corebias]
set hand [expr {$i_ref * (1.0 + double([dict get $fingers src] + [dict get $fingers bias]) / [dict get $fingers ref])}]
set sim [lindex [dict get $corebias ff_cold supply] 0]
set ratio [expr {$sim / $hand}]
check "size_hand head source current at ff_cold" [expr {$ratio >= 1.0 && $ratio <= 1.15}] \
    "sweep [format %.1f [expr {$sim * 1e6}]] uA, hand [format %.1f [expr {$hand * 1e6}]] uA"
check "size_hand supply at VT = 0 agrees with the sweep" [expr {abs([dict get $nodes supply] / $sim - 1.0) < 1e-3}] \
    "op [dict get $nodes supply], sweep $sim"
puts "note size_hand current: [format %.1f [expr {$sim * 1e6}]] uA from the sweep, [format %.1f [expr {$hand * 1e6}]] uA hand value from I_ref [format %.2f [expr {$i_ref * 1e6}]] uA (V_SG [format %.3f [expr {1.32 - [dict get $nodes vg]}]] V, R_B [format %.0f [dict get $corebias ff_cold rb]] ohm), ratio [format %.3f $ratio]"

# POWER-UP BIAS AT -40 C
# VB2 divides V(NB) by R1 and R2, and VT - VB1 divides VT - V(PB) by R3 and
# R4, with no load on either at DC; within 1%.
set vt [dict get $op vt]
set nodes [inside ss_cold $vt]
set r [dict get $corebias ss_cold]
set vb2_hand [expr {[dict get $nodes nb] * [dict get $r r2] / ([dict get $r r1] + [dict get $r r2])}]
set vp_hand [expr {($vt - [dict get $nodes pb]) * [dict get $r r3] / ([dict get $r r3] + [dict get $r r4])}]
set vb2 [size::along [dict get $corebias ss_cold] vb2 $vt]
set vp [expr {$vt - [size::along [dict get $corebias ss_cold] vb1 $vt]}]
check "size_hand VB2 at -40 C" [expr {abs($vb2 / $vb2_hand - 1.0) < 0.01}] "sweep $vb2 V, hand $vb2_hand V"
check "size_hand VT - VB1 at -40 C" [expr {abs($vp / $vp_hand - 1.0) < 0.01}] "sweep $vp V, hand $vp_hand V"
puts "note size_hand bias at ss_cold, VT [format %.3f $vt] V: VB2 [format %.4f $vb2] V (hand [format %.4f $vb2_hand] from V(NB) [format %.4f [dict get $nodes nb]]), VT - VB1 [format %.4f $vp] V (hand [format %.4f $vp_hand] from V(PB) [format %.4f [dict get $nodes pb]])"
