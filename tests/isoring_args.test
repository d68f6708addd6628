# layout/isoring.tcl refuses missing and bad arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder isoring_args]
set inner [file join $root build gds pair_n.gds]
set out [file join $dir out.gds]

set garbled [file join $dir garbled.gds]
set fh [open $garbled w]
puts $fh "not a GDS stream"
close $fh

set cases [list \
    [list "-name t -inner pair_n -inner_gds $garbled -gds $out" "argument -inner: no cell pair_n"] \
    [list "-name t -inner pair_n -gds $out" "missing argument -inner_gds"] \
    [list "-name t -inner_gds $inner -gds $out" "missing argument -inner"] \
    [list "-name t -inner pair_n -inner_gds $dir/none.gds -gds $out" "argument -inner_gds: cannot read"] \
    [list "-name t -inner pair_x -inner_gds $inner -gds $out" "argument -inner: no cell pair_x"] \
    [list "-name t -inner pair_n -inner_gds $inner -gds $out -rows 2" "unknown argument -rows"] \
]
foreach case $cases {
    lassign $case args words
    lassign [magic_run $dir layout/isoring.tcl "isoring::main $args"] code output
    check "isoring_args $words" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $out]}] \
        "exit $code, output [string range $output end-200 end]"
}
