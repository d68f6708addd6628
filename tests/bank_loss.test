source [file join [file dirname [info script]] lib.tcl]

set loss_script [file join $root bench bank_loss.py]
set cases [file join $root tests cases]
set env(OPENBLAS_NUM_THREADS) 1
unset -nocomplain env(SIGNOFF_DIR)

# Run the loss script; return {exit-code output}.
proc loss {args} {
    set code [catch {exec python3 $::loss_script {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases bank_loss_$name.txt]
}

# Accepted with these three figures.
proc figures {name result share_pct worst r_p_kohm} {
    lassign $result code output
    if {$code} {
        check "bank_loss $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    if {[catch {lmap figure {loss_share_pct loss_worst_code r_p_min_kohm} {printed $output $figure}} found]} {
        check "bank_loss $name" 0 $found
        return
    }
    lassign $found got_share got_worst got_r_p
    check "bank_loss $name" [expr {abs($got_share - $share_pct) <= 1e-5 * $share_pct && $got_worst == $worst
        && abs($got_r_p - $r_p_kohm) <= 1e-5 * $r_p_kohm}] "printed $found, expected $share_pct $worst $r_p_kohm"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name result pattern} {
    lassign $result code output
    check "bank_loss $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# WORST CODE
# bank_loss_figures.txt gives g_L = 400 uS, so 8% is 32 uS.
set figures_file [case figures]
figures "worst code first" [loss [case worst_first] $figures_file] 7.5 0 [expr {1e3 / 30}]
figures "worst code last" [loss [case worst_last] $figures_file] 7.5 15 [expr {1e3 / 30}]
figures "tie gives the lower code" [loss [case tie] $figures_file] 7.125 5 [expr {1e3 / 28.5}]
figures "4 nS past 8%" [loss [case past] $figures_file] 8.001 9 [expr {1e3 / 32.004}]
figures "4 nS under 8%" [loss [case under] $figures_file] 7.999 9 [expr {1e3 / 31.996}]

foreach {name side} {past > under <} {
    if {[catch {printed [lindex [loss [case $name] $figures_file] 1] loss_share_pct} share]} {
        check "bank_loss $name 8% prints $side 8" 0 $share
    } else {
        check "bank_loss $name 8% prints $side 8" [expr "$share $side 8"] "printed $share"
    }
}

# CONDUCTANCE FILES
refused "missing conductance file fails" [loss [case absent] $figures_file] missing
refused "empty conductance file fails" [loss [case empty] $figures_file] empty
refused "conductance file cut inside a line fails" [loss [case cut] $figures_file] truncated
refused "fifteen conductances fail" [loss [case truncated] $figures_file] truncated
refused "seventeen conductances fail" [loss [case extra] $figures_file] garbled
refused "garbled conductance file fails" [loss [case garbled] $figures_file] garbled
refused "a conductance with its unit fails" [loss [case unit] $figures_file] garbled
refused "nan conductance fails" [loss [case nan] $figures_file] non-finite
refused "infinite conductance fails" [loss [case inf] $figures_file] non-finite
refused "negative conductance fails" [loss [case negative] $figures_file] "not positive"
refused "zero conductance fails" [loss [case zero] $figures_file] "not positive"

# FIGURES FILES
set good [case worst_first]
refused "missing figures file fails" [loss $good [case figures_absent]] missing
refused "empty figures file fails" [loss $good [case figures_empty]] empty
refused "figures file cut inside a line fails" [loss $good [case figures_cut]] truncated
refused "figures file without g_l_125 fails" [loss $good [case figures_no_key]] "missing g_l_125"
refused "g_l_125 given twice fails" [loss $good [case figures_twice]] garbled
refused "g_l_125 with a unit prefix fails" [loss $good [case figures_unit]] garbled
refused "garbled line in the figures file fails" [loss $good [case figures_garbled_line]] garbled
refused "zero g_l_125 fails" [loss $good [case figures_zero]] "not positive"
refused "negative g_l_125 fails" [loss $good [case figures_negative]] "not positive"
refused "nan g_l_125 fails" [loss $good [case figures_nan]] non-finite

# AS SIGNOFF RUNS IT
# From the run folder, against the study's own g_l_125.
set study [file join $root build study inductor figures.txt]
if {![file readable $study]} {
    check "bank_loss reads the study's g_l_125" 0 "no $study (make studies)"
} else {
    set in [open $study]
    regexp -line {^g_l_125 = (\S+)$} [read $in] -> g_l
    close $in
    set dir [run_folder bank_loss_signoff]
    file copy -force [case worst_first] [file join $dir bank_conductance.txt]
    set env(SIGNOFF_DIR) $dir
    figures "reads the study's g_l_125" [loss] [expr {100 * 30e-6 / $g_l}] 0 [expr {1e3 / 30}]
    unset env(SIGNOFF_DIR)
}

# BANK BENCH CONDUCTANCE
# A stand-in bank of 100 fF beside (code + 1) x 50 uS, so that a factor of 2,
# a sign or a code out of order shows.
set bench [file join $root build bench bank_tb.spice]
if {![file readable $bench]} {
    check "bank_bench conductance of a known resistor" 0 "no $bench (make benches)"
} else {
    set dir [run_folder bank_loss_bench]
    if {[catch {ngspice_run $dir [bench_deck $dir bank_tb tt [list [file join $cases bank_loss_rc.spice]]]} output]} {
        check "bank_bench conductance of a known resistor" 0 $output
    } else {
        set wrong {}
        for {set code 0} {$code < 16} {incr code} {
            set tag [format %02d $code]
            set want [expr {($code + 1) * 50.0}]
            if {[catch {list [printed $output g$tag] [printed $output c$tag]} found]} {
                lappend wrong $found
                continue
            }
            lassign $found g c
            if {abs($g / $want - 1) > 1e-3 || abs($c / 100.0 - 1) > 1e-3} {
                lappend wrong "code $code: G $g uS, C $c fF"
            }
        }
        check "bank_bench conductance of a known resistor" [expr {![llength $wrong]}] \
            "expected G = (code + 1) x 50 uS and C = 100 fF: [join $wrong {; }]"
        figures "reads the bench's conductance file" [loss [file join $dir bank_conductance.txt] $figures_file] 200 15 1.25
    }
}
