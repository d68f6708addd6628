source [file join [file dirname [info script]] lib.tcl]

set curve_script [file join $root bench varactor_cv.py]
set cases [file join $root tests cases]
set env(OPENBLAS_NUM_THREADS) 1
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    unset -nocomplain env($name)
}

# Run the C-V script; return {exit-code output}.
proc curve {args} {
    set code [catch {exec python3 $::curve_script {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases varactor_cv_$name.txt]
}

# Accepted with these figures, in the order c_min_ff c_max_ff monotonic vctrl_half slope_max_ff_per_v.
proc figures {name result expected} {
    lassign $result code output
    if {$code} {
        check "varactor_cv $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    set names {c_min_ff c_max_ff monotonic vctrl_half slope_max_ff_per_v}
    if {[catch {lmap figure $names {printed $output $figure}} found]} {
        check "varactor_cv $name" 0 $found
        return
    }
    lassign $found low high
    lappend found [printed $output c_ratio]
    lappend expected [expr {[lindex $expected 1] / double([lindex $expected 0])}]
    set ok 1
    foreach got $found want $expected {
        if {abs($got - $want) > 1e-5 * max(1, abs($want))} {
            set ok 0
        }
    }
    check "varactor_cv $name" $ok "printed $found, expected $expected"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name result pattern} {
    lassign $result code output
    check "varactor_cv $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# C-V FILES
figures "rising curve is monotonic" [curve [case rising]] [list 10 30 1 0.72 [expr {10 / 0.3}]]
figures "falling curve keeps its ends and is not monotonic" [curve [case falling]] \
    [list 11 31 0 [expr {0.3 + 0.3 * 6.5 / 9.5}] [expr {-9.5 / 0.3}]]
figures "minimum in the middle is found and is not monotonic" [curve [case dip]] \
    [list 20.81 47.96 0 [expr {0.8 + 0.2 * (34.385 - 33.5) / 9.0}] [expr {9.1 / 0.2}]]
figures "two equal neighbours are not monotonic" [curve [case flat]] \
    [list 10 30 0 [expr {0.6 + 0.3 * 8.0 / 14}] [expr {14 / 0.3}]]
figures "a step of 1 aF is monotonic" [curve [case tiny]] \
    [list 10 30 1 [expr {0.6 + 0.3 * 7.999 / 13.999}] [expr {13.999 / 0.3}]]

refused "missing file fails" [curve [case absent]] "missing C-V file"
refused "garbled file fails" [curve [case garbled]] ": garbled line 3"
refused "truncated file fails" [curve [case truncated]] ": truncated, last line"
refused "non-finite value fails" [curve [case nan]] ": non-finite value nan"
refused "VCTRL not increasing fails" [curve [case backward]] ": VCTRL does not increase at line 3"
refused "two points fail" [curve [case two]] ": truncated, 2 points"

set dir [run_folder varactor_cv_bad]
close [open [file join $dir empty.txt] w]
refused "empty file fails" [curve [file join $dir empty.txt]] "empty C-V file"

set in [open [case rising]]
set text [read $in]
close $in
set lines [lrange [split $text \n] 0 end-1]

set out [open [file join $dir cut.txt] w]
puts -nonewline $out [string range $text 0 end-3]
close $out
refused "file cut inside a line fails" [curve [file join $dir cut.txt]] ": truncated, last line"

set out [open [file join $dir unit.txt] w]
puts $out [join [lreplace $lines 1 1 "[lindex $lines 1]fF"] \n]
close $out
refused "a value with its unit fails" [curve [file join $dir unit.txt]] ": garbled line 2"

set out [open [file join $dir negative.txt] w]
puts $out [join [lreplace $lines 2 2 "0.6 -16.0"] \n]
close $out
refused "a negative capacitance fails" [curve [file join $dir negative.txt]] "not positive"

# under signoff the sweep must end at the corner's VDD
set out [open [file join $dir short.txt] w]
puts $out [join [lrange $lines 0 end-1] \n]
close $out
set env(SIGNOFF_VDD) 1.2
refused "file cut at a line end fails under signoff" [curve [file join $dir short.txt]] ": truncated, VCTRL ends at 0.9 V"
figures "whole sweep accepted under signoff" [curve [case rising]] [list 10 30 1 0.72 [expr {10 / 0.3}]]

file copy -force [case falling] [file join $dir varactor_cv.txt]
set env(SIGNOFF_DIR) $dir
figures "C-V file found in SIGNOFF_DIR" [curve] \
    [list 11 31 0 [expr {0.3 + 0.3 * 6.5 / 9.5}] [expr {-9.5 / 0.3}]]
unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)

# C IN INVERSION AGAINST THE GATE AREA
# A size in um, from a plain number in metres, a u suffix or a .param name.
proc micrometres {value params} {
    if {[regexp {^\{(\w+)\}$} $value -> name]} {
        if {![dict exists $params [string tolower $name]]} {
            error "no .param $name"
        }
        set value [dict get $params [string tolower $name]]
    }
    if {[regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)u$} $value -> number]} {
        return $number
    }
    if {[string is double -strict $value] && $value > 0 && $value < 1e-3} {
        return [expr {$value * 1e6}]
    }
    error "$value is not a size"
}

# Gate area in um2 of every sg13_lv_pmos, summed by gate net.
proc gate_areas {netlist} {
    set in [open $netlist]
    set text [string map {"\n+" " "} [read $in]]
    close $in
    set params {}
    foreach line [regexp -all -inline -line -nocase {^\.param\s+.*$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set params [string tolower $name] $value
        }
    }
    set areas {}
    foreach {line gate} [regexp -all -inline -line -nocase {^x\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_pmos\s.*$} $text] {
        set size {}
        foreach key {w l} {
            if {![regexp -nocase "\\s$key\\s*=\\s*(\\S+)" $line -> value]} {
                error "no $key on: $line"
            }
            lappend size [micrometres $value $params]
        }
        if {[regexp -nocase {\sm\s*=\s*(\S+)} $line -> copies] && $copies != 1} {
            error "m = $copies on: $line"
        }
        set gate [string toupper $gate]
        set area [expr {[lindex $size 0] * [lindex $size 1]}]
        if {[dict exists $areas $gate]} {
            set area [expr {$area + [dict get $areas $gate]}]
        }
        dict set areas $gate $area
    }
    return $areas
}

# Oxide thickness in m of sg13g2_lv_pmos_psp at tt (the corner factor sg13g2_lv_pmos_toxo is 1 in mos_tt).
proc pmos_toxo {} {
    set card [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    set in [open $card]
    set text [read $in]
    close $in
    if {![regexp {\.model\s+sg13g2_lv_pmos_psp\s.*?toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_pmos_toxo'} $text -> toxo]} {
        error "no toxo for sg13g2_lv_pmos_psp in $card"
    }
    return $toxo
}

# Last VCTRL and C of a C-V file.
proc last_point {path} {
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    return [lindex $lines end]
}

proc bench_run {name netlist} {
    set dir [run_folder $name]
    return [list $dir [ngspice_run $dir [bench_deck $dir varactor_tb tt [list $netlist]]]]
}

set netlist [file join $root build netlist varactor.spice]
set bench [file join $root build bench varactor_tb.spice]
if {![file readable $netlist] || ![file readable $bench]} {
    check "varactor_bench C at VDD against the gate area" 0 "no $netlist or $bench (make netlists benches)"
} else {
    set in [open $bench]
    set text [read $in]
    close $in
    check "varactor_bench wires xvar" [regexp -line -nocase {^xvar\s+p\s+n\s+ctrl\s+vdd\s+varactor\s*$} $text] \
        "the bench has no line 'xvar p n ctrl vdd varactor'"

    # C_ox = 3.9 eps_0 / TOXO, with TOXO = 1.9704 nm on the sg13g2_lv_pmos_psp
    # card in libs.tech/ngspice/models/sg13g2_moslv_parm.lib, which the
    # sg13_lv_pmos subcircuit of sg13g2_moslv_mod.lib includes. At VCTRL = VDD
    # each side has its gate 0.6 V below CTRL, which is AC ground, so the two
    # sides are in series between P and N.
    #
    # Expect about 0.66 of W L C_ox. Deep in inversion the card gives about
    # 0.70, because the charge centroid and poly depletion add to a 2 nm oxide
    # and the CV length offset DLQ is mostly made up by the overlap LOV. At
    # |V_GS| = 0.6 V the device is still about 6% short of that. The band is
    # 0.66 divided or multiplied by 1.4, so a side too many or too few fails.
    if {[catch {
        set areas [gate_areas $netlist]
        foreach side {P N} {
            if {![dict exists $areas $side]} {
                error "no sg13_lv_pmos with its gate on $side in $netlist"
            }
        }
        set oxide [expr {3.9 * 8.854e-12 / [pmos_toxo] * 1e3}]
    } message]} {
        check "varactor_bench C at VDD against the gate area" 0 $message
    } else {
        set side_p [expr {$oxide * [dict get $areas P]}]
        set side_n [expr {$oxide * [dict get $areas N]}]
        set hand [expr {$side_p * $side_n / ($side_p + $side_n)}]
        set expected 0.66
        set low [expr {$expected / 1.4}]
        set high [expr {$expected * 1.4}]

        if {[catch {
            lassign [bench_run varactor_bench $netlist] dir output
            lassign [last_point [file join $dir varactor_cv.txt]] vctrl capacitance
            set ratio [expr {$capacitance / $hand}]
        } message]} {
            check "varactor_bench C at VDD against the gate area" 0 $message
        } else {
            check "varactor_bench sweep ends at VDD" [expr {abs($vctrl - 1.2) < 1e-6}] "last VCTRL $vctrl V"
            check "varactor_bench C at VDD against the gate area" [expr {$ratio >= $low && $ratio <= $high}] \
                "bench $capacitance fF, hand $hand fF, ratio $ratio outside $low to $high"
            puts "note varactor_bench: C at VCTRL = VDD [format %.3f $capacitance] fF, hand [format %.3f $hand] fF\
                from [dict get $areas P] and [dict get $areas N] um2 at C_ox [format %.3f $oxide] fF/um2, ratio [format %.4f $ratio]"

            lassign [curve [file join $dir varactor_cv.txt]] code result
            check "varactor_bench C-V file read by varactor_cv" [expr {!$code}] [string range $result 0 200]
            if {!$code} {
                check "varactor_bench schematic curve is monotonic" [expr {[printed $result monotonic] == 1}] \
                    "monotonic [printed $result monotonic]"
            }
        }

        set case [file join $root tests cases varactor_one_side.spice]
        if {[catch {
            lassign [bench_run varactor_bench_one_side $case] dir output
            lassign [last_point [file join $dir varactor_cv.txt]] vctrl whole
        } message]} {
            check "varactor_bench band fails one whole side" 0 $message
        } else {
            set ratio [expr {$whole / $hand}]
            check "varactor_bench band fails one whole side" [expr {$ratio < $low || $ratio > $high}] \
                "one side gives $whole fF, hand $hand fF, ratio $ratio"
        }
    }
}
