source [file join [file dirname [info script]] lib.tcl]

set cells {pair_n pair_p pair_n_iso swcap bank4 varactor spiral corebias}
set cases [file join $root tests cases]
set built [file join $root build shapes]

# BUILT AGAINST COMMITTED
foreach cell $cells {
    if {[catch {shape_check [file join $built $cell.shape] [file join $cases $cell.shape]} differences]} {
        check "shape $cell" 0 $differences
        continue
    }
    check "shape $cell" [expr {![llength $differences]}] \
        "[join $differences {; }]; where the generator change is meant, run make shape-records"
}
foreach path [glob -nocomplain -directory $cases *.shape] {
    set cell [file rootname [file tail $path]]
    check "shape $cell is a cell of the build" [expr {$cell in $cells}] "$path has no cell in the list"
}

# REFUSALS
# Records one grid step off the committed pair_n, written as the generator writes them.
proc write_record {path record} {
    set out [open $path w]
    puts $out "cell [dict get $record cell]"
    puts $out "box [dict get $record box]"
    puts $out "area [dict get $record area]"
    dict for {name pin} [dict get $record pins] {
        puts $out "pin $name $pin"
    }
    close $out
    return $path
}

set dir [run_folder shape]
set committed [file join $cases pair_n.shape]
set base [shape_read $committed]
set pin [lindex [dict keys [dict get $base pins]] end]
lassign [dict get $base pins $pin] layer x y
set moved $base
dict set moved pins $pin [list $layer [format %.3f [expr {$x + 0.005}]] $y]
set differences [shape_check [write_record [file join $dir moved.shape] $moved] $committed]
check "shape pin moved by one grid step fails" \
    [expr {[llength $differences] == 1 && [string match "pin $pin *" [lindex $differences 0]]}] $differences

set wider $base
lassign [dict get $base box] x1 y1 x2 y2
dict set wider box [list $x1 $y1 [format %.3f [expr {$x2 + 0.005}]] $y2]
dict set wider area [format %.6f [expr {($x2 + 0.005 - $x1) * ($y2 - $y1)}]]
set differences [shape_check [write_record [file join $dir wider.shape] $wider] $committed]
check "shape box wider by one grid step fails" [expr {[llength $differences] == 2}] $differences

set other $base
dict set other pins $pin [list metal3 $x $y]
set differences [shape_check [write_record [file join $dir layer.shape] $other] $committed]
check "shape pin on another layer fails" [expr {[llength $differences] == 1}] $differences

set same [shape_check [write_record [file join $dir same.shape] $base] $committed]
check "shape record written again passes" [expr {![llength $same]}] $same

set failed [catch {shape_check [file join $dir none.shape] $committed} why]
check "shape missing record fails" [expr {$failed && [string match "no shape record *" $why]}] $why

# case: {file words-of-the-refusal}
foreach {name words} {
    shape_garbled.txt "unreadable line"
    shape_truncated.txt "holds no pin"
    shape_area.txt "is not that of the box"
    shape_twice.txt "unreadable line"
    shape_empty.txt "holds no cell line"
    shape_nan.txt "unreadable line"
} {
    set failed [catch {shape_check [file join $cases $name] $committed} why]
    check "shape $name fails" [expr {$failed && [string first $words $why] >= 0}] $why
}
