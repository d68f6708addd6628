# layout/swcap.tcl and layout/bank.tcl refuse missing, garbled and out-of-rule arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder swcap_args]
set unit {-cap 4.3 -w 2 -l 0.13 -nf 7 -rl 8 -rnx 4}
set bank {-w 1 -l 0.13 -nf 1}

# case: {argument new-value expected-words}
set unit_cases {
    {-cap 1.995 "argument -cap is 1.995, below"}
    {-cap 30.005 "argument -cap is 30.005, above"}
    {-w 0.595 "argument -w is 0.595, below"}
    {-w 10.005 "argument -w is 10.005, above"}
    {-l 0.125 "argument -l is 0.125, below"}
    {-l 1.005 "argument -l is 1.005, above"}
    {-nf 0 "argument -nf is 0, below"}
    {-nf 33 "argument -nf is 33, above"}
    {-rl 1.995 "argument -rl is 1.995, below"}
    {-rl 100.005 "argument -rl is 100.005, above"}
    {-rnx 1 "argument -rnx is 1, below"}
    {-rnx 34 "argument -rnx is 34, above"}
    {-rnx 7 "argument -rnx is 7, not even"}
    {-nf 6 "argument -nf is 6, not odd"}
    {-cap 4.3pF "argument -cap must be a number"}
    {-nf 5.0 "argument -nf must be a whole number"}
    {-cap - "missing argument -cap"}
    {-rnx - "missing argument -rnx"}
}
set index 0
foreach case $unit_cases {
    lassign $case key value words
    set gds [file join $dir unit$index.gds]
    lassign [magic_run $dir layout/swcap.tcl "swcap::main -name t [with $unit $key $value] -gds $gds"] code output
    check "swcap_args $key $value" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}

# the bank checks its own arguments and hands the unit's to swcap.tcl
set unit_args [string map {-cap -unit_cap -w -unit_w -l -unit_l -nf -unit_nf -rl -unit_rl -rnx -unit_rnx} $unit]
set bank_cases [list \
    [list "[with $bank -w 0.595] $unit_args" "argument -w is 0.595, below"] \
    [list "[with $bank -l 2.005] $unit_args" "argument -l is 2.005, above"] \
    [list "[with $bank -nf 0] $unit_args" "argument -nf is 0, below"] \
    [list "[with $bank -nf x] $unit_args" "argument -nf must be a whole number"] \
    [list "[with $bank -w -] $unit_args" "missing argument -w"] \
    [list "$bank [with $unit_args -unit_rnx 7]" "argument -unit_rnx is 7, not even"] \
    [list "$bank [with $unit_args -unit_nf 4]" "argument -unit_nf is 4, not odd"] \
    [list "$bank [with $unit_args -unit_cap -]" "missing argument -unit_cap"] \
    [list "$bank $unit_args -rows 2" "unknown argument -rows"] \
]
foreach case $bank_cases {
    lassign $case args words
    set gds [file join $dir bank$index.gds]
    lassign [magic_run $dir layout/bank.tcl "bank::main -name t $args -gds $gds"] code output
    check "bank_args $words" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}
