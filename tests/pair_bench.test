source [file join [file dirname [info script]] lib.tcl]

set pair_p [file join $root build netlist pair_p.spice]
set sizes [file join $root sizing sizes.spice]

foreach side {a b} other {b a} sign {1 -1} {
    set dir [run_folder pair_bench_$side]
    set includes [list $sizes [file join $root tests cases pair_n_wide_$side.spice] $pair_p]
    set output [ngspice_run $dir [bench_deck $dir pair_tb tt $includes]]
    set gm_wide [printed $output gm_n_$side]
    set gm_other [printed $output gm_n_$other]
    set vos [printed $output vos_n]
    check "pair_bench side $side wider has the larger gm" [expr {$gm_wide > 1.05 * $gm_other}] \
        "gm_n_$side $gm_wide, gm_n_$other $gm_other"

    # 10% more width gives 10% more current, so the offset is about 0.1 Id / gm
    set id [printed $output id_n]
    set expected [expr {$sign * 0.1 * $id / (($gm_wide + $gm_other) / 2)}]
    check "pair_bench side $side wider offset sign and size" \
        [expr {$vos * $sign > 0 && abs($vos - $expected) < 0.25 * abs($expected)}] \
        "vos_n $vos mV, expected about $expected mV"
}

set dir [run_folder pair_bench_missing]
set includes [list $sizes [file join $root tests cases pair_n_missing.spice] $pair_p]
set failed [catch {ngspice_run $dir [bench_deck $dir pair_tb tt $includes]} output]
if {!$failed} {
    set failed [catch {printed $output gm_n_a}]
}
check "pair_bench missing pair_n gives no figure" $failed "it printed gm_n_a"
