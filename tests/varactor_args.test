# layout/varactor.tcl refuses missing, garbled and out-of-rule arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder varactor_args]
set good {-name t -w 1 -l 0.5 -nf 12 -rows 2}

set cases {
    {-w 0.595 "argument -w is 0.595, below"}
    {-l 0.125 "argument -l is 0.125, below"}
    {-l 10.005 "argument -l is 10.005, above"}
    {-nf 0 "argument -nf is 0, below"}
    {-nf 10 "argument -nf is 10, which does not split"}
    {-rows 9 "argument -rows is 9, above"}
    {-w wide "argument -w must be a number"}
    {-nf - "missing argument -nf"}
}
set index 0
foreach case $cases {
    lassign $case key value words
    set gds [file join $dir v$index.gds]
    lassign [magic_run $dir layout/varactor.tcl "varactor::main [with $good $key $value] -gds $gds"] code output
    check "varactor_args $key $value" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}

lassign [magic_run $dir layout/varactor.tcl "varactor::main $good -type nmos -gds $dir/x.gds"] code output
check "varactor_args no type argument" \
    [expr {$code == 1 && [string first "unknown argument -type" $output] >= 0}] "exit $code"
