source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder gm_hand]
set lib ".lib cornerMOSlv.lib mos_tt"

# BENCH ON THE SCHEMATIC
set includes [list [file join $root sizing sizes.spice] \
    [file join $root build netlist pair_n.spice] [file join $root build netlist pair_p.spice]]
set output [ngspice_run $dir [bench_deck $dir pair_tb tt $includes]]
set gm [printed $output gm_n_a]
set id_bench [printed $output id_n]

# OPERATING POINT OF SIDE A ALONE
set deck [open [file join $dir op.spice] w]
puts $deck "side A of pair_n at VDD/2\n$lib"
puts $deck ".include [file join $root build netlist pair_n.spice]"
puts $deck "xn outp outn 0 0 pair_n\nvp outp 0 0.6\nvn outn 0 0.6"
puts $deck ".control\nop\nprint @n.xn.xm1.nsg13_lv_nmos\[ids\] @n.xn.xm1.nsg13_lv_nmos\[vth\]\n.endc\n.end"
close $deck
set output [ngspice_run $dir op.spice]
set id [printed $output {@n.xn.xm1.nsg13_lv_nmos\[ids\]}]
set vth [printed $output {@n.xn.xm1.nsg13_lv_nmos\[vth\]}]

# The square law overstates gm by about a third at Vgs - Vth = 0.14 V (moderate
# inversion), so the bench must lie within 0.55 to 1.1 of it; a factor of 2
# either way falls outside.
set hand [expr {2 * $id / (0.6 - $vth) * 1e3}]
set ratio [expr {$gm / $hand}]
check "gm_hand nmos side A" [expr {$ratio > 0.55 && $ratio < 1.1}] \
    "bench $gm mS, hand $hand mS, ratio $ratio"
check "gm_hand drain current" [expr {abs($id_bench - $id * 1e6) < 0.01 * $id_bench}] \
    "bench $id_bench uA, op [expr {$id * 1e6}] uA"
puts "note gm_hand: bench [format %.4f $gm] mS, hand [format %.4f $hand] mS (Id [format %.2f [expr {$id * 1e6}]] uA, Vth [format %.4f $vth] V), ratio [format %.3f $ratio]"
