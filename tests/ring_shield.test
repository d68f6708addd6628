# layout/checks/ring_shield.drc on small isolated-well cases.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder ring_shield]
lassign [magic_run $dir tests/cases/ring_cases.tcl "ring_cases::write $dir"] code output
if {$code} {
    check "ring_shield cases drawn" 0 [string range $output end-300 end]
    return
}

# case: {gds expected-exit counter-that-must-be-nonzero}
set cases {
    closed        0 {}
    open_side     1 ring.open
    uncontacted   1 ring.side_uncontacted
    nbl_short     1 ring.uncovered
    nbl_hole_only 1 ring.short_under_ring
    no_ring       1 ring.open
}
foreach {name expected counter} $cases {
    lassign [ring_deck [file join $dir $name.gds] [file join $dir $name.txt]] code text
    set ok [expr {$code == $expected}]
    if {$counter ne ""} {
        set ok [expr {$ok && [regexp -line "^$counter (\[1-9\]\[0-9\]*)$" $text]}]
    } else {
        set ok [expr {$ok && [regexp -line {^isolated_wells 1$} $text]}]
    }
    check "ring_shield $name" $ok "exit $code, report: $text"
}

lassign [ring_deck [file join $dir missing.gds] [file join $dir missing.txt]] code text
check "ring_shield missing gds fails" [expr {$code != 0 && $text eq ""}] "exit $code"
