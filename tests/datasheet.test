source [file join [file dirname [info script]] lib.tcl]

set script [file join $root bench datasheet.py]
set cases [file join $root tests cases datasheet]
set folder [run_folder datasheet]

# A scratch project holding the case configuration, one run record and a datasheet with an empty region.
proc datasheet {kind} {
    set dir [file join $::folder $kind]
    file mkdir [file join $dir signoff] [file join $dir doc runs]
    file copy -force [file join $::cases case.toml] [file join $dir signoff case.toml]
    if {$kind ne "missing_record"} {
        file copy -force [file join $::cases $kind.csv] [file join $dir doc runs case.csv]
    }
    set out [open [file join $dir doc sheet.md] w]
    puts -nonewline $out "<!-- figures case amp -->\nold\n<!-- end figures -->\n"
    close $out
    set here [pwd]
    cd $dir
    set code [catch {exec python3 $::script write doc/sheet.md 2>@1} output]
    cd $here
    set in [open [file join $dir doc sheet.md]]
    set text [read $in]
    close $in
    return [list $code $output $text]
}

set in [open [file join $cases good.md]]
set expected [read $in]
close $in

# GOOD RECORDS: the table written out by hand for good.csv, with the worst
# sample and the value farther outside a two-sided limit in either order
foreach kind {good order_b} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind record gives the table written out for it" [expr {!$code && $text eq $expected}] \
        "exit $code: $output\n$text"
}
foreach kind {two_sided_a two_sided_b} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind picks 0.2 V, 0.05 V under the least" \
        [expr {!$code && [string first "| bias (temp=125) | ≥ 0.25, ≤ 0.35 | V |  | 0.2 | missed |" $text] >= 0}] \
        "exit $code: $output\n$text"
}

# BAD RECORDS
foreach {kind pattern} {
    missing_corner {row gain has no value at ss}
    missing_row {the run holds no value of row current}
    garbled {line 3: garbled number '4x5.2'}
    nan {non-finite value nan}
    no_run_line {no '# run: ...' line}
    missing_record {missing run record doc/runs/case.csv}
} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind is refused" [expr {$code == 1 && [string first $pattern $output] >= 0
        && [string first "old" $text] >= 0}] "exit $code: $output"
}

# THE DATASHEETS against their run records
set sheets [list doc/primitives.md doc/vco.md]
set here [pwd]
cd $root
set code [catch {exec python3 $script check {*}$sheets 2>@1} output]
cd $here
check "datasheet every figures region of the datasheets follows its run record" [expr {!$code}] $output
