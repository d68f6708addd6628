source [file join [file dirname [info script]] lib.tcl]

set steps [file join $root bench bank_steps.py]
set cases [file join $root tests cases]
set env(OPENBLAS_NUM_THREADS) 1

# Run the step script; return {exit-code output}.
proc steps {args} {
    set code [catch {exec python3 $::steps {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases bank_steps_$name.txt]
}

# Accepted with these three figures.
proc figures {name result error_pct monotonic worst} {
    lassign $result code output
    if {$code} {
        check "bank_steps $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    set found [list [printed $output step_err_pct] [printed $output monotonic] [printed $output dnl_worst_code]]
    lassign $found got_pct got_monotonic got_worst
    check "bank_steps $name" [expr {abs($got_pct - $error_pct) <= 1e-5 * max(1, $error_pct) && $got_monotonic == $monotonic
        && $got_worst == $worst}] "printed $found, expected $error_pct $monotonic $worst"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name result pattern} {
    lassign $result code output
    check "bank_steps $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# CODES FILES
figures "ideal bank" [steps [case ideal]] 0 1 1
figures "largest error at a low code" [steps [case low]] 30 1 2
figures "largest error at a high code" [steps [case high]] 30 1 13
figures "short MSB is not monotonic" [steps [case nonmonotonic]] [expr {700.0 / 9}] 0 7
figures "one code equal to the previous is not monotonic" [steps [case equal]] 100 0 5
figures "one code 1 aF above the previous is monotonic" [steps [case rising]] 99.99 1 5

refused "missing file fails" [steps [case absent]] missing
refused "garbled file fails" [steps [case garbled]] garbled
refused "truncated file fails" [steps [case truncated]] truncated
refused "non-finite value fails" [steps [case nan]] non-finite

set dir [run_folder bank_steps_bad]
close [open [file join $dir empty.txt] w]
refused "empty file fails" [steps [file join $dir empty.txt]] empty

set in [open [case ideal]]
set text [read $in]
close $in
set out [open [file join $dir cut.txt] w]
puts -nonewline $out [string range $text 0 end-3]
close $out
refused "file cut inside a line fails" [steps [file join $dir cut.txt]] truncated

set out [open [file join $dir extra.txt] w]
puts -nonewline $out "$text[lindex [split $text \n] end-1]\n"
close $out
refused "seventeen values fail" [steps [file join $dir extra.txt]] garbled

set out [open [file join $dir unit.txt] w]
puts -nonewline $out "[lindex [split $text \n] 0]fF\n[join [lrange [split $text \n] 1 end] \n]"
close $out
refused "a value with its unit fails" [steps [file join $dir unit.txt]] garbled

# as signoff runs it, from the run folder
file copy -force [case ideal] [file join $dir bank_codes.txt]
set env(SIGNOFF_DIR) $dir
figures "codes file found in SIGNOFF_DIR" [steps] 0 1 1
unset env(SIGNOFF_DIR)

# C_ON AGAINST THE MIM AREA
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

# Width and length in um of every cap_cmim in a netlist.
proc mim_sizes {netlist} {
    set in [open $netlist]
    set text [string map {"\n+" " "} [read $in]]
    close $in
    set params {}
    foreach line [regexp -all -inline -line -nocase {^\.param\s+.*$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set params [string tolower $name] $value
        }
    }
    set sizes {}
    foreach line [regexp -all -inline -line -nocase {^x\S*\s+\S+\s+\S+\s+cap_cmim\s.*$} $text] {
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
        lappend sizes $size
    }
    return $sizes
}

# A run folder with the resistor and MIM models beside the bench deck.
proc bench_run {name bench netlist} {
    set dir [run_folder $name]
    set models [file join $dir models.spice]
    set out [open $models w]
    puts $out ".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ"
    close $out
    return [list $dir [ngspice_run $dir [bench_deck $dir $bench tt [list $models $netlist]]]]
}

# DC resistance in Ohm of one rhigh 0.5 um wide and length um long, on the kit model.
proc bias_resistance {length} {
    set dir [run_folder swcap_bench_rhigh]
    set out [open [file join $dir rhigh.spice] w]
    puts $out "rhigh at DC
.lib cornerRES.lib res_typ
XR a 0 0 rhigh w=0.5u l=${length}u b=0 m=1
I1 0 a dc 1u
.control
op
let r_dc = v(a) / 1e-6
print r_dc
.endc
.end"
    close $out
    set r [printed [ngspice_run $dir rhigh.spice] r_dc]
    if {!($r > 0)} {
        error "rhigh of $length um reads $r Ohm"
    }
    return $r
}

# Hand off-state parallel resistance from the bench's C_off, the bias
# resistance r and the plate capacitance c1 in fF.
proc off_resistance {run r c1} {
    set coff [printed $run coff_ff]
    if {!(2 * $coff < $c1)} {
        error "C_off of $coff fF is not under half a plate of $c1 fF"
    }
    set x [expr {2 * $coff * $c1 / ($c1 - 2 * $coff)}]
    return [expr {2 * $r * (($c1 + $x) / $c1) ** 2}]
}

# The bench's off-state parallel resistance, Q_off / (omega C_off).
proc bench_off_resistance {run} {
    set coff [printed $run coff_ff]
    set q [printed $run q_off]
    if {!($coff > 0 && $q > 0)} {
        error "C_off $coff fF, Q_off $q"
    }
    return [expr {$q / (2 * acos(-1) * 2.44e9 * $coff * 1e-15)}]
}

set netlist [file join $root build netlist swcap.spice]
set bench [file join $root build bench swcap_tb.spice]
if {![file readable $netlist] || ![file readable $bench]} {
    check "swcap_bench con against the MIM area" 0 "no $netlist or $bench (make netlists benches)"
} else {
    # the symbol's pins reach the nets that the control block reads
    set in [open $bench]
    set text [read $in]
    close $in
    foreach line {"xon p_on n_on vdd 0 0 swcap" "xoff p_off n_off 0 vmid 0 swcap" "xls p_ls n_ls 0 vmid 0 swcap"} {
        check "swcap_bench wires [lindex $line 0]" [regexp -line -nocase "^[join $line {\s+}]\\s*$" $text] \
            "the bench has no line '$line'"
    }

    # Two MIMs in series give C_MIM / 2 for equal plates. The area term of
    # 1.5 fF/um2 alone sits 2 to 3% under the kit's model, which adds a
    # perimeter term, so a 10% band holds and a plate too many or too few fails.
    if {[catch {mim_sizes $netlist} sizes]} {
        check "swcap_bench con against the MIM area" 0 $sizes
    } elseif {[llength $sizes] != 2} {
        check "swcap_bench con against the MIM area" 0 "[llength $sizes] cap_cmim in $netlist, expected 2"
    } else {
        set plates {}
        foreach size $sizes {
            lappend plates [expr {1.5 * [lindex $size 0] * [lindex $size 1]}]
        }
        lassign $plates c1 c2
        set hand [expr {$c1 * $c2 / ($c1 + $c2)}]
        set tolerance 0.10

        if {[catch {
            set run [lindex [bench_run swcap_bench swcap_tb $netlist] 1]
            set con [printed $run con_ff]
            set ratio [expr {$con / $hand}]
        } message]} {
            check "swcap_bench con against the MIM area" 0 $message
        } else {
            check "swcap_bench con against the MIM area" [expr {abs($ratio - 1) <= $tolerance}] \
                "bench $con fF, hand $hand fF"
            puts "note swcap_bench: C_on [format %.3f $con] fF, hand [format %.3f $hand] fF from plates of\
                [join [lmap size $sizes {join $size " x "}] { and }] um, ratio [format %.4f $ratio]"
        }

        # OFF-STATE PARALLEL RESISTANCE AGAINST THE BIAS RESISTOR
        # Driven differentially, BIAS is a virtual ground, and each of nd and
        # ns sees C1 from its plate, its bias resistor R and X to ground (its
        # junctions and 2 C_ds). For 1/R << omega X the unit's differential
        # parallel resistance is 2 R ((C1 + X) / C1)^2, and C_off is
        # C1 X / (C1 + X) / 2, which gives X. R is the kit model's DC value of
        # the rhigh length that the sizes give; C1 is the area value above.
        if {[catch {
            source [file join $root sizing sizes.tcl]
            set unit [dict get $sizes swcap]
            set r_dc [bias_resistance [expr {[dict get $unit rl] * [dict get $unit rnx]}]]
            set rp_hand [off_resistance $run $r_dc $c1]
            set rp_bench [bench_off_resistance $run]
            set rp_ratio [expr {$rp_bench / $rp_hand}]
        } message_rp]} {
            check "swcap_bench off-state R_p against the bias resistor" 0 $message_rp
        } else {
            check "swcap_bench off-state R_p against the bias resistor" [expr {abs($rp_ratio - 1) <= 0.15}] \
                "bench [format %.4g $rp_bench] Ohm, hand [format %.4g $rp_hand] Ohm"
            puts "note swcap_bench: off-state R_p [format %.1f [expr {$rp_bench / 1e3}]] kOhm, hand\
                [format %.1f [expr {$rp_hand / 1e3}]] kOhm from R [format %.1f [expr {$r_dc / 1e3}]] kOhm, ratio [format %.4f $rp_ratio]"
            set short [file join $root tests cases swcap_short_bias.spice]
            if {[catch {
                set run_short [lindex [bench_run swcap_bench_short_bias swcap_tb $short] 1]
                set rp_short [expr {[bench_off_resistance $run_short] / [off_resistance $run_short $r_dc $c1]}]
            } message]} {
                check "swcap_bench off-state band fails half the bias resistance" 0 $message
            } else {
                check "swcap_bench off-state band fails half the bias resistance" [expr {abs($rp_short - 1) > 0.15}] \
                    "ratio [format %.4f $rp_short] against the hand value of the full length"
            }
        }

        set case [file join $root tests cases swcap_one_plate.spice]
        if {[catch {printed [lindex [bench_run swcap_bench_one_plate swcap_tb $case] 1] con_ff} shorted]} {
            check "swcap_bench band fails a unit with one plate" 0 $shorted
        } else {
            check "swcap_bench band fails a unit with one plate" [expr {abs($shorted / $hand - 1) > $tolerance}] \
                "one plate gives $shorted fF, hand $hand fF"
        }
    }
}

# BANK BENCH INTO THE STEP SCRIPT
set netlist [file join $root build netlist bank4.spice]
set bench [file join $root build bench bank_tb.spice]
if {![file readable $netlist] || ![file readable $bench]} {
    check "bank_bench codes file read by bank_steps" 0 "no $netlist or $bench (make netlists benches)"
} else {
    set in [open $bench]
    set text [read $in]
    close $in
    check "bank_bench wires xbank" [regexp -line -nocase {^xbank\s+p\s+n\s+b0\s+b1\s+b2\s+b3\s+vmid\s+0\s+bank4\s*$} $text] \
        "the bench has no line 'xbank p n b0 b1 b2 b3 vmid 0 bank4'"

    # B0 switches one unit of the fifteen, so code 1 is one LSB above code 0
    if {[catch {
        lassign [bench_run bank_bench bank_tb $netlist] dir output
        set c0 [printed $output c00]
        set c1 [printed $output c01]
        set lsb [expr {([printed $output c15] - $c0) / 15}]
    } message]} {
        check "bank_bench codes file read by bank_steps" 0 $message
    } else {
        lassign [steps [file join $dir bank_codes.txt]] code result
        check "bank_bench codes file read by bank_steps" [expr {!$code}] [string range $result 0 200]
        check "bank_bench code 1 is one LSB" [expr {abs(($c1 - $c0) / $lsb - 1) < 0.10}] \
            "C(1) - C(0) = [expr {$c1 - $c0}] fF, LSB $lsb fF"
    }
}
