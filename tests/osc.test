# The osc bench's post-processing: the oscillation test, the body-loop check and the worst-case pick.
source [file join [file dirname [info script]] lib.tcl]

set post [file join $root bench osc.py]
set waves [file join $root tests cases osc_waves.py]
set env(OPENBLAS_NUM_THREADS) 1
unset -nocomplain env(SIGNOFF_DIR)
set folder [run_folder osc]

# Run osc.py on a synthetic set; return {exit-code output}.
proc osc {kind} {
    set dir [file join $::folder $kind]
    exec python3 $::waves $dir $kind
    set code [catch {exec python3 $::post $dir 2>@1} output]
    return [list $code $output]
}

proc accepted {name kind vpp} {
    lassign [osc $kind] code output
    if {$code} {
        check "osc $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    if {[catch {printed $output vpp_diff} got]} {
        check "osc $name" 0 $got
        return
    }
    check "osc $name" [expr {abs($got - $vpp) <= 1e-3}] "vpp_diff $got, expected $vpp"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name kind pattern} {
    lassign [osc $kind] code output
    check "osc $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# BODY LOOP, 100 mV OF ERROR AND 50 mV OF RIPPLE
accepted "good body loop passes" good 1.0
refused "VB2 stuck at VSS fails" vb2_stuck {VB2 at 0.000 V, 250 mV off}
refused "VB1 101 mV off its peak fails" vb1_past {VB1 .* 101 mV off}
accepted "VB1 99 mV off its peak passes" vb1_under 1.0
refused "VB2 ripple of 51 mV fails" ripple_past {VB2 ripples 51 mV}
accepted "VB2 ripple of 49 mV passes" ripple_under 1.0

# OSCILLATION TEST
refused "core that does not run fails" dead {not running}
refused "envelope still growing fails" growing {envelope moved}
refused "garbled waveform fails" garbled {garbled line}
refused "missing waveform fails" missing {missing waveform}

# WORST CASE
accepted "least amplitude in the second case" vpp_order_a 0.9
accepted "least amplitude in the third case" vpp_order_b 0.9
set code [catch {exec python3 -c "import sys; sys.path.insert(0, '[file join $root bench]'); import envelope as osc
print(osc.pick(\[1.0, 0.9, 0.9, 1.2\], 'min'), osc.pick(\[1.2, 0.9, 0.9, 1.0\], 'min'),
      osc.pick(\[0.1, 0.3, 0.2\], 'max'), osc.pick(\[0.2, 0.3, 0.1\], 'max'), osc.pick(\[0.3, 0.1, 0.3\], 'max'))" 2>@1} picks]
check "osc pick in both orders and a tie" [expr {!$code && $picks eq "1 1 1 1 0"}] "picked $picks"
accepted "tie of least amplitudes" vpp_tie 0.9
