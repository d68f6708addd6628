source [file join [file dirname [info script]] lib.tcl]
source [file join $root sizing sizes.tcl]
source [file join $root sizing size.tcl]
source [file join $root tests cases size_checks.tcl]

set limits [size::limits [file join $root signoff vco.limits.toml]]

# Each named check of results against {check ok ...}.
proc expect {case results wanted} {
    foreach {name ok} $wanted {
        set found [lmap r $results {expr {[dict get $r check] eq $name ? $r : [continue]}}]
        if {[llength $found] != 1} {
            check "size $case: $name" 0 "[llength $found] results named $name"
            continue
        }
        set r [lindex $found 0]
        check "size $case: $name" [expr {[dict get $r ok] == $ok}] \
            "[dict get $r value] [dict get $r relation] [dict get $r bound] [dict get $r unit] read [expr {[dict get $r ok] ? "pass" : "fail"}]"
    }
}

# EQ. 6
foreach case $eq6_cases {
    lassign $case name gm ok
    expect $name [list [size::eq6 ss_cold most_loss [eq6_op $gm] $eq6_tank $size::eq6_margin]] [list eq6_most_loss $ok]
}

# CURRENT
foreach case $current_cases {
    lassign $case name supply ok
    set corebias [dict create vt {0.0 0.5 1.0} supply $supply head [lmap i $supply {expr {$i - 30e-6}}] rb 27000.0]
    set inputs [dict create limits $limits corebias [dict create ff_cold $corebias]]
    expect $name [list [size::current_check $inputs ff_cold]] [list core_current $ok]
}

# BUDGET
foreach case $budget_cases {
    lassign $case name c_high c_low wanted
    expect $name [size::budget_checks tt $budget_primitive {*}$budget_core $c_high $c_low] $wanted
}
foreach case $span_cases {
    lassign $case name c_min c_max ok
    set primitive [dict replace $budget_primitive c_min $c_min c_max $c_max]
    expect $name [size::budget_checks tt $primitive {*}$budget_core 1e-12 0.0] [list varactor_span $ok]
}

# STEADY STATE
foreach case $steady_cases {
    lassign $case name vpp fwd_n fwd_p powerup_n powerup_p wanted
    set state [dict create vpp $vpp fwd_n $fwd_n fwd_p $fwd_p op $steady_op g_p 1e-3]
    set results [list [size::amplitude_check ss_hot $state [size::limit $limits amplitude min] $size::amplitude_margin]]
    lappend results {*}[size::forward_checks $state $powerup_n $powerup_p $limits $size::vt_ripple]
    expect $name $results $wanted
}

# HOLD NODES
foreach case $hold_cases {
    lassign $case name r side wanted
    set corebias {}
    foreach corner $size::vco_corners {
        dict set corebias $corner [dict create r1 [expr {2 * $r}] r2 [expr {2 * $r}] r3 [expr {2 * $r}] r4 [expr {2 * $r}]]
    }
    set inputs [dict create limits $limits corebias $corebias]
    expect $name [size::hold_checks $inputs [dict create hold [dict create c1 $side c2 $side]]] $wanted
}

# SRF
foreach case $srf_cases {
    lassign $case name figures ok
    expect $name [list [size::srf_check $figures]] [list spiral_srf $ok]
}

# CHOICE OF PAIRS
foreach case $choice_cases {
    lassign $case name candidates passing pick
    set fake [list apply {{passing sizes} {
        set candidate [list [dict get $sizes pair_n nf] [dict get $sizes pair_n rows] \
            [dict get $sizes pair_p nf] [dict get $sizes pair_p rows]]
        return [list [dict create check fake corner tt value 0 relation >= bound 0 unit "" \
            ok [expr {$candidate in $passing}] text ""]]
    }} $passing]
    set chosen [lindex [size::first_passing $candidates $sizes $fake] 0]
    check "size choice: $name" [expr {$chosen eq $pick}] "picked '$chosen', expected '$pick'"
}

# WORST CODE AND VCTRL
foreach case $worst_cases {
    lassign $case name bank_g loss code point
    set inputs [dict create primitives [dict create tt [dict create bank_g [concat $bank_g [lrepeat 12 1e-6]] \
        var_c [lrepeat [llength $loss] 10e-15]]] varactor_loss [dict create tt $loss] \
        spiral [dict create 0.9 [dict create 27 [dict create g_l 0.45e-3]]]]
    set worst [dict get [size::tank_cases $inputs tt 0.9] most_loss]
    set vctrl [expr {1.2 * $point / ([llength $loss] - 1.0)}]
    check "size worst case: $name" [expr {[dict get $worst code] == $code && abs([dict get $worst vctrl] - $vctrl) < 1e-9}] \
        "code [dict get $worst code] at VCTRL [dict get $worst vctrl], expected code $code at $vctrl"
}

# GM/ID TABLE
set size::vgs_grid {0 0.01 0.005}
set size::fwd_grid {0 0.025 0.025}
set size::varactor_points 2
set cases [file join $root tests cases size_gmid]
if {[catch {size::device_table [file join $cases good]} table]} {
    check "size gm/Id table read" 0 $table
} else {
    check "size gm/Id table read" [expr {[dict get $table nmos 0.025 0.010 ids] == 6e-9
        && [dict get $table varactor 1 c] == 8e-15}] "nmos ids [dict get $table nmos 0.025 0.010 ids]"
}
foreach {name words} {
    missing "missing gm/Id table"
    empty "empty gm/Id table"
    header "garbled header"
    truncated "5 points, the sweep has 6"
    nan "'nan' is not a finite number"
    garbled "'1.0e-1x' is not a finite number"
    short_line "garbled line 6"
    off_grid "not on the sweep grid"
    varactor_missing "no value for varactor_c1"
    varactor_twice "varactor_c1 given more than once"
} {
    set code [catch {size::device_table [file join $cases $name]} message]
    check "size gm/Id table refused: $name" [expr {$code && [string first $words $message] >= 0}] \
        [expr {$code ? $message : "read without an error"}]
}
