source [file join [file dirname [info script]] lib.tcl]
source [file join $root model segments.tcl]
set cases [file join $root tests cases]
source [file join $cases segments_square.tcl]

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

proc refused {name script words} {
    set code [catch {uplevel 1 $script} message]
    check "segments $name" [expr {$code == 1 && [string first $words $message] >= 0}] "got: $message"
}

# ONE STRAIGHT SEGMENT
# Grover's bar, 200 um long, W 10 um, T 3 um: 2l / (w + t) = 30.769,
# ln = 3.42654, + 0.50049 + 13 / 600 = 3.94870; L = 2e-7 x 200e-6 x 3.94870
# = 0.157947 nH
set matrix [segments::inductances {{bar TopMetal2 0 0 200 0 10 a b}}]
check "segments straight segment against Grover" [near [lindex $matrix 0 0] 0.157947e-9 0.01] \
    "[expr {[lindex $matrix 0 0] * 1e9}] nH against 0.157947 nH"

# TWO PARALLEL SEGMENTS
# 200 um long, 15 um apart, W 10 um on one layer: Grover's filaments at the
# geometric mean distance of two strips side by side, r = (10 / 15)^2 =
# 0.44444, ln(d / gmd) = r/12 + r^2/60 + r^3/168 + r^4/360 + r^5/660 =
# 0.041019, gmd = 14.3976 um; l / gmd = 13.8912, M = 2e-7 x 200e-6 x
# (ln(13.8912 + sqrt(1 + 13.8912^2)) - sqrt(1 + 1/13.8912^2) + 1/13.8912)
# = 2e-7 x 200e-6 x 2.39509 = 0.0958036 nH
set pair {{a TopMetal2 0 0 200 0 10 n1 n2} {b TopMetal2 0 15 200 15 10 n3 n4}}
set matrix [segments::inductances $pair]
check "segments parallel pair against Grover" [near [lindex $matrix 0 1] 0.0958036e-9 0.01] \
    "[expr {[lindex $matrix 0 1] * 1e9}] nH against 0.0958036 nH"
set matrix [segments::inductances {{a TopMetal2 0 0 200 0 10 n1 n2} {b TopMetal2 215 15 215 215 10 n3 n4}}]
check "segments pair at 90 degrees has no mutual" [expr {[lindex $matrix 0 1] == 0.0}] "M [lindex $matrix 0 1]"

# TWO-TURN SQUARE
# against the current sheet with Mohan's square coefficients (1.27, 2.07,
# 0.18, 0.13): 1.5092 nH
set winding [segments::check_winding $square]
set matrix [segments::inductances $winding]
set partial [segments::path_inductance $winding $matrix]
set sheet [inductor::current_sheet 2 200 150 {1.27 2.07 0.18 0.13}]
check "segments square winding against the current sheet" [near $partial $sheet 0.15] \
    "partial [expr {$partial * 1e9}] nH, current sheet [expr {$sheet * 1e9}] nH"
puts "note segments square winding: partial [format %.4f [expr {$partial * 1e9}]] nH, current sheet [format %.4f [expr {$sheet * 1e9}]] nH"

# Every capacitance twice: the SRF falls by sqrt(2).
set names [lmap segment $winding {lindex $segment 0}]
lappend names LA LB LC
set capacitors [segments::read_extraction [file join $cases segments_square.spice] $names]
set doubled [lmap capacitor $capacitors {lreplace $capacitor 2 2 [expr {2.0 * [lindex $capacitor 2]}]}]
set segments::sweep {2e9 40e9 381}
set srf {}
foreach {tag list} [list single $capacitors double $doubled] {
    set written [segments::netlist $winding $matrix [segments::pieces $winding $list] \
        [dict create substrate {} title "square winding, capacitance $tag"]]
    if {[catch {segments::run [run_folder segments_square_$tag] segments.spice [dict get $written text] \
            "segments cs=1" "segments cs=0"} figures]} {
        lappend srf 0.0
        puts "note segments square $tag: $figures"
    } else {
        lappend srf [dict get $figures srf_diff]
    }
}
lassign $srf once twice
check "segments twice the capacitance lowers the SRF by sqrt 2" \
    [expr {$twice > 0 && [near [expr {$once / $twice}] [expr {sqrt(2.0)}] 0.05]}] \
    "SRF [expr {$once / 1e9}] GHz, doubled [expr {$twice / 1e9}] GHz"
puts "note segments square SRF [format %.3f [expr {$once / 1e9}]] GHz, doubled [format %.3f [expr {$twice / 1e9}]] GHz"

# REFUSALS
refused "broken segment" {segments::check_winding $square_broken} "the winding is broken at node n5"
refused "winding apart" {segments::check_winding $square_apart} "the winding is broken"
refused "missing extraction" {segments::read_extraction [file join $cases segments_none.spice] $names} "no extraction at"
refused "garbled extraction" {segments::read_extraction [file join $cases segments_square_garbled.spice] $names} \
    "'forty' is no capacitance"
refused "extraction without title" {segments::read_extraction [file join $cases segments_square_untitled.spice] $names} \
    "lacks ext2spice's title line"
refused "piece without a label" {segments::read_extraction [file join $cases segments_square_stranger.spice] $names} \
    "carries no label"
refused "segment off 45 degrees" {segments::check_winding {{a TopMetal2 0 0 10 20 10 la lb}}} \
    "neither 0, 45 nor 90 degrees"

# LIMITS
# the split against the whole, 0.2%
check "segments split 0.19% over the whole passes" [expr {![catch {segments::check_split 100e-15 100.19e-15}]}] ""
refused "split 0.21% over the whole" {segments::check_split 100e-15 100.21e-15} "past 0.2%"
refused "split 0.21% under the whole" {segments::check_split 100e-15 99.79e-15} "past 0.2%"

# L_eff and SRF within 10%, the capacitance at most 3 fF above
set lumped {l_2p44 10e-9 srf_diff 5e9 srf_single 4e9 c_eff 60e-15}
foreach {name key value words} {
    "L_eff 9.99% over" l_2p44 10.999e-9 ""
    "L_eff 10.01% over" l_2p44 11.001e-9 "L_eff at 2.44 GHz +10.0%"
    "L_eff 10.01% under" l_2p44 8.999e-9 "L_eff at 2.44 GHz -10.0%"
    "differential SRF 9.99% under" srf_diff 4.5005e9 ""
    "differential SRF 10.01% under" srf_diff 4.4995e9 "differential SRF"
    "single-ended SRF 10.01% over" srf_single 4.4004e9 "single-ended SRF"
    "capacitance 2.99 fF above" c_eff 62.99e-15 ""
    "capacitance 3.01 fF above" c_eff 63.01e-15 "effective capacitance 3.01 fF above"
    "capacitance 10 fF below" c_eff 50e-15 ""
} {
    set reasons [segments::compare $lumped [dict replace $lumped $key $value]]
    if {$words eq ""} {
        check "segments compare $name passes" [expr {![llength $reasons]}] $reasons
    } else {
        check "segments compare $name is past" [expr {[llength $reasons] == 1 && [string first $words $reasons] >= 0}] $reasons
    }
}
refused "compare without a number" {segments::compare $lumped [dict replace $lumped c_eff nan]} "without a number for c_eff"

# Magic against the layer stack: area within 1%, fringe inside the hand
# bracket, sidewall above the facing walls alone
set hand {area 3.2413 fringe_low 20.912 fringe_high 38.003 sidewall_least 21.84}
set magic {area 3.2413 fringe 31.17 sidewall 33.0}
foreach {name key value pass} {
    "area 0.99% over" area 3.2734 1
    "area 1.01% over" area 3.2741 0
    "area 1.01% under" area 3.2085 0
    "fringe at the low end" fringe 20.913 1
    "fringe under the low end" fringe 20.911 0
    "fringe over the high end" fringe 38.004 0
    "sidewall under the facing walls" sidewall 21.83 0
} {
    set reasons [segments::stack_check [dict replace $magic $key $value] $hand]
    check "segments layer stack $name [expr {$pass ? "passes" : "fails"}]" [expr {$pass == ![llength $reasons]}] $reasons
}
refused "layer stack without a number" {segments::stack_check [dict replace $magic fringe nan] $hand} \
    "without a number for fringe"

# 45-DEGREE EDGES
# Two diagonal pieces 141.42 um long side by side, W 10 um and 5 um apart:
# 227.323 / 6.893 = 32.9788 aF/um gives 4.6639 fF, and each gives up
# 31.175 x (1 - (2/pi) atan(5 / 15.5)) = 24.9821 aF/um, 3.5330 fF. At 8.01
# um apart, past the sidehalo, nothing moves.
foreach {name gap coupling shielded} {"5 um" 5.0 4.6639e-15 3.5330e-15 "8.01 um" 8.01 0.0 0.0} {
    set shift [expr {(10.0 + $gap) / sqrt(2.0)}]
    set diagonal [list {a TopMetal2 0 0 100 100 10 n1 n2} \
        [list b TopMetal2 $shift [expr {-$shift}] [expr {100 + $shift}] [expr {100 - $shift}] 10 n3 n4]]
    set pieces [segments::diagonals $diagonal {ground {a 20e-15 b 20e-15} coupling {} dropped 0.0 stubs 0.0}]
    set added [dict get $pieces diagonal]
    set taken [expr {20e-15 - [dict get $pieces ground a]}]
    set ok [expr {$coupling == 0.0 ? $added == 0.0 && $taken == 0.0
        : [near $added $coupling 0.001] && [near $taken $shielded 0.001]}]
    check "segments diagonal pair $name apart" $ok "coupling $added, shielded $taken from each"
}

# THE DRAWN SPIRAL IN MAGIC
# The pick split into one net per segment: every piece labelled, the total
# to the substrate as the whole winding has it, and every TopVia2 at a
# joint of the two metals.
set gds [file join $root build gds spiral.gds]
set sizes_spiral [exec tclsh [file join $root sizing args.tcl] spiral]
if {![file readable $gds]} {
    check "segments split of the drawn spiral" 0 "no $gds (make layouts)"
} else {
    set dir [run_folder segments_split]
    lassign [magic_run $dir model/split.tcl "split::main -cell spiral -gds $gds $sizes_spiral -out $dir"] code output
    if {$code} {
        check "segments split of the drawn spiral" 0 [string range $output end-300 end]
    } else {
        set spec [dict create {*}$sizes_spiral]
        set geometry [spiral::geometry [dict get $spec -n] [dict get $spec -w] [dict get $spec -s] [dict get $spec -d_out]]
        if {[catch {
            set winding [segments::check_winding [segments::winding $geometry]]
            set names [lmap label [segments::labels $geometry $winding] {lindex $label 0}]
            set whole [segments::to_substrate [segments::read_extraction [file join $dir whole.spice] {LA LB LC}] {LA LB LC}]
            set split [segments::to_substrate [segments::read_extraction [file join $dir split.spice] $names] $names]
            segments::check_split $whole $split
        } change]} {
            check "segments split of the drawn spiral" 0 $change
        } else {
            check "segments split of the drawn spiral" 1 ""
            puts "note segments split of the drawn spiral: [format %.3f [expr {$whole * 1e15}]] fF whole,\
                [format %.3f [expr {$split * 1e15}]] fF split ([format %+.3f [expr {$change * 100.0}]]%)"
        }
        set landings [segments::landings $geometry $winding]
        check "segments every TopVia2 at a joint" \
            [expr {[tcl::mathop::+ {*}[dict values $landings]] == [llength [dict get $geometry vias]]}] $landings

        # The segmented netlist of the drawn spiral against the lumped model
        # within the bounds of doc/inductor.md.
        set out [run_folder segments_pick]
        if {[catch {segments::study [dict get $spec -n] [dict get $spec -w] [dict get $spec -s] [dict get $spec -d_out] \
                $dir $out tests/segments.test} result]} {
            check "segments drawn spiral agrees with the lumped model" 0 $result
        } else {
            check "segments drawn spiral agrees with the lumped model" [expr {![llength [dict get $result reasons]]}] \
                [join [dict get $result reasons] {; }]
            set lumped [dict get $result lumped]
            set segmented [dict get $result segmented]
            puts "note segments drawn spiral, lumped against segmented: C_eff [format %.2f [expr {[dict get $lumped c_eff] * 1e15}]]\
                against [format %.2f [expr {[dict get $segmented c_eff] * 1e15}]] fF, SRF [format %.3f [expr {[dict get $lumped srf_diff] / 1e9}]]\
                against [format %.3f [expr {[dict get $segmented srf_diff] / 1e9}]] GHz, L_eff [format %.3f [expr {[dict get $lumped l_2p44] * 1e9}]]\
                against [format %.3f [expr {[dict get $segmented l_2p44] * 1e9}]] nH"
        }
    }
}

# Magic's TopMetal2 figures on the test structures against the layer stack
set dir [run_folder segments_stack]
lassign [magic_run $dir model/split.tcl "split::stack -out $dir"] code output
if {$code} {
    check "segments Magic against the layer stack" 0 [string range $output end-300 end]
} elseif {[catch {segments::stack_report [file join $dir stack.spice]} report]} {
    check "segments Magic against the layer stack" 0 $report
} else {
    check "segments Magic against the layer stack" 1 ""
    check "segments Magic gives no coupling at 45 degrees" [regexp -line {^magic_diagonal = 0.0000$} $report] $report
    puts "note segments layer stack: [join [split $report \n] {, }]"
}

# BAND EDGES OVER THE SUBSTRATE FIGURES
# the nominal figure lies inside its spread, and the model's figures are
# as they were afterwards
set before [list $inductor::rho_sub $inductor::rho_sub_exponent $inductor::fringe]
set spread [segments::spread 6 10 5 360]
set inside 1
foreach line [split $spread \n] {
    if {[regexp {^c_ext_(\w+?)_ff = (\S+)$} $line -> tag nominal]} {
        regexp -line "^c_ext_${tag}_least_ff = (\\S+)" $spread -> least
        regexp -line "^c_ext_${tag}_most_ff = (\\S+)" $spread -> most
        if {$nominal < $least || $nominal > $most} {
            set inside 0
        }
    }
}
check "segments band edges inside their spread" [expr {$inside && [regexp -line {^c_ext_high_m40_ff} $spread]}] $spread
check "segments spread leaves the model as it was" \
    [expr {$before eq [list $inductor::rho_sub $inductor::rho_sub_exponent $inductor::fringe]}] \
    "[list $inductor::rho_sub $inductor::rho_sub_exponent $inductor::fringe]"
