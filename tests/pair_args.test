# layout/pair.tcl refuses missing, garbled and out-of-rule arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder pair_args]
set good {-name pair_t -type nmos -w 1 -l 0.13 -nf 4 -rows 2}

# case: {changed-argument new-value expected-words}
set cases {
    {-w 0.595 "argument -w is 0.595, below"}
    {-w 20.005 "argument -w is 20.005, above"}
    {-l 0.125 "argument -l is 0.125, below"}
    {-l 10.005 "argument -l is 10.005, above"}
    {-nf 0 "argument -nf is 0, below"}
    {-nf 66 "argument -nf is 66, above"}
    {-nf 6 "argument -nf is 6, which does not split"}
    {-rows 0 "argument -rows is 0, below"}
    {-rows 9 "argument -rows is 9, above"}
    {-w 1um "argument -w must be a number"}
    {-nf 4.0 "argument -nf must be a whole number"}
    {-type nfet "argument -type must be one of"}
    {-w - "missing argument -w"}
    {-type - "missing argument -type"}
    {-name "" "argument -name is empty"}
}

set index 0
foreach case $cases {
    lassign $case key value words
    set args [with $good $key $value]
    set gds [file join $dir refused$index.gds]
    lassign [magic_run $dir layout/pair.tcl "pair::main $args -gds $gds"] code output
    check "pair_args $key $value" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}

lassign [magic_run $dir layout/pair.tcl "pair::main $good -foo 1 -gds $dir/x.gds"] code output
check "pair_args unknown argument" \
    [expr {$code == 1 && [string first "unknown argument -foo" $output] >= 0}] "exit $code"

lassign [magic_run $dir layout/pair.tcl "pair::main -name pair_t -type nmos -w"] code output
check "pair_args odd word count" \
    [expr {$code == 1 && [string first "pairs" $output] >= 0}] "exit $code"

# the least width and length are drawn
set gds [file join $dir least.gds]
lassign [magic_run $dir layout/pair.tcl "pair::main [with [with $good -w 0.6] -l 0.13] -gds $gds"] code output
check "pair_args least width drawn" [expr {$code == 0 && [file size $gds] > 0}] "exit $code"
