set here [file dirname [file normalize [info script]]]
source [file join $here inductor.tcl]

namespace eval sweep {
    variable here [file dirname [file normalize [info script]]]
    variable f0 2.44e9
    variable band {2.34e9 2.53e9}
    variable srf_min 5.3e9       ;# spiral_srf, 2.1 x 2.53 GHz
    # The SRF rule must still hold at 1.1 L, the top of the model's band
    # (formula against EM on SG13G2 coils, up to 15% in L), and SRF goes
    # as 1 / sqrt(L).
    variable srf_band [expr {sqrt(1.1)}]
    variable area_max 0.15       ;# mm2 of bounding box, the 0.25 mm2 row with the core beside it
    variable c_fixed 0.19e-12    ;# bank at code 0 (130 fF) and core, varactor, wiring (60 fF)
    variable r_p_goal 1700.0     ;# R_p at ff_cold (R3)
    variable temps {-40.0 27.0 125.0}

    # STUDY
    # Ghorbel et al. section 3.2.1 lists the second set twice, so the fourth
    # is taken as [N_max, W_min].
    variable n_min 2
    variable n_max 5
    variable w_min 5.0
    variable w_max 15.0
    variable spacing 4.0
    variable sets {
        first {n_min w_max {[N_min, W_max]}}
        second {n_max w_max {[N_max, W_max]}}
        third {n_min w_min {[N_min, W_min]}}
        fourth {n_max w_min {[N_max, W_min]}}
    }
    variable targets {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

    # CANDIDATES FOR THE CHOICE
    variable choice_n {2 3 4 5 6 7}
    variable choice_w {5 6 7 8 9 10 11 12 13 14 15}
    variable choice_s {2 3 4 5}
    variable choice_step 5.0
}

# FIGURES OF ONE SPIRAL
proc sweep::evaluate {n w s d_out {greenhouse 0}} {
    variable f0
    variable band
    variable temps
    set model [inductor::build $n $w $s $d_out $greenhouse]
    set out [dict create n $n w $w s $s d_out [dict get $model d_out] \
        d_in [dict get $model d_in] area_mm2 [dict get $model area_mm2] \
        l [dict get $model l] c_turns [inductor::between $model] \
        c_ox [dict get $model c_ox]]
    if {$greenhouse} {
        dict set out l_greenhouse [dict get $model l_greenhouse]
    }
    foreach temp $temps {
        set tag [format %.0f $temp]
        set fig [inductor::figures $model $f0 $temp]
        foreach key {q r_p g_l r_s l_eff c_self} {
            dict set out $key,$tag [dict get $fig $key]
        }
    }
    set srf {}
    foreach temp {27.0 125.0} {
        lappend srf [inductor::srf $model $temp]
    }
    dict set out srf [tcl::mathfunc::min {*}$srf]
    # external capacitance that tunes the spiral to each band edge
    foreach f $band tag {low high} {
        set b [lindex [inductor::admittance $model $f 27.0] 1]
        dict set out c_ext_$tag [expr {-$b / (2.0 * acos(-1.0) * $f)}]
    }
    return $out
}

# Smallest drawable d_out on a 10 nm grid, in um.
proc sweep::d_min {n w s} {
    set lo 10.0
    set hi 2000.0
    if {[catch {spiral::geometry $n $w $s $hi}]} {
        return ""
    }
    while {$hi - $lo > 0.011} {
        set mid [expr {round(($lo + $hi) / 2.0 * 100.0) / 100.0}]
        if {$mid <= $lo || $mid >= $hi} break
        if {[catch {spiral::geometry $n $w $s $mid}]} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [format %.2f $hi]
}

# d_out on a 10 nm grid whose current-sheet L is nearest the target, or ""
# when even the smallest drawable spiral of this N and W is larger.
proc sweep::fit_l {n w s target} {
    set lo [d_min $n $w $s]
    if {$lo eq ""} {
        return ""
    }
    set l_of [list apply {{n w s d} {
        set g [spiral::geometry $n $w $s $d]
        return [inductor::current_sheet $n [dict get $g d_out] [dict get $g d_in]]
    }} $n $w $s]
    if {[{*}$l_of $lo] > $target} {
        return ""
    }
    set hi [expr {$lo * 2.0}]
    while {[{*}$l_of $hi] < $target} {
        set hi [expr {$hi * 2.0}]
    }
    while {$hi - $lo > 0.011} {
        set mid [expr {round(($lo + $hi) / 2.0 * 100.0) / 100.0}]
        if {$mid <= $lo || $mid >= $hi} break
        if {[{*}$l_of $mid] < $target} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [format %.2f $hi]
}

# THE CHOICE
# Reasons a candidate fails the SRF rule, the area or the tuning range;
# empty when it passes.
proc sweep::verdict {candidate {band ""}} {
    variable srf_min
    variable srf_band
    variable area_max
    variable c_fixed
    if {$band eq ""} {
        set band $srf_band
    }
    foreach key {g_l,125 srf area_mm2 c_ext_high} {
        if {![dict exists $candidate $key]} {
            error "sweep: candidate without $key: $candidate"
        }
        if {![string is double -strict [dict get $candidate $key]]} {
            error "sweep: candidate $key '[dict get $candidate $key]' is not a number"
        }
    }
    set reasons {}
    set srf_need [expr {$srf_min * $band}]
    if {[dict get $candidate srf] < $srf_need} {
        lappend reasons "SRF [format %.2f [expr {[dict get $candidate srf] / 1e9}]] GHz below [format %.2f [expr {$srf_need / 1e9}]] GHz"
    }
    if {[dict get $candidate area_mm2] > $area_max} {
        lappend reasons "area [format %.4f [dict get $candidate area_mm2]] mm2 above $area_max mm2"
    }
    if {[dict get $candidate c_ext_high] < $c_fixed} {
        lappend reasons "tank capacitance at 2.53 GHz [format %.0f [expr {[dict get $candidate c_ext_high] * 1e15}]] fF below the fixed [format %.0f [expr {$c_fixed * 1e15}]] fF"
    }
    return $reasons
}

# Whether the generator draws a candidate. It draws even N only, because
# the kit's LVS deck cannot measure d when the centre tap leaves on the far
# side.
proc sweep::drawable {candidate} {
    if {![dict exists $candidate n]} {
        error "sweep: candidate without N: $candidate"
    }
    set n [dict get $candidate n]
    if {![string is integer -strict $n] || $n < 2} {
        error "sweep: candidate N '$n' is not a whole number of turns"
    }
    return [expr {$n % 2 == 0}]
}

# The passing candidate with the least g_L at 2.44 GHz and 125 C, or "".
# Odd N is left out unless any_n is set.
proc sweep::choose {candidates {band ""} {any_n 0}} {
    set best ""
    foreach candidate $candidates {
        set drawn [drawable $candidate]
        if {[llength [verdict $candidate $band]]} continue
        if {!$drawn && !$any_n} continue
        if {$best eq "" || [dict get $candidate g_l,125] < [dict get $best g_l,125]} {
            set best $candidate
        }
    }
    return $best
}

# The spiral that sizing/sizes.tcl draws: {n w s d_out}.
proc sweep::drawn {} {
    variable here
    set reader [interp create]
    set code [catch {
        $reader eval [list source [file join [file dirname $here] sizing sizes.tcl]]
        $reader eval {dict get $sizes spiral}
    } spiral]
    interp delete $reader
    if {$code} {
        error "sweep: sizing/sizes.tcl gives no spiral: $spiral"
    }
    foreach key {n w s d_out} {
        if {![dict exists $spiral $key]} {
            error "sweep: the spiral of sizing/sizes.tcl has no $key: $spiral"
        }
    }
    return [lmap key {n w s d_out} {dict get $spiral $key}]
}

# OUTPUT
proc sweep::row {c} {
    set cells [list [dict get $c n] [format %.0f [dict get $c w]] [format %.2f [dict get $c d_out]] \
        [format %.2f [expr {[dict get $c l] * 1e9}]]]
    if {[dict exists $c l_greenhouse]} {
        lappend cells [format %.2f [expr {[dict get $c l_greenhouse] * 1e9}]]
    }
    lappend cells [format %.2f [dict get $c q,27]] [format %.2f [dict get $c q,125]] \
        [format %.3f [expr {[dict get $c g_l,27] * 1e3}]] [format %.3f [expr {[dict get $c g_l,125] * 1e3}]] \
        [format %.0f [dict get $c r_p,-40]] [format %.2f [expr {[dict get $c srf] / 1e9}]] \
        [format %.4f [dict get $c area_mm2]] [format %.0f [expr {[dict get $c c_ext_high] * 1e15}]]
    return "| [join $cells { | }] |"
}

proc sweep::main {folder} {
    variable sets
    variable targets
    variable spacing
    variable choice_n
    variable choice_w
    variable choice_s
    variable choice_step
    variable area_max
    variable r_p_goal
    variable srf_min
    variable f0
    file mkdir $folder
    set command "tclsh model/sweep.tcl $folder"

    # FOUR SETS
    set study {}
    lappend study "Made by `$command`."
    lappend study ""
    set header "| N | W (um) | d_out (um) | L (nH) | L Greenhouse (nH) | Q_L 27 C | Q_L 125 C | g_L 27 C (mS) | g_L 125 C (mS) | R_p -40 C (Ohm) | SRF (GHz) | area (mm2) | C tank 2.53 GHz (fF) |"
    set rule "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name set} $sets {
        lassign $set n_key w_key label
        set n [set ::sweep::$n_key]
        set w [set ::sweep::$w_key]
        lappend study "### $name set $label, N $n, W [format %.0f $w] um, S [format %.0f $spacing] um"
        lappend study ""
        if {$n % 2} {
            lappend study "N $n is odd, so the generator cannot draw these spirals. They stand for comparison only."
            lappend study ""
        }
        set rows {}
        set missing {}
        foreach target $targets {
            set d_out [fit_l $n $w $spacing [expr {$target * 1e-9}]]
            if {$d_out eq ""} {
                lappend missing $target
                continue
            }
            lappend rows [row [evaluate $n $w $spacing $d_out 1]]
        }
        if {[llength $missing]} {
            set smallest [d_min $n $w $spacing]
            set g [spiral::geometry $n $w $spacing $smallest]
            set l_min [inductor::current_sheet $n [dict get $g d_out] [dict get $g d_in]]
            lappend study "No spiral of this set reaches [join $missing {, }] nH: the smallest one that can be drawn has d_out $smallest um and L [format %.2f [expr {$l_min * 1e9}]] nH."
            lappend study ""
        }
        if {[llength $rows]} {
            lappend study $header $rule {*}$rows
            lappend study ""
        }
    }

    # CANDIDATES
    set candidates {}
    foreach s $choice_s {
        foreach n $choice_n {
            foreach w $choice_w {
                set lo [d_min $n $w $s]
                if {$lo eq ""} continue
                set d [expr {$choice_step * ceil($lo / $choice_step)}]
                set d_max [expr {sqrt($area_max) * 1000.0 - 20.0}]
                while {$d <= $d_max} {
                    lappend candidates [evaluate $n $w $s $d]
                    set d [expr {$d + $choice_step}]
                }
            }
        }
    }
    set best [choose $candidates]
    if {$best eq ""} {
        error "sweep: no candidate passes the SRF rule, the area and the tuning range"
    }
    set chosen [evaluate [dict get $best n] [dict get $best w] [dict get $best s] [dict get $best d_out] 1]

    # RUNNERS-UP
    # the best passing spiral of each N, odd ones for comparison, and the
    # best drawable one of each S
    set runners {}
    foreach key {n s} {
        foreach value [set choice_$key] {
            set group {}
            foreach c $candidates {
                if {[dict get $c $key] == $value} {
                    lappend group $c
                }
            }
            set pick [choose $group "" [expr {$key eq "n"}]]
            if {$pick ne ""} {
                lappend runners [list $key $value $pick]
            }
        }
    }

    # THE BARE RULE, FOR COMPARISON
    # the pick if the SRF rule were held at the nominal L only
    set bare_pick [choose $candidates 1.0]
    if {$bare_pick ne ""} {
        lappend runners [list SRF "[format %.1f [expr {$srf_min / 1e9}]] GHz at nominal L" $bare_pick]
    }

    # WRITE
    set out [open [file join $folder study.md] w]
    puts $out [join $study \n]
    puts $out "### Best passing spiral of each N and best drawable one of each S, [llength $candidates] candidates"
    puts $out ""
    puts $out "| best with | N | W (um) | S (um) | d_out (um) | L (nH) | Q_L 27 C | Q_L 125 C | g_L 27 C (mS) | g_L 125 C (mS) | R_p -40 C (Ohm) | SRF (GHz) | area (mm2) | C tank 2.53 GHz (fF) |"
    puts $out "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach runner $runners {
        lassign $runner key value c
        set cells [lmap cell [lrange [split [row $c] |] 1 end-1] {string trim $cell}]
        set by [expr {$key eq "SRF" ? "SRF $value" : "[string toupper $key] = $value"}]
        if {![drawable $c]} {
            append by ", not drawn"
        }
        puts $out "| $by | [join [linsert $cells 2 [format %.0f [dict get $c s]]] { | }] |"
    }
    close $out

    # THE DRAWN SPIRAL
    # figures.txt and inductor3.spice belong to the spiral that sizing/sizes.tcl
    # draws, which sign-off attaches the subcircuit to, so that a choice that
    # moves stands beside the drawn pick until the tank is planned again
    lassign [drawn] n w s d_out
    set chosen_name "N [dict get $chosen n], W [dict get $chosen w] um, S [dict get $chosen s] um, d_out [format %g [dict get $chosen d_out]] um"
    set chosen_row [row $chosen]
    set choice [list choice_n [dict get $chosen n] choice_w_um [dict get $chosen w] choice_s_um [dict get $chosen s] \
        choice_d_out_um [dict get $chosen d_out] \
        choice_is_drawn [expr {[dict get $chosen n] == $n && [dict get $chosen w] == $w && [dict get $chosen s] == $s
            && [dict get $chosen d_out] == $d_out}]]
    set chosen [evaluate $n $w $s $d_out 1]
    set out [open [file join $folder study.md] a]
    puts $out ""
    puts $out "The sweep chooses $chosen_name. The layout draws N $n, W $w um, S $s um, d_out $d_out um (sizing/sizes.tcl)."
    puts $out ""
    puts $out "| chosen | [string range $chosen_row 2 end]"
    puts $out "| drawn | [string range [row $chosen] 2 end]"
    close $out

    set model [inductor::build [dict get $chosen n] [dict get $chosen w] [dict get $chosen s] [dict get $chosen d_out] 1]
    set out [open [file join $folder figures.txt] w]
    foreach {key value} [list n [dict get $chosen n] w_um [dict get $chosen w] s_um [dict get $chosen s] \
            d_out_um [dict get $chosen d_out] d_in_um [dict get $chosen d_in] \
            l_nh [expr {[dict get $chosen l] * 1e9}] l_greenhouse_nh [expr {[dict get $chosen l_greenhouse] * 1e9}] \
            srf_ghz [expr {[dict get $chosen srf] / 1e9}] \
            srf_se_ghz [expr {min([inductor::srf $model 27.0 single], [inductor::srf $model 125.0 single]) / 1e9}] \
            area_mm2 [dict get $chosen area_mm2] \
            c_ext_low_ff [expr {[dict get $chosen c_ext_low] * 1e15}] \
            c_ext_high_ff [expr {[dict get $chosen c_ext_high] * 1e15}] \
            c_turns_ff [expr {[dict get $chosen c_turns] * 1e15}] c_ox_ff [expr {[dict get $chosen c_ox] * 1e15}] \
            candidates [llength $candidates] {*}$choice] {
        puts $out "$key = $value"
    }
    foreach temp {-40 27 125} {
        foreach key {l_eff r_s q r_p g_l c_self} {
            puts $out "${key}_$temp = [dict get $chosen $key,$temp]"
        }
    }
    puts $out "r_p_goal_met = [expr {[dict get $chosen r_p,-40] >= $r_p_goal}]"

    # L AT 0.9 AND 1.1 OF THE MODEL
    foreach scale {0.9 1.1} {
        set moved [dict replace $model l [expr {[dict get $model l] * $scale}]]
        set tag [string map {. p} $scale]
        puts $out "srf_ghz_l$tag = [expr {[inductor::srf $moved 27.0] / 1e9}]"
        foreach f [set ::sweep::band] edge {low high} {
            set b [lindex [inductor::admittance $moved $f 27.0] 1]
            puts $out "c_ext_${edge}_ff_l$tag = [expr {-$b / (2.0 * acos(-1.0) * $f) * 1e15}]"
        }
        foreach temp {-40.0 125.0} {
            puts $out "r_p_[format %.0f $temp]_l$tag = [dict get [inductor::figures $moved $f0 $temp] r_p]"
        }
    }

    # SUBCIRCUIT BESIDE THE OXIDE CAPACITANCE, AGAINST THE COMPLETE NETWORK
    foreach temp {-40.0 27.0 125.0} {
        foreach f {2.0e9 2.34e9 2.44e9 2.53e9 3.0e9} {
            lassign [inductor::branch_error $model $temp $f] q_error l_error
            puts $out "subcircuit_q_error_[format %.0f $temp]_[format %.2f [expr {$f / 1e9}]] = $q_error"
            puts $out "subcircuit_l_error_[format %.0f $temp]_[format %.2f [expr {$f / 1e9}]] = $l_error"
        }
    }

    # HIGHEST SHEET RESISTANCE OF SECTION 2.13 (TopMetal2 14.5, TopMetal1 21 mOhm/sq)
    set typical $inductor::metal
    dict set inductor::metal TopMetal2 sheet 0.0145
    dict set inductor::metal TopMetal1 sheet 0.021
    foreach temp {-40.0 125.0} {
        puts $out "r_p_[format %.0f $temp]_max_sheet = [dict get [inductor::figures $model $f0 $temp] r_p]"
    }
    set inductor::metal $typical
    close $out

    set out [open [file join $folder inductor3.spice] w]
    puts $out [inductor::subcircuit $model $command]
    close $out

    puts "chosen: $chosen_name"
    puts $chosen_row
    puts "drawn: N $n, W $w um, S $s um, d_out $d_out um"
    puts [row $chosen]
    puts "wrote [file join $folder study.md], figures.txt and inductor3.spice"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/study/inductor"}]
    if {[catch {sweep::main $folder} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
