source [file join [file dirname [info script]] lib.tcl]

set script [file join $root bench imbalance.py]
set cases [file join $root tests cases]
unset -nocomplain env(SIGNOFF_DIR)

# Run the imbalance script; return {exit-code output}.
proc imbalance {args} {
    set code [catch {exec python3 $::script {*}$args 2>@1} output]
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases imbalance_$name.txt]
}

# Accepted with these figures, each {name value}.
proc figures {name result expected} {
    lassign $result code output
    if {$code} {
        check "imbalance $name" 0 "exit $code: [string range $output 0 200]"
        return
    }
    set ok 1
    set found {}
    foreach {figure value} $expected {
        if {[catch {printed $output $figure} got]} {
            set ok 0
            lappend found $figure missing
            continue
        }
        lappend found $figure $got
        if {abs($got - $value) > 1e-4 * max(1, abs($value))} {
            set ok 0
        }
    }
    check "imbalance $name" $ok "printed $found, expected $expected"
}

# Refused with a message that names the fault, and no figure printed.
proc refused {name result pattern} {
    lassign $result code output
    check "imbalance $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

# ARITHMETIC
figures "equal nodes" [imbalance [case equal]] {imb_pair_n_pct 0 pair_n_c_a_ff 20 pair_n_c_b_ff 20}
figures "second node larger" [imbalance [case b_larger]] [list imb_pair_n_pct [expr {100.0 / 20.5}]]
figures "first node larger" [imbalance [case a_larger]] [list imb_pair_n_pct [expr {100.0 / 20.5}]]
figures "just past 3%" [imbalance [case past_limit]] {imb_pair_n_pct 3.031}
figures "just past 3%, nodes swapped" [imbalance [case past_limit_reversed]] {imb_pair_n_pct 3.031}
figures "just under 3%" [imbalance [case under_limit]] {imb_pair_n_pct 2.969}

# WORST POINT
figures "worst point in the middle" [imbalance [case worst_middle]] \
    [list imb_varactor_pct [expr {100.0 / 10.5}] varactor_worst_at 0.3 varactor_c_b_ff 11]
figures "worst point last" [imbalance [case groups]] \
    [list imb_pair_n_pct [expr {100.0 / 20.5}] imb_pair_p_pct 0 imb_varactor_pct [expr {80.0 / 10.4}] varactor_worst_at 1.2]
figures "worst point first" [imbalance [case worst_first]] \
    [list imb_varactor_pct [expr {80.0 / 10.4}] varactor_worst_at 1.2 varactor_c_a_ff 10.8]
figures "tie takes the first point" [imbalance [case worst_tie]] \
    [list imb_varactor_pct [expr {100.0 / 10.5}] varactor_worst_at 0 varactor_c_a_ff 10]

# BAD FILES
refused "missing file fails" [imbalance [case absent]] missing
refused "garbled value fails" [imbalance [case garbled]] "not a number"
refused "short line fails" [imbalance [case short]] expected
refused "non-finite value fails" [imbalance [case nan]] "not finite"
refused "negative capacitance fails" [imbalance [case negative]] "not positive"
refused "point given twice fails" [imbalance [case twice]] twice
refused "truncated file fails" [imbalance [case truncated]] truncated
set dir [run_folder imbalance_bad]
close [open [file join $dir empty.txt] w]
refused "empty file fails" [imbalance [file join $dir empty.txt]] empty

# HAND CHECK ON THE EXTRACTED PAIR
# The bench on pair_n's R+C extraction with its transistors taken out must read
# the sum of the extracted capacitors from each tank node to the other nets.
set dir [run_folder balance_bench]
if {[catch {exec signoff extract [file join $root signoff primitives.toml] pair_n 2>@1} output]} {
    check "balance hand check: extraction" 0 [string range $output end-300 end]
    return
}
set in [open [file join $root build extracted pair_n.spice]]
set netlist [read $in]
close $in
set kept {}
set hand {OUTP 0.0 OUTN 0.0}
foreach line [split $netlist \n] {
    if {[regexp -nocase {^x} $line]} {
        continue
    }
    lappend kept $line
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value]} {
        if {![string is double -strict $value]} {
            check "balance hand check: capacitor values" 0 "unread value in '$line'"
            return
        }
        set nets [lmap node [list $one $two] {lindex [split [string map {__ \x01} $node] \x01] 0}]
        foreach node {OUTP OUTN} {
            if {([lindex $nets 0] eq $node) != ([lindex $nets 1] eq $node)} {
                dict set hand $node [expr {[dict get $hand $node] + $value * 1e15}]
            }
        }
    }
}
set out [open [file join $dir pair_n_caps.spice] w]
puts $out [join $kept \n]
close $out

# the other cells of the bench stand in as empty subcircuits
set out [open [file join $dir stubs.spice] w]
puts $out ".subckt pair_p OUTP OUTN S B\n.ends\n.subckt pair_n_iso OUTP OUTN S BODY NISO SUB\n.ends"
puts $out ".subckt varactor P N CTRL NW\n.ends"
close $out

if {[catch {
    ngspice_run $dir [bench_deck $dir balance_tb tt [list pair_n_caps.spice stubs.spice]]
    # the stubs hold no capacitance, which the script refuses, so the line is read here
    set in [open [file join $dir imbalance.txt]]
    set text [read $in]
    close $in
    if {![regexp -line {^pair_n 0 (\S+) (\S+)$} $text -> c_outp c_outn]} {
        error "no pair_n line in imbalance.txt: $text"
    }
    set bench [dict create OUTP $c_outp OUTN $c_outn]
} why]} {
    check "balance hand check: bench runs" 0 $why
    return
}
# a few ohms of wiring in series with femtofarads move the figure by far
# under 1%, so 1% still catches a swapped node or a factor of 2
foreach node {OUTP OUTN} {
    set ratio [expr {[dict get $bench $node] / [dict get $hand $node]}]
    puts "note balance hand check $node: bench [format %.3f [dict get $bench $node]] fF, sum of extracted capacitors [format %.3f [dict get $hand $node]] fF"
    check "balance bench reads the extracted capacitance of $node" [expr {abs($ratio - 1) < 0.01}] "ratio $ratio"
}
