source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder ring_shield]
lassign [magic_run $dir tests/cases/ring_cases.tcl "ring_cases::write $dir"] code output
if {$code} {
    check "ring_shield cases drawn" 0 [string range $output end-300 end]
    return
}

# case: {gds required-wells expected-exit counter-that-must-be-nonzero}
set cases {
    closed         1 0 {}
    open_side      1 1 ring.open
    uncontacted    1 1 ring.side_uncontacted
    nbl_short      1 1 ring.uncovered
    nbl_hole_only  1 1 ring.short_under_ring
    no_ring        1 1 ring.open
    ring_narrow    1 1 {ring.band_gap ring.width}
    ring_edge      1 0 {}
    no_nbl         1 1 wells.missing
    nbl_sliver     1 1 {ring.band_gap ring.width}
    nbl_overlap    1 0 {}
    nmos_on_ring   1 1 nmos.outside_hole
    nmos_near      1 1 active.near_ring
    tap_near       1 1 active.near_ring
    nmos_inside    1 0 {}
    nmos_substrate 1 0 {}
}
foreach {name wells expected counters} $cases {
    lassign [ring_deck [file join $dir $name.gds] [file join $dir $name.txt] wells=$wells] code text
    set ok [expr {$code == $expected && [regexp -line "^wells_required $wells$" $text]}]
    foreach counter $counters {
        set ok [expr {$ok && [regexp -line "^$counter (\[1-9\]\[0-9\]*)$" $text]}]
    }
    if {$counters eq ""} {
        set ok [expr {$ok && [regexp -line {^isolated_wells 1$} $text]}]
    }
    check "ring_shield $name" $ok "exit $code, report: $text"
}

# FAILURES BEFORE ANY REPORT
lassign [ring_deck [file join $dir missing.gds] [file join $dir missing.txt] wells=0] code text
check "ring_shield missing gds fails" [expr {$code != 0 && $text eq ""}] "exit $code"

set gds [file join $dir no_top.gds]
lassign [ring_deck $gds [file join $dir no_top.txt] wells=0] code text output
check "ring_shield gds without top cell fails" \
    [expr {$code != 0 && $text eq "" && [string first "no top cell in $gds" $output] >= 0}] \
    "exit $code, output: [string range $output 0 300]"

lassign [ring_deck [file join $dir closed.gds] [file join $dir no_count.txt]] code text output
check "ring_shield without a required well count fails" \
    [expr {$code != 0 && $text eq "" && [string match "*wells=N*" $output]}] \
    "exit $code, output: [string range $output 0 300]"
