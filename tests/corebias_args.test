# layout/corebias.tcl refuses missing, garbled and out-of-rule arguments.
source [file join [file dirname [info script]] lib.tcl]

set dir [run_folder corebias_args]
set good [list -name corebias_t -w 1 -l 0.5 -src 80 -ref 4 -bias 1 -rb_l 20 -rb_nx 3 \
    -n_w 2 -n_l 0.5 -p_w 4 -p_l 0.5 -rh_l 12.5 -r1 3 -r2 8 -r3 6 -r4 4]

# case: {argument new-value expected-words}
set cases {
    {-w 0.995 "argument -w is 0.995, below"}
    {-w 20.005 "argument -w is 20.005, above"}
    {-l 0.125 "argument -l is 0.125, below"}
    {-l 10.005 "argument -l is 10.005, above"}
    {-src 0 "argument -src is 0, below"}
    {-src 264 "argument -src is 264, above"}
    {-src 84 "argument -src is 84, not a multiple of 8"}
    {-ref 2 "argument -ref is 2, below"}
    {-ref 68 "argument -ref is 68, above"}
    {-ref 6 "argument -ref is 6, not a multiple of 4"}
    {-bias 2 "argument -bias is 2, above"}
    {-bias 0 "argument -bias is 0, below"}
    {-rb_l 1.995 "argument -rb_l is 1.995, below"}
    {-rb_nx 0 "argument -rb_nx is 0, below"}
    {-rb_nx 33 "argument -rb_nx is 33, above"}
    {-n_w 0.995 "argument -n_w is 0.995, below"}
    {-n_l 0.125 "argument -n_l is 0.125, below"}
    {-p_w 10.005 "argument -p_w is 10.005, above"}
    {-p_l 10.005 "argument -p_l is 10.005, above"}
    {-rh_l 100.005 "argument -rh_l is 100.005, above"}
    {-r1 0 "argument -r1 is 0, below"}
    {-r4 33 "argument -r4 is 33, above"}
    {-w 1um "argument -w must be a number"}
    {-r2 2.0 "argument -r2 must be a whole number"}
    {-src - "missing argument -src"}
    {-r3 - "missing argument -r3"}
    {-name "" "argument -name is empty"}
}

set index 0
foreach case $cases {
    lassign $case key value words
    set gds [file join $dir refused$index.gds]
    lassign [magic_run $dir layout/corebias.tcl "corebias::main [with $good $key $value] -gds $gds"] code output
    check "corebias_args $key $value" \
        [expr {$code == 1 && [string first $words $output] >= 0 && ![file exists $gds]}] \
        "exit $code, output [string range $output end-200 end]"
    incr index
}

set gds [file join $dir unknown.gds]
lassign [magic_run $dir layout/corebias.tcl "corebias::main $good -rows 2 -gds $gds"] code output
check "corebias_args unknown argument" \
    [expr {$code == 1 && [string first "unknown argument -rows" $output] >= 0 && ![file exists $gds]}] "exit $code"

# the least sizes are drawn, odd and even strings alike
set least [list -name corebias_t -w 1 -l 0.13 -src 8 -ref 4 -bias 1 -rb_l 2 -rb_nx 1 \
    -n_w 1 -n_l 0.13 -p_w 1 -p_l 0.13 -rh_l 2 -r1 1 -r2 1 -r3 1 -r4 1]
set gds [file join $dir least.gds]
lassign [magic_run $dir layout/corebias.tcl "corebias::main $least -gds $gds"] code output
check "corebias_args least sizes drawn" [expr {$code == 0 && [file exists $gds] && [file size $gds] > 0}] \
    "exit $code, output [string range $output end-200 end]"

# MIRROR ROWS (tclsh): M10 at the centre of each row, no off dummies
source [file join $root layout corebias.tcl]
set nets [corebias::mirror_nets 80 4]
set roles [pair::row_roles {nf 84 rows 2} $nets 0]
check "corebias_mirror M10 at the row centre" \
    [expr {[llength $roles] == 44 && [lsearch -all $roles B] eq {21 22}}] $roles
set plan [pair::plan $roles $nets 84]
check "corebias_mirror shares one diffusion" \
    [expr {[lindex [dict get $plan regions] 0] eq "VDD" && [lindex [dict get $plan regions] end] eq "VDD"
        && [lsearch -all [dict get $plan regions] VG] eq {22}}] [dict get $plan regions]
check "corebias_mirror no off dummies" [expr {![dict size [pair::dummies 84 2 $nets]]}] \
    [pair::dummies 84 2 $nets]

# odd runs of M9 leave off dummies on VT at the row ends, which the
# schematic does not hold; an odd run of M10 cannot share the diffusion
set odd [corebias::mirror_nets 12 4]
check "corebias_mirror odd M9 runs leave off dummies" \
    [expr {[pair::dummies 16 2 $odd] eq {VT 4}}] [pair::dummies 16 2 $odd]
set odd [corebias::mirror_nets 16 2]
set failed [catch {pair::plan [pair::row_roles {nf 18 rows 2} $odd 0] $odd 18} message]
check "corebias_mirror refuses an odd M10 run" \
    [expr {$failed && [string first "the row pattern A 4 B 1 A 4" $message] >= 0}] $message
