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

# The figure printed within tolerance of the expected value.
proc printed_as {name kind figure expected tolerance} {
    lassign [osc $kind] code output
    if {$code || [catch {printed $output $figure} got]} {
        check "osc $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    check "osc $name" [expr {abs($got - $expected) <= $tolerance}] "$figure $got, expected $expected"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name kind pattern} {
    lassign [osc $kind] code output
    check "osc $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# HOLD FIGURES, PRINTED AT AND PAST THE 100 mV AND 50 mV ROWS
printed_as "good body loop" good hold_err_vb2_mv 50 0.5
printed_as "VB2 stuck at VSS printed" vb2_stuck hold_err_vb2_mv 250 0.5
foreach node {vb1 vb2} {
    foreach value {99 101} {
        printed_as "$node hold error of $value mV printed" ${node}_err_$value hold_err_${node}_mv $value 0.5
    }
    foreach value {49 51} {
        printed_as "$node ripple of $value mV printed" ${node}_ripple_$value hold_ripple_${node}_mv $value 0.5
    }
}

# WORST CASE, IN BOTH ORDERS
printed_as "greatest ripple in the second case" ripple_order_a hold_ripple_vb2_mv 30 0.5
printed_as "greatest ripple in the third case" ripple_order_b hold_ripple_vb2_mv 30 0.5
printed_as "greatest error in the second case" error_order_a hold_err_vb1_mv 80 0.5
printed_as "greatest error in the third case" error_order_b hold_err_vb1_mv 80 0.5
printed_as "least amplitude in the second case" vpp_order_a vpp_diff 0.9 1e-3
printed_as "least amplitude in the third case" vpp_order_b vpp_diff 0.9 1e-3
printed_as "tie of least amplitudes" vpp_tie vpp_diff 0.9 1e-3
set code [catch {exec python3 -c "import sys; sys.path.insert(0, '[file join $root bench]'); import envelope as osc
print(osc.pick(\[1.0, 0.9, 0.9, 1.2\], 'min'), osc.pick(\[1.2, 0.9, 0.9, 1.0\], 'min'),
      osc.pick(\[0.1, 0.3, 0.2\], 'max'), osc.pick(\[0.2, 0.3, 0.1\], 'max'), osc.pick(\[0.3, 0.1, 0.3\], 'max'))" 2>@1} picks]
check "osc pick in both orders and a tie" [expr {!$code && $picks eq "1 1 1 1 0"}] "picked $picks"

# START-UP: t90 as startup.py gives it on the same power-up, 60 ns + 20 ns ln 10,
# within one and a half periods (3 ns)
set hand [expr {0.06 + 0.02 * log(10.0)}]
printed_as "t90 of a clean start" good t90_us $hand 3e-3
set dir [file join $folder same_startup]
exec python3 [file join $root tests cases startup_waves.py] $dir clean
set code [catch {exec python3 [file join $root bench startup.py] $dir 2>@1} output]
lassign [osc good] osc_code osc_output
if {$code || $osc_code || [catch {printed $output t90_us} single] || [catch {printed $osc_output t90_us} four]} {
    check "osc t90 equals startup.py's on the same power-up" 0 "exit $code $osc_code"
} else {
    check "osc t90 equals startup.py's on the same power-up" [expr {abs($single - $four) < 1e-9}] "$four against $single us"
}
printed_as "a case that settles only in the second window gives its t90" late t90_us [expr {1.2 + 0.02 * log(10.0)}] 3e-3

# a case still growing at 2.3 us: the window end, and no steady figure
lassign [osc growing] code output
check "osc case unsettled at 2.3 us prints the window end and no steady figure" \
    [expr {!$code && ![catch {printed $output t90_us} t90] && $t90 == 2.3
        && ![regexp -line {^vpp_diff\s*=} $output] && ![regexp -line {^hold_\w+\s*=} $output]}] \
    "exit $code: [string range $output 0 300]"

# VOID
refused "core that does not run fails" dead {not running}
refused "garbled waveform fails" garbled {garbled line}
refused "missing waveform fails" missing {missing waveform}
