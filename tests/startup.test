source [file join [file dirname [info script]] lib.tcl]

set post [file join $root bench startup.py]
set waves [file join $root tests cases startup_waves.py]
set env(OPENBLAS_NUM_THREADS) 1
unset -nocomplain env(SIGNOFF_DIR)
set folder [run_folder startup]

proc startup {kind} {
    set dir [file join $::folder $kind]
    exec python3 $::waves $dir $kind
    set code [catch {exec python3 $::post $dir 2>@1} output]
    return [list $code $output]
}

# t90 printed within one and a half periods (3 ns) of the hand value: it is the end
# of the first period whose peaks reach 90%
proc timed {name kind hand} {
    lassign [startup $kind] code output
    if {$code || [catch {printed $output t90_us} t90]} {
        check "startup $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    check "startup $name" [expr {abs($t90 - $hand) <= 3e-3}] "t90 $t90 us, hand $hand us"
}

# STARTS, hand values start + 20 ns ln 10
timed "clean start in the first window" clean [expr {0.06 + 0.02 * log(10.0)}]
timed "start that settles only in the second window" late [expr {1.2 + 0.02 * log(10.0)}]

# SETTLING, the 1% test on the rms of six parts, just inside and just past it
# the settled envelope is the mean of the last part, 1 + 0.0103 * 275/300
timed "envelope moving 0.85% in the last 300 ns settles" moved_085 \
    [expr {0.06 - 0.02 * log(1.0 - 0.9 * (1.0 + 0.0103 * 275.0 / 300.0))}]
lassign [startup moved_115] code output
check "startup envelope moving 1.15% in the last 300 ns is not settled" \
    [expr {!$code && ![catch {printed $output t90_us} t90] && $t90 == 2.3}] "exit $code: [string range $output 0 200]"

# NOT SETTLED BY 2.3 US, the window end, which fails the 2 us row
foreach kind {never growing squeg} {
    lassign [startup $kind] code output
    if {$code || [catch {printed $output t90_us} t90]} {
        check "startup $kind prints a lower bound" 0 "exit $code: [string range $output 0 200]"
        continue
    }
    check "startup $kind prints the window end, past the 2 us row" [expr {$t90 == 2.3 && $t90 > 2}] "t90 $t90 us"
}

# VOID, an unreadable waveform, and a run stopped at the pause unsettled
foreach {kind pattern} {
    garbled {garbled line}
    missing {missing waveform}
    late_start {does not start at t = 0}
    stopped_unsettled {stopped at 500.0 ns}
} {
    lassign [startup $kind] code output
    check "startup $kind is refused" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}
