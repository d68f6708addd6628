# The start-up post-processing on synthetic power-ups: t90 of a clean start, and the runs it must refuse.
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

# hand value: 100 ns + 50 ns ln 10, one period is 1 ns
lassign [startup clean] code output
set hand [expr {0.1 + 0.05 * log(10.0)}]
if {$code || [catch {printed $output t90_us} t90]} {
    check "startup clean start" 0 "exit $code: [string range $output 0 200]"
} else {
    check "startup clean start within one period of the hand t90" [expr {abs($t90 - $hand) <= 1e-3}] \
        "t90 $t90 us, hand $hand us"
}

foreach {kind pattern} {never {not running} growing {envelope moved} squeg {envelope moved}} {
    lassign [startup $kind] code output
    check "startup $kind fails" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}
