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

# ROW PLANS (tclsh): nets of every diffusion region and gate
source [file join $root layout pair.tcl]
set upright [pair::plan [pair::roles 1 1] $pair::cross 4]
check "pair_plan one-finger units share diffusion" \
    [expr {[dict get $upright regions] eq {S OUTP S OUTN S OUTP S}
        && [dict get $upright gates] eq {S OUTN OUTP OUTP OUTN S}}] $upright
set mirrored [pair::plan [pair::roles 1 0] $pair::cross 4]
check "pair_plan mirrored row swaps the drains" \
    [expr {[dict get $mirrored regions] eq {S OUTN S OUTP S OUTN S}}] $mirrored
set two [pair::plan [pair::roles 2 1] $pair::cross 8]
check "pair_plan two-finger units leave the dummies shorted" \
    [expr {[dict get $two regions] eq {S S OUTP S OUTN S OUTN S OUTP S S}}] $two
check "pair_dummies off on each drain for odd units" \
    [expr {[pair::dummies 4 2 $pair::cross] eq {OUTP 2 OUTN 2}}] [pair::dummies 4 2 $pair::cross]
check "pair_dummies none for even units" [expr {![dict size [pair::dummies 8 2 $pair::cross]]}] \
    [pair::dummies 8 2 $pair::cross]

# sides with their own sources cannot meet on one diffusion
set apart {A {drain X gate Y source SA} B {drain Y gate X source SB} D {tie SA} body B ports {X Y SA}}
set failed [catch {pair::plan [pair::roles 1 1] $apart 4} message]
check "pair_plan refuses a split that cannot share" \
    [expr {$failed && [string first "argument -nf is 4" $message] >= 0}] $message
