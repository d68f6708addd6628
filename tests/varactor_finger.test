source [file join [file dirname [info script]] lib.tcl]
source [file join $root sizing sizes.tcl]

set width [dict get $sizes varactor w]
set length [dict get $sizes varactor l]
set dir [run_folder varactor_finger]
file copy [file join $root tests cases varactor_finger.spice] $dir
set out [open [file join $dir finger.param] w]
puts $out ".param fw=${width}u fl=${length}u"
close $out

if {[catch {ngspice_run $dir varactor_finger.spice} output]} {
    check "varactor finger deck runs" 0 [string range $output end-300 end]
    return
}
if {[catch {
    set gds0 [printed $output gds0]
    set c_qs [printed $output c_qs]
    set q_rf [printed $output q_rf]
} why]} {
    check "varactor finger figures printed" 0 $why
    return
}

# HAND ESTIMATE
# Source and drain both on CTRL feed the channel from both ends, so the
# distributed channel adds R_ch / 12. The gate is contacted at both ends as
# well, so the poly adds R_sheet W / (12 L). 7 ohm/sq is the salicided poly
# of the kit's rsil card (rshspec).
set omega [expr {2 * acos(-1) * 2.44e9}]
set r_channel [expr {1.0 / (12.0 * $gds0)}]
set r_poly [expr {7.0 * $width / (12.0 * $length)}]
set r_series [expr {$r_channel + $r_poly}]
set q_hand [expr {1.0 / ($omega * $r_series * $c_qs)}]
puts "note varactor finger: gds0 [format %.3g $gds0] S, R_ch/12 [format %.0f $r_channel] ohm,\
    R_poly [format %.1f $r_poly] ohm, C [format %.3g $c_qs] F, hand Q [format %.2f $q_hand], Q of the RF model [format %.2f $q_rf]"

# the quasi-static model holds no channel resistance, the RF model does
# (NQS and gate resistance); a factor of 2 in R falls outside 0.7 to 1.4
set ratio [expr {$q_hand / $q_rf}]
check "varactor finger hand Q against the RF model" [expr {$ratio > 0.7 && $ratio < 1.4}] \
    "hand [format %.2f $q_hand], RF model [format %.2f $q_rf], ratio [format %.3f $ratio]"
check "varactor finger channel dominates" [expr {$r_channel > 10 * $r_poly}] \
    "R_ch/12 $r_channel, R_poly $r_poly"
