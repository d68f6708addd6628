# The tune post-processing on a synthetic run of the tune bench's schedule.
source [file join [file dirname [info script]] lib.tcl]

set post [file join $root bench tune.py]
set waves [file join $root tests cases tune_waves.py]
set env(OPENBLAS_NUM_THREADS) 1
unset -nocomplain env(SIGNOFF_DIR)
set folder [run_folder tune]

proc tune {kind} {
    set dir [file join $::folder $kind]
    exec python3 $::waves $dir $kind
    set code [catch {exec python3 $::post $dir 2>@1} output]
    return [list $code $output]
}

# f = 2.62 - 0.02 code - 0.03 VCTRL/VDD GHz: 2.29 GHz at code 15 and VDD,
# 2.62 GHz at code 0 and 0, ranges of 30 MHz 20 MHz apart leave no hole,
# the fixed point reads 2.445 GHz, and the slope falls without a reversal
lassign [tune good] code output
if {$code || [catch {lmap f {f_low_ghz f_high_ghz hole_mhz f_fix_ghz slope_reversals} {printed $output $f}} got]} {
    check "tune good run" 0 "exit $code: [string range $output 0 300]"
} else {
    lassign $got low high hole fix reversals
    check "tune good run" [expr {abs($low - 2.29) < 1e-3 && abs($high - 2.62) < 1e-3 && $hole == 0
        && abs($fix - 2.445) < 1e-3 && $reversals == 0}] "printed $got"
}
lassign [tune dead] code output
check "tune dead dwell fails" [expr {$code && [regexp -line {^error: dwell 7, code 7, VCTRL 0 VDD: not running} $output]}] \
    "exit $code: [string range $output 0 300]"
