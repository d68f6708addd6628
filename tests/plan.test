source [file join [file dirname [info script]] lib.tcl]
source [file join $root layout corebias.tcl]

# PAIR ROWS: nets of every diffusion region and gate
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

# MIRROR ROWS: M10 at the centre of each row, no off dummies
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
