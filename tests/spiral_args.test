# layout/spiral.tcl refuses missing, garbled and out-of-rule arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder spiral_args]
set good {-name t -n 6 -w 10 -s 5 -d_out 360}

set cases {
    {-n 1 "argument -n is 1, below"}
    {-n 13 "argument -n is 13, above"}
    {-w 1.995 "argument -w is 1.995, below"}
    {-w 30.005 "argument -w is 30.005, above"}
    {-s 1.995 "argument -s is 1.995, below"}
    {-d_out 19.99 "argument -d_out is 19.99, below"}
    {-d_out 1000.01 "argument -d_out is 1000.01, above"}
    {-n 6.0 "argument -n must be a whole number"}
    {-w 10um "argument -w must be a number"}
    {-s - "missing argument -s"}
    {-w 10.003 "off the 5 nm grid"}
    {-d_out 120 "d_out is too small for 6 turns"}
    {-n 5 "argument -n is 5, odd"}
}
set index 0
foreach case $cases {
    lassign $case key value words
    set gds [file join $dir s$index.gds]
    lassign [magic_run $dir layout/spiral.tcl "spiral::main [with $good $key $value] -gds $gds"] code output
    check "spiral_args $key $value" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}
