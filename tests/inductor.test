source [file join [file dirname [info script]] lib.tcl]
source [file join $root model sweep.tcl]
source [file join $root tests cases inductor_choice.tcl]
source [file join $root tests cases inductor_bad_geometry.tcl]
source [file join $root tests cases inductor_leads.tcl]

set chosen {6 11 4 355}
set f0 2.44e9

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

# CURRENT SHEET
# N 3, W 10, S 2, d_out 300: d_in = 300 - 60 - 8 = 232 um, d_avg = 266 um,
# rho = 68 / 532 = 0.12782, ln(2.29 / rho) = 2.88569, c4 rho^2 = 0.00310;
# L = 4 pi 1e-7 x 9 x 266e-6 x 1.07 / 2 x 2.88879 = 4.6495 nH
set hand 4.6495e-9
set model [inductor::build 3 10 2 300]
set l [dict get $model l]
check "inductor current sheet against hand" [near $l $hand 0.01] \
    "model [expr {$l * 1e9}] nH, hand [expr {$hand * 1e9}] nH"

# GREENHOUSE
# within 10%, so that a factor of 2 in either value fails
proc agree {greenhouse sheet} {
    return [near $greenhouse $sheet 0.10]
}
foreach {name geometry} [list small {2 5 4 140} "first pick" $chosen large {3 15 2 600}] {
    set model [inductor::build {*}$geometry 1]
    set sheet [dict get $model l]
    set greenhouse [dict get $model l_greenhouse]
    check "inductor greenhouse $name" [agree $greenhouse $sheet] \
        "Greenhouse [expr {$greenhouse * 1e9}] nH, current sheet [expr {$sheet * 1e9}] nH"
    puts "note inductor greenhouse $name ($geometry): [format %.3f [expr {$greenhouse * 1e9}]] nH against [format %.3f [expr {$sheet * 1e9}]] nH"
}
check "inductor greenhouse doubled is caught" \
    [expr {![agree [expr {2.0 * $greenhouse}] $sheet] && ![agree $greenhouse [expr {2.0 * $sheet}]]}] \
    "a doubled value passed the 10% band"

# TEMPERATURE
# DC: every part rises by its own TC1 over 98 K (TopMetal2 3800, TopMetal1
# and TopVia2 3700 ppm/K)
set model [inductor::build {*}$chosen]
lassign [inductor::winding $model 0 27.0] total tm2 tm1 via
set hand_dc [expr {($tm2 * 1.3724 + ($tm1 + $via) * 1.3626) / $total}]
set ratio_dc [expr {[lindex [inductor::winding $model 0 125.0] 0] / $total}]
check "inductor dc resistance 125 C over 27 C" [near $ratio_dc $hand_dc 0.001] \
    "model $ratio_dc, hand $hand_dc"
# 2.44 GHz, TopMetal2 alone: rho = 0.011 x 3 um; delta = 1.8509 um at 27 C
# and 2.1683 um at 125 C (rho x 1.3724); current depth delta (1 - exp(-t /
# delta)) = 1.48491 and 1.62475 um; ratio 1.3724 x 1.48491 / 1.62475 = 1.25428
set hot [inductor::winding $model $f0 125.0]
set cold [inductor::winding $model $f0 27.0]
set ratio_tm2 [expr {[lindex $hot 1] / [lindex $cold 1]}]
check "inductor TopMetal2 resistance at 2.44 GHz, 125 C over 27 C" [near $ratio_tm2 1.25428 0.001] \
    "model $ratio_tm2, hand 1.25428"
set ratio [expr {[lindex $hot 0] / [lindex $cold 0]}]
check "inductor R_s rises 20 to 40% to 125 C" [expr {$ratio > 1.2 && $ratio < 1.4}] "ratio $ratio"
puts "note inductor R_s(125 C) / R_s(27 C) = [format %.4f $ratio] at 2.44 GHz, [format %.4f $ratio_dc] at DC"

# EQS. 7 TO 10
# L 12 nH, R_s 10 Ohm at 2.44 GHz: omega L = 183.972 Ohm, Q_L = 18.3972,
# R_p = Q_L^2 R_s = 3384.56 Ohm, g_L = 0.295460 mS; C_v 100 fF at Q_v 20:
# g_v = omega C_v / Q_v = 76.655 uS
set q [inductor::eq10 12e-9 10.0 $f0]
set r_p [inductor::eq9 $q 10.0]
check "inductor eq10 Q_L" [near $q 18.3972 1e-4] "Q_L $q"
check "inductor eq9 R_p" [near $r_p 3384.56 1e-4] "R_p $r_p"
check "inductor eq8 g_L" [near [inductor::eq8 $r_p] 0.295460e-3 1e-4] "g_L [inductor::eq8 $r_p]"
check "inductor eq7 g_v" [near [inductor::eq7 100e-15 20.0 $f0] 76.655e-6 1e-4] "g_v [inductor::eq7 100e-15 20.0 $f0]"
# the figures of the chosen spiral follow the same equations from its
# series equivalent
set fig [inductor::figures $model $f0 125.0]
set w0 [expr {2.0 * acos(-1.0) * $f0}]
set q_hand [expr {$w0 * [dict get $fig l_eff] / [dict get $fig r_eff]}]
check "inductor figures follow eqs 8 to 10" \
    [expr {[near [dict get $fig q] $q_hand 1e-9]
        && [near [dict get $fig r_p] [expr {$q_hand ** 2 * [dict get $fig r_eff]}] 1e-9]
        && [near [dict get $fig g_l] [expr {1.0 / ($q_hand ** 2 * [dict get $fig r_eff])}] 1e-9]}] \
    "figures $fig"

# SUBCIRCUIT IN NGSPICE
# with the oxide capacitance split as the subcircuit states and the
# substrate network under each share, as layout/extract.tcl writes them,
# against the complete network: L and Q at 2.44 GHz, and the SRF from 1401
# points 10 MHz apart
set dir [run_folder inductor_spice]
set model [inductor::build {*}$chosen 1]
set out [open [file join $dir inductor3.spice] w]
puts $out [inductor::subcircuit $model "tests/inductor.test"]
close $out
set c_ox [dict get $model c_ox]
set split [dict get $model split]
set lvs [dict get $model geometry lvs]
set deck [open [file join $dir inductor_ac.spice] w]
puts $deck "inductor3 with the extraction's oxide capacitance and substrate network"
puts $deck ".include inductor3.spice"
puts $deck "xl1 la lc lb 0 inductor3 w=[dict get $lvs w]e-6 s=[dict get $lvs s]e-6 d=[dict get $lvs d]e-6 nr_r=[dict get $lvs nr_r] m=1"
puts $deck "c_la la sub_la [expr {$c_ox * $split}]"
puts $deck "c_lc lc sub_lc [expr {$c_ox * (1.0 - 2.0 * $split)}]"
puts $deck "c_lb lb sub_lb [expr {$c_ox * $split}]"
puts $deck [join [inductor::substrate_spice $model {LA sub_la LC sub_lc LB sub_lb} 0] \n]
puts $deck "i1 lb la dc 0 ac 1"
puts $deck ".control"
puts $deck "set num_threads=1"
foreach temp {27 125} {
    puts $deck "option temp=$temp"
    puts $deck "ac lin 1 $f0 $f0"
    puts $deck "let l_$temp = imag(v(la) - v(lb)) / (2 * pi * $f0)"
    puts $deck "let q_$temp = imag(v(la) - v(lb)) / real(v(la) - v(lb))"
    puts $deck "print l_$temp q_$temp"
    puts $deck "ac lin 1401 1e9 15e9"
    puts $deck "let x = imag(v(la) - v(lb))"
    puts $deck "meas ac srf_$temp when x=0 fall=1"
    puts $deck "print srf_$temp"
}
puts $deck ".endc\n.end"
close $deck
set output [ngspice_run $dir inductor_ac.spice]
foreach temp {27 125} {
    set fig [inductor::figures $model $f0 $temp]
    set l [printed $output l_$temp]
    set q [printed $output q_$temp]
    check "inductor subcircuit L at $temp C" [near $l [dict get $fig l_eff] 0.02] \
        "ngspice [expr {$l * 1e9}] nH, model [expr {[dict get $fig l_eff] * 1e9}] nH"
    check "inductor subcircuit Q at $temp C" [near $q [dict get $fig q] 0.02] \
        "ngspice $q, model [dict get $fig q]"
    set srf [expr {[catch {printed $output srf_$temp} found] ? 0.0 : $found}]
    set srf_model [inductor::srf $model $temp]
    check "inductor subcircuit SRF at $temp C" [near $srf $srf_model 0.02] \
        "ngspice [expr {$srf / 1e9}] GHz, model [expr {$srf_model / 1e9}] GHz"
    puts "note inductor subcircuit at $temp C: L [format %.3f [expr {$l * 1e9}]] nH, Q [format %.3f $q],\
        SRF [format %.3f [expr {$srf / 1e9}]] GHz; model [format %.3f [expr {[dict get $fig l_eff] * 1e9}]] nH,\
        [format %.3f [dict get $fig q]], [format %.3f [expr {$srf_model / 1e9}]] GHz"
}

# SRF AGAINST HAND
# The present pick, N 6, W 10, S 5, d_out 360, with R left out, so that the
# reactance turns at 1/(2 pi sqrt(L C)). Its parts: L 13.450 nH (current
# sheet), turns 40.00 fF and cross-unders 14.12 fF raised by 10.65% to the
# segmented netlist, 59.89 fF, oxide 457.15 fF, substrate C_sub 77.91 fF,
# share of LA and of LB split = 0.17063.
# Differential: the LA and LB shares in series, each the oxide share in
# series with the substrate share.
#   oxide 457.15 x 0.17063 / 2 = 39.00 fF, substrate 77.91 x 0.17063 / 2 =
#   6.65 fF, in series 5.68 fF; C = 59.89 + 5.68 = 65.57 fF;
#   SRF = 1 / (2 pi sqrt(13.450 nH x 65.57 fF)) = 5.359 GHz
# Single-ended, driven at LA with LB grounded: the LA share at full voltage,
# the LC share at half and the LB share at none, so the shunt counts
# 0.17063 + (1 - 2 x 0.17063) / 4 = 0.33532 of the whole.
#   oxide 153.29 fF, substrate 26.13 fF, in series 22.32 fF;
#   C = 59.89 + 22.32 = 82.21 fF; SRF = 4.786 GHz
# The hand value leaves out R_s and R_sub (676 Ohm for the whole spiral,
# against 365 Ohm of C_sub at 5.6 GHz). A factor of 2 in C moves the SRF by
# 41%, so a band of 10% holds what is left out and still catches it.
set pick {6 10 5 360}
set model [inductor::build {*}$pick]
proc hand_srf {model share} {
    set c_between [inductor::between $model]
    set oxide [expr {[dict get $model c_ox] * $share}]
    set substrate [expr {[dict get $model c_sub] * $share}]
    set c [expr {$c_between + $oxide * $substrate / ($oxide + $substrate)}]
    return [expr {1.0 / (2.0 * acos(-1.0) * sqrt([dict get $model l] * $c))}]
}
set split [dict get $model split]
set doubled $model
foreach key {c_turns c_cross c_ox c_sub} {
    dict set doubled $key [expr {2.0 * [dict get $model $key]}]
}
foreach {drive share worked} [list differential [expr {$split / 2.0}] 5.359e9 \
        single [expr {0.25 + $split / 2.0}] 4.786e9] {
    set label [expr {$drive eq "single" ? "single-ended" : $drive}]
    set hand [hand_srf $model $share]
    set srf [inductor::srf $model 27.0 $drive]
    check "inductor $label SRF hand value from the pick's parts" [near $hand $worked 0.01] \
        "from the parts [expr {$hand / 1e9}] GHz, worked [expr {$worked / 1e9}] GHz"
    check "inductor $label SRF against hand" [near $srf $hand 0.10] \
        "model [expr {$srf / 1e9}] GHz, hand [expr {$hand / 1e9}] GHz"
    set srf_doubled [inductor::srf $doubled 27.0 $drive]
    check "inductor $label SRF with every C doubled is caught" [expr {![near $srf_doubled $hand 0.10]}] \
        "doubled [expr {$srf_doubled / 1e9}] GHz, hand [expr {$hand / 1e9}] GHz"
    puts "note inductor $label SRF of the pick: model [format %.3f [expr {$srf / 1e9}]] GHz, hand [format %.3f [expr {$hand / 1e9}]] GHz"
}
check "inductor single-ended SRF below the differential" \
    [expr {[inductor::srf $model 27.0 single] < [inductor::srf $model 27.0]}] "single-ended not below"
check "inductor drive garbled is refused" \
    [expr {[catch {inductor::srf $model 27.0 common} message] == 1
        && [string first "drive must be differential or single" $message] >= 0}] "got: $message"

# WINDING WITHOUT LEADS
proc model_run {arguments} {
    set code [catch {exec tclsh [file join $::root model inductor.tcl] {*}$arguments 2>@1} output]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set values $key $value
        }
    }
    return [list $code $output $values]
}
foreach case $lead_cases {
    lassign $case name n w s d_out refusals(drawn) refusals(none)
    foreach leads {drawn none} {
        lassign [model_run [list -n $n -w $w -s $s -d_out $d_out -leads $leads]] code output values
        set words $refusals($leads)
        if {$words eq ""} {
            set ok [expr {$code == 0 && [dict exists $values srf_ghz] && [dict exists $values srf_se_ghz]
                && [string is double -strict [dict get $values q_l]]}]
            check "inductor leads $leads evaluates $name" $ok "got: $output"
        } else {
            set ok [expr {$code == 1 && [string first $words $output] >= 0}]
            check "inductor leads $leads refuses $name" $ok "got: $output"
        }
    }
}
foreach case $lead_refusals {
    lassign $case name arguments words
    lassign [model_run $arguments] code output
    check "inductor command line refuses $name" [expr {$code == 1 && [string first $words $output] >= 0}] \
        "got: $output"
}

# The pick without its leads: L is the same current sheet, and the leads
# add about 4% to R_s, 7% to the oxide capacitance and 4% to the SRF.
set drawn [inductor::build {*}$pick 1]
set bare [inductor::build {*}$pick 1 none]
set fig_drawn [inductor::figures $drawn $f0 27.0]
set fig_bare [inductor::figures $bare $f0 27.0]
check "inductor pick without leads keeps L" [near [dict get $bare l] [dict get $drawn l] 1e-9] \
    "[dict get $bare l] against [dict get $drawn l]"
foreach {name bare_value drawn_value} [list \
        R_s [dict get $fig_bare r_s] [dict get $fig_drawn r_s] \
        Q_L [dict get $fig_bare q] [dict get $fig_drawn q] \
        "oxide capacitance" [dict get $bare c_ox] [dict get $drawn c_ox] \
        SRF [inductor::srf $bare 27.0] [inductor::srf $drawn 27.0] \
        "single-ended SRF" [inductor::srf $bare 27.0 single] [inductor::srf $drawn 27.0 single]] {
    check "inductor pick without leads, $name within 10%" [near $bare_value $drawn_value 0.10] \
        "without $bare_value, with $drawn_value"
    puts "note inductor pick without leads, $name: [format %+.1f [expr {($bare_value / $drawn_value - 1.0) * 100.0}]]%"
}

# CHOICE
foreach case $choice_cases {
    lassign $case name order expected
    set group [lmap key $order {dict get $candidates $key}]
    set pick [sweep::choose $group]
    set got [expr {$pick eq "" ? "" : [dict get $pick name]}]
    check "inductor choice $name" [expr {$got eq $expected}] "picked '$got', expected '$expected'"
}
foreach case $choice_refusals {
    lassign $case name candidate words
    set code [catch {sweep::choose [list [dict get $candidates low_loss] $candidate]} message]
    check "inductor choice refuses $name" [expr {$code == 1 && [string first $words $message] >= 0}] \
        "got: $message"
}

# GEOMETRY
foreach case $bad_geometry {
    lassign $case n w s d_out words
    set code [catch {spiral::geometry $n $w $s $d_out} message]
    check "inductor geometry refuses $n $w $s $d_out" \
        [expr {$code == 1 && [string first $words $message] >= 0}] "got: $message"
}
set geometry [spiral::geometry {*}$chosen]
set bad {}
foreach shape [dict get $geometry polygons] {
    lassign $shape layer points
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x1 y1
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x2 y2
        foreach v [list $x1 $y1] {
            if {round($v * 1000) % 5 || abs($v * 1000 - round($v * 1000)) > 1e-6} {
                lappend bad "$layer vertex $v"
            }
        }
        set dx [expr {round(($x2 - $x1) * 1000)}]
        set dy [expr {round(($y2 - $y1) * 1000)}]
        if {$dx != 0 && $dy != 0 && abs($dx) != abs($dy)} {
            lappend bad "$layer edge $x1 $y1 to $x2 $y2"
        }
    }
}
check "inductor geometry on the grid at 0, 45 and 90 degrees" [expr {![llength $bad]}] [lrange $bad 0 3]
set lvs [dict get $geometry lvs]
check "inductor geometry LVS sizes" \
    [expr {[dict get $lvs nr_r] == 6 && [dict get $lvs w] == 11.0 && [dict get $lvs s] == 4.0
        && [dict get $lvs d] == 183.0}] "lvs $lvs"

# THE DRAWN SPIRAL
# figures.txt and the subcircuit follow sizing/sizes.tcl, which must give
# a whole spiral
source [file join $root sizing sizes.tcl]
check "inductor sweep reads the drawn spiral" \
    [expr {[sweep::drawn] eq [lmap key {n w s d_out} {dict get $sizes spiral $key}]}] "[sweep::drawn]"
set saved $sweep::here
foreach {name text words} {
    "no spiral" {set sizes {pair_n {w 1}}} "gives no spiral"
    "spiral without d_out" {set sizes {spiral {n 6 w 10 s 5}}} "has no d_out"
    "garbled" {set sizes {spiral} \{} "gives no spiral"
} {
    set dir [run_folder inductor_drawn_[string map {" " _} $name]]
    file mkdir [file join $dir sizing] [file join $dir model]
    set out [open [file join $dir sizing sizes.tcl] w]
    puts $out $text
    close $out
    set sweep::here [file join $dir model]
    set code [catch {sweep::drawn} message]
    check "inductor sweep refuses sizes with $name" [expr {$code == 1 && [string first $words $message] >= 0}] "got: $message"
}
set sweep::here $saved
