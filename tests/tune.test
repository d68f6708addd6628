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
proc accepted {name kind} {
    lassign [tune $kind] code output
    if {$code || [catch {lmap f {f_low_ghz f_high_ghz hole_mhz f_fix_ghz slope_reversals} {printed $output $f}} got]} {
        check "tune $name" 0 "exit $code: [string range $output 0 300]"
        return
    }
    lassign $got low high hole fix reversals
    check "tune $name" [expr {abs($low - 2.29) < 2e-5 && abs($high - 2.62) < 2e-5 && $hole == 0
        && abs($fix - 2.445) < 2e-5 && $reversals == 0}] "printed $got"
}

proc refused {name kind pattern} {
    lassign [tune $kind] code output
    check "tune $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 300]"
}

# each run reads 0.3% and 1.2% low, so only the extrapolation gives the
# figures within 2e-5 GHz; with the runs swapped it reads 1.5% low
accepted "good run, extrapolated from the two steps" good
lassign [tune swapped] code output
check "tune runs swapped read 1.5% low" [expr {!$code && abs([printed $output f_high_ghz] - 2.62 * 0.985) < 1e-4}] \
    "exit $code: [string range $output 0 300]"

# THE DWELL TEST, ON THE DWELL OF CODE 7 AT VCTRL 0
accepted "halves 0.04% apart pass" halves_004
refused "halves 0.06% apart fail" halves_006 {dwell 17, code 7, VCTRL 0 VDD, 12.5 ps run: the halves differ by 0.06}
accepted "amplitude moving 2% with a settled frequency passes" amplitude_2pct
# the halves test runs on the fine run alone; the coarse run's part of the
# extrapolation is a third, so its 0.1% moves the figures past 2e-5 GHz
lassign [tune coarse_halves_010] code output
check "tune halves 0.1% apart in the coarse run alone pass" [expr {!$code && [regexp -line {^f_fix_ghz = } $output]}] \
    "exit $code: [string range $output 0 300]"
refused "dwell under 0.4 Vpp voids" small {dwell 17, code 7, VCTRL 0 VDD, 12.5 ps run: a period of 0.390 Vpp}
refused "dwell under 20 periods voids" few {dwell 17, code 7, VCTRL 0 VDD, 12.5 ps run: 17 periods in the window}
refused "dead dwell voids" dead {dwell 17, code 7, VCTRL 0 VDD, 12.5 ps run}

# BAD INPUT
refused "schedule without code 5 at VDD fails" missing_point {no dwell at \(5, 1.0\)}
refused "garbled schedule fails" garbled_schedule {garbled line 41}
refused "truncated run fails" truncated {truncated, the 25 ps run ends}
