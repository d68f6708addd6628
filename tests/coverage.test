source [file join [file dirname [info script]] lib.tcl]

set post [file join $root bench coverage.py]
set cases [file join $root tests cases]

proc coverage {name} {
    set code [catch {exec python3 $::post [file join $::cases coverage_$name.txt] 2>@1} output]
    return [list $code $output]
}

# COVERAGE in GHz against the band 2.34 to 2.53 GHz
foreach {name low high hole} {
    overlap 2.30 2.60 0
    reversed 2.30 2.60 0
    gap_middle 2.32 2.60 20
    gap_low 2.36 2.60 20
    gap_high 2.30 2.50 30
} {
    lassign [coverage $name] code output
    if {$code || [catch {lmap f {f_low_ghz f_high_ghz hole_mhz} {printed $output $f}} got]} {
        check "coverage $name" 0 "exit $code: [string range $output 0 200]"
        continue
    }
    lassign $got f_low f_high f_hole
    check "coverage $name" [expr {abs($f_low - $low) < 1e-6 && abs($f_high - $high) < 1e-6 && abs($f_hole - $hole) < 1e-6}] \
        "printed $got, expected $low $high $hole"
}
foreach {name pattern} {garbled {garbled line 2} empty {empty frequency list}} {
    lassign [coverage $name] code output
    check "coverage $name list fails" [expr {$code && [regexp -line "^error: .*$pattern" $output]}] \
        "exit $code: [string range $output 0 200]"
}

# SLOPE SIGN over VCTRL
set code [catch {exec python3 -c "import sys; sys.path.insert(0, '[file join $root bench]'); import coverage as c
for f in (\[2.50, 2.48, 2.45, 2.41\], \[2.41, 2.45, 2.48, 2.50\], \[2.48, 2.50, 2.45, 2.41\], \[2.50, 2.48, 2.45, 2.46\]):
    print(*c.slope(f))" 2>@1} slopes]
check "coverage slope: falling, rising, a reversal at the first and at the last step" \
    [expr {!$code && [string map {\n |} $slopes] eq "-1 0|1 0|0 1|0 1"}] "found $slopes"
