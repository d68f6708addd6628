source [file join [file dirname [info script]] lib.tcl]
source [file join $root sizing sizes.tcl]
foreach generator {pair varactor swcap bank corebias} {
    source [file join $root layout $generator.tcl]
}

set dir [run_folder floor]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set decks [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc]

# LEAST FINGER WIDTHS
# {generator cell arguments {finger-width spec ...}}: each finger width at
# the least that its spec takes, the other arguments as built
set cells [list \
    pair pair_n [sized pair_n] [list w $pair::spec] \
    pair pair_p [sized pair_p] [list w $pair::spec] \
    varactor varactor [sized varactor type] [list w $varactor::spec] \
    swcap swcap [sized swcap] [list w $swcap::spec] \
    bank bank4 [concat [sized bank4] [prefixed unit_ [sized swcap]]] \
        [list w $bank::spec unit_w [dict create unit_w [dict get $swcap::spec w]]] \
    corebias corebias [sized corebias] [list w $corebias::spec n_w $corebias::spec p_w $corebias::spec] \
]

set drawn {}
foreach {generator cell argv widths} $cells {
    set least $argv
    set floors {}
    foreach {key spec} $widths {
        set floor [lindex [dict get $spec $key] 1]
        set least [with $least -$key $floor]
        lappend floors -$key $floor
    }
    set base [concat -name t $least -gds none]

    # just below the floor is refused, each width on its own
    foreach {key floor} $floors {
        set below [format %.3f [expr {$floor - 0.005}]]
        set failed [catch {${generator}::options [with $base $key $below]} message]
        check "floor $cell $key $below refused" \
            [expr {$failed && [string first "argument $key is $below, below" $message] >= 0}] $message
    }
    set failed [catch {${generator}::options $base} message]
    check "floor $cell [join $floors { }] taken" [expr {!$failed}] $message
    if {!$failed} {
        lappend drawn $generator ${cell}_least $least
        dict set widths_of ${cell}_least $floors
    }
}

# COREBIAS AT THE LEAST OF EVERY ARGUMENT, odd and even strings alike
set least [sized corebias]
dict for {key rule} $corebias::spec {
    if {[lindex $rule 0] in {int real}} {
        set least [with $least -$key [lindex $rule 1]]
    }
}
set failed [catch {corebias::options [concat -name t $least -gds none]} message]
check "floor corebias at the least of every argument taken" [expr {!$failed}] $message
if {!$failed} {
    lappend drawn corebias corebias_every_least $least
    dict set widths_of corebias_every_least {every argument}
}

# DRAWN IN ONE SESSION, CHECKED AS ONE GDS
# Every cell is written by its generator, the GDS files are placed side by
# side in one top cell with EXTBlock added as the build adds it, and the
# kit's main and extra decks run on that at once.
proc drc_floor {dir drawn} {
    global python decks root
    lassign [magic_run $dir tests/cases/floor_cells.tcl "floor_cells::write $dir {$drawn}"] code output
    if {$code} {
        error "the cells were not drawn: [string range $output end-300 end]"
    }
    set sources [lmap {generator cell argv} $drawn {file join $dir $cell.gds}]
    set spans [exec $python [file join $root tests cases floor_merge.py] [file join $dir floor.gds] {*}$sources 2>@1]
    exec $python [file join $root layout post extblock.py] [file join $dir floor.gds] [file join $dir checked.gds] 2>@1

    set runs [list main [file join $decks ihp-sg13g2.drc] "tables 'main' completed" \
        extra [file join $decks rule_decks sg13g2_maximal.drc] "maximum ruleSet completed"]
    set channels {}
    foreach {run deck finished} $runs {
        set command [list klayout -b -r $deck -rd input=[file join $dir checked.gds] -rd topcell=floor \
            -rd report=[file join $dir $run.lyrdb] -rd log=[file join $dir $run.log] \
            -rd run_mode=flat -rd threads=1 -rd no_recommended=false]
        lappend channels $run [open |[concat $command 2>@1] r]
    }
    set found {}
    foreach {run deck finished} $runs {
        set channel [dict get $channels $run]
        set text [read $channel]
        if {[catch {close $channel} why] || [string first $finished $text] < 0} {
            error "the kit's $run deck did not finish: [string range $text end-300 end] $why"
        }
        set in [open [file join $dir $run.lyrdb]]
        set report [read $in]
        close $in
        dict set found $run $report
    }
    return [list $spans $found]
}

if {[catch {drc_floor $dir $drawn} result]} {
    regsub -all {\s+} $result " " result
    foreach {generator cell argv} $drawn {
        check "floor $cell clean in the kit's DRC" 0 $result
    }
    return
}
lassign $result spans reports

# VERDICTS
# the rules of the floor's own reasons must be among those that the decks ran
set rules {}
dict for {run report} $reports {
    lappend rules {*}[regexp -all -inline {<name>[^<]+</name>} $report]
}
set missing [lmap rule {M1.b M2.b M1.d M2.d} {
    expr {"<name>$rule</name>" in $rules ? [continue] : $rule}
}]
check "floor kit decks ran M1.b, M2.b, M1.d and M2.d" [expr {![llength $missing]}] "missing $missing"

# every violation is laid to the cell whose span holds its first point
set violations [dict create]
dict for {run report} $reports {
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $report] {
        regexp {<category>'?([^<']+)'?</category>} $item - rule
        set x ""
        regexp {\((-?[0-9.e+-]+),} $item - x
        set owner outside
        foreach {- cell x1 x2} [regexp -all -inline -line {^span (\S+) (\S+) (\S+)$} $spans] {
            if {$x ne "" && $x >= $x1 - 1 && $x <= $x2 + 1} {
                set owner $cell
            }
        }
        dict lappend violations $owner $rule
    }
}
foreach {generator cell argv} $drawn {
    set rules [lsort -unique [expr {[dict exists $violations $cell] ? [dict get $violations $cell] : {}}]]
    set count [expr {[dict exists $violations $cell] ? [llength [dict get $violations $cell]] : 0}]
    check "floor $cell at [join [dict get $widths_of $cell] { }] clean in the kit's DRC" \
        [expr {$count == 0}] "$count violations of [join $rules {, }]"
}
check "floor no violation outside the cells" [expr {![dict exists $violations outside]}] \
    [expr {[dict exists $violations outside] ? [dict get $violations outside] : ""}]
