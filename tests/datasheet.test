source [file join [file dirname [info script]] lib.tcl]

set script [file join $root bench datasheet.py]
set cases [file join $root tests cases datasheet]
set folder [run_folder datasheet]

# A scratch project holding the case configuration, one run record and a datasheet with an empty region.
proc datasheet {kind {cell amp} {record ""} {pending ""}} {
    set dir [file join $::folder $kind]
    file mkdir [file join $dir signoff] [file join $dir doc runs]
    file copy -force [file join $::cases case.toml] [file join $dir signoff case.toml]
    if {$record eq ""} {
        set record $kind
    }
    if {$kind ne "missing_record"} {
        file copy -force [file join $::cases $record.csv] [file join $dir doc runs case.csv]
    }
    if {$pending ne ""} {
        set out [open [file join $dir signoff pending] w]
        puts $out $pending
        close $out
    }
    set out [open [file join $dir doc sheet.md] w]
    puts -nonewline $out "<!-- figures case $cell -->\nold\n<!-- end figures -->\n"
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

# Failure text on one line, as tests/run reads a line a case.
proc one_line {text} {
    return [string map {"\n" " | "} $text]
}

set in [open [file join $cases good.md]]
set expected [read $in]
close $in

# GOOD RECORDS: the table written out by hand for good.csv, with the worst
# sample and the value farther outside a two-sided limit in either order
foreach kind {good order_b} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind record gives the table written out for it" [expr {!$code && $text eq $expected}] \
        [one_line "exit $code: $output\n$text"]
}
foreach kind {two_sided_a two_sided_b} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind picks 0.2 V, 0.05 V under the least" \
        [expr {!$code && [string first "| bias (temp=125) | ≥ 0.25, ≤ 0.35 | V |  | 0.2 | missed |" $text] >= 0}] \
        [one_line "exit $code: $output\n$text"]
}

# BAD RECORDS
foreach {kind pattern} {
    missing_corner {row gain has no value at ss}
    missing_row {the run holds no value of row gain}
    garbled {line 3: garbled number '4x5.2'}
    nan {non-finite value nan}
    no_run_line {no '# run: ...' line}
    missing_record {missing run record doc/runs/case.csv}
} {
    lassign [datasheet $kind] code output text
    check "datasheet $kind is refused" [expr {$code == 1 && [string first $pattern $output] >= 0
        && [string first "old" $text] >= 0}] [one_line "exit $code: $output"]
}

# QUALIFIERS: a row at two temperatures names the temperature of the value shown
lassign [datasheet qualifiers hot] code output text
check "datasheet qualifiers name the value shown" \
    [expr {!$code && [string first "| leak | ≤ 10 | nA | 8 (temp=125) | 12 (temp=27) | missed |" $text] >= 0}] \
    [one_line "exit $code: $output\n$text"]

# CHECK, past a datasheet that fails: both faults are named
set dir [file join $folder check]
file mkdir [file join $dir signoff] [file join $dir doc runs]
file copy -force [file join $cases case.toml] [file join $dir signoff case.toml]
file copy -force [file join $cases good.csv] [file join $dir doc runs case.csv]
set out [open [file join $dir doc none.md] w]
puts $out "no region here"
close $out
set out [open [file join $dir doc stale.md] w]
puts -nonewline $out "<!-- figures case amp -->\nold\n<!-- end figures -->\n"
close $out
set here [pwd]
cd $dir
set code [catch {exec python3 $script check doc/none.md doc/stale.md 2>@1} output]
cd $here
check "datasheet check goes on past a datasheet that fails" [expr {$code
    && [string first "doc/none.md: no figures region" $output] >= 0
    && [string first "doc/stale.md: a figures region differs" $output] >= 0}] [one_line $output]

# RECORD, in a scratch repository: refused on a changed tree and on a run
# older than the last commit, and named by the commit otherwise
proc git_here {dir args} {
    exec git -C $dir -c user.name=datasheet-test -c user.email=datasheet-test@localhost {*}$args 2>@1
}
proc record_here {dir} {
    set here [pwd]
    cd $dir
    set code [catch {exec python3 $::script record case 2>@1} output]
    cd $here
    return [list $code $output]
}
set dir [file join $folder record]
file mkdir [file join $dir signoff] [file join $dir build signoff case spec]
file copy -force [file join $cases case.toml] [file join $dir signoff case.toml]
set out [open [file join $dir .gitignore] w]
puts $out "build/"
close $out
git_here $dir init -q
# never commit into the project's own repository
if {[file normalize [git_here $dir rev-parse --show-toplevel]] ne [file normalize $dir]} {
    error "no scratch repository in $dir"
}
git_here $dir add .
git_here $dir commit -q -m scratch
set commit [git_here $dir rev-parse --short HEAD]
set values [file join $dir build signoff case spec values.csv]
set in [open [file join $cases good.csv]]
gets $in
set body [read $in]
close $in
set out [open $values w]
puts -nonewline $out $body
close $out
set record [file join $dir doc runs case.csv]

file mtime $values [expr {[git_here $dir log -1 --format=%ct] - 60}]
lassign [record_here $dir] code output
check "datasheet record refuses a run older than the commit" \
    [expr {$code == 1 && [string first "is older than commit $commit" $output] >= 0 && ![file exists $record]}] \
    [one_line "exit $code: $output"]

file delete -force $record
file mtime $values [expr {[git_here $dir log -1 --format=%ct] + 60}]
set out [open [file join $dir signoff case.toml] a]
puts $out "# changed"
close $out
lassign [record_here $dir] code output
check "datasheet record refuses a changed tree" \
    [expr {$code == 1 && [string first "changes outside doc/" $output] >= 0 && ![file exists $record]}] \
    [one_line "exit $code: $output"]

git_here $dir checkout -q -- signoff/case.toml
lassign [record_here $dir] code output
set first ""
if {[file exists $record]} {
    set in [open $record]
    gets $in first
    close $in
}
check "datasheet record names the commit" \
    [expr {!$code && [string match "# run: signoff run signoff/case.toml on commit $commit (*)" $first]}] \
    [one_line "exit $code: $output, first line '$first'"]

# a row that the run lacks stands as not measured where signoff/pending holds it
lassign [datasheet pending_row amp missing_row "case:spec:ga*  not built yet"] code output text
check "datasheet a row on signoff/pending without a value shows as not measured" \
    [expr {!$code && [string first "| gain | ≥ 40 | dB |  |  | not measured, on signoff/pending |" $text] >= 0}] \
    [one_line "exit $code: $output $text"]
lassign [datasheet pending_other amp missing_row "case:spec:current  not met yet"] code output text
check "datasheet a pending row of another name does not excuse a missing row" \
    [expr {$code == 1 && [string first "no value of row gain" $output] >= 0}] [one_line "exit $code: $output"]
lassign [datasheet stretch_row amp missing_stretch] code output text
check "datasheet a stretch row without a value shows as not measured" \
    [expr {!$code && [string first "| current | ≤ 100 | uA |  |  | not measured (stretch) |" $text] >= 0}] \
    [one_line "exit $code: $output $text"]

# THE DATASHEETS against their run records
set sheets [list doc/primitives.md doc/vco.md]
set here [pwd]
cd $root
set code [catch {exec python3 $script check {*}$sheets 2>@1} output]
cd $here
check "datasheet every figures region of the datasheets follows its run record" [expr {!$code}] [one_line $output]
