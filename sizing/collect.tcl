set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizes.tcl]
source [file join $here size.tcl]

namespace eval collect {
    variable corners {tt ss_hot ff_cold fs sf}
    variable spec [file join $::root build signoff primitives spec]
    variable netlists [file join $::root build signoff primitives netlists]
    # ss_cold was not run for the primitives: its decks are the ss_hot ones
    # (ss models, 1.08 V, wcs) at -40 C
    variable cold_from ss_hot
    variable cold_temp -40
}

# Varactor C at the 25 VCTRL points of the curve the bench writes.
proc collect::curve {path} {
    set rows {}
    foreach line [split [string trim [size::read $path "C-V curve"]] \n] {
        if {[llength $line] != 2} {
            error "$path: garbled line '$line'"
        }
        foreach value $line {
            if {![size::finite $value]} {
                error "$path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] != 25} {
        error "$path: [llength $rows] points, the bench steps VCTRL in 25"
    }
    return [lmap row $rows {lindex $row 1}]
}

# Figures of the bank and varactor benches from their run folders and the
# name of the simulator's log there.
proc collect::bench_figures {corner bank varactor log} {
    set out {}
    set path [file join $bank $log]
    set text [size::read $path "bank log"]
    for {set code 0} {$code < 16} {incr code} {
        set tag [format %02d $code]
        lappend out $corner.bank_c${tag}_ff [size::printed $text c$tag $path] \
            $corner.bank_g${tag}_us [size::printed $text g$tag $path]
    }
    set path [file join $varactor $log]
    set text [size::read $path "varactor log"]
    foreach name {c_min_ff c_max_ff q_low q_mid q_high} {
        lappend out $corner.varactor_$name [size::printed $text $name $path]
    }
    set index 0
    foreach value [curve [file join $varactor varactor_cv.txt]] {
        lappend out $corner.varactor_c[format %02d $index]_ff $value
        incr index
    }
    return $out
}

# The ss_hot decks of the bank and varactor benches, moved to -40 C and run
# on the same extracted netlists.
proc collect::run_cold {work} {
    variable spec
    variable cold_from
    variable cold_temp
    foreach bench {bank varactor} {
        set from [file join $spec $bench $cold_from]
        set dir [file join $work $bench]
        file delete -force $dir
        file mkdir $dir
        file copy [file join $from cells.spice] $dir
        set deck [size::read [file join $from run.sp] "bench deck"]
        set count [regsub -all -line {^\.temp\s+\S+\s*$} $deck ".temp $cold_temp" deck]
        if {$count != 1} {
            error "$from/run.sp: expected one .temp line, found $count"
        }
        size::write [file join $dir run.sp] $deck
        size::ngspice $dir run.sp
    }
}

# Differential capacitance of the wiring on OUTP and OUTN in an extracted
# pair: capacitors between them count whole, capacitors to other nets
# (AC ground in the core) count a quarter of their sum.
proc collect::wiring {path} {
    set across 0.0
    set ground 0.0
    foreach line [split [size::read $path "extracted netlist"] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
        set a [regsub {__.*} $a {}]
        set b [regsub {__.*} $b {}]
        set value [string map {f e-15 a e-18 p e-12} $value]
        if {![size::finite $value]} {
            error "$path: capacitor value '$value' is not a number"
        }
        set tank [expr {($a in {OUTP OUTN}) + ($b in {OUTP OUTN})}]
        if {$tank == 2 && $a ne $b} {
            set across [expr {$across + $value}]
        } elseif {$tank == 1} {
            set ground [expr {$ground + $value}]
        }
    }
    if {$across + $ground <= 0} {
        error "$path: no capacitor on OUTP or OUTN"
    }
    return [expr {($across + $ground / 4.0) * 1e15}]
}

# The run must have judged the files now built: every input that
# report.json names must still have the hash it recorded.
proc collect::same_run {report} {
    set text [size::read $report "sign-off report"]
    set inputs [regexp -all -inline {"(build/[^"]+)":\s*"([0-9a-f]{64})"} $text]
    if {[llength $inputs] == 0} {
        error "$report names no inputs"
    }
    foreach {- path hash} $inputs {
        set file [file join $::root $path]
        if {![file exists $file]} {
            error "$path, an input of the run, is gone"
        }
        if {[lindex [exec sha256sum $file] 0] ne $hash} {
            error "$path changed since the run of $report; run signoff again"
        }
    }
}

proc collect::main {out} {
    variable corners
    variable spec
    variable netlists
    set commit [string trim [exec git -C $::root rev-parse --short HEAD]]
    if {[string trim [exec git -C $::root status --porcelain -- layout schematic bench sizing/sizes.tcl sizing/sizes.spice]] ne ""} {
        error "layout, schematic, bench or sizes differ from commit $commit, so the run could not be named"
    }
    same_run [file join [file dirname $spec] report.json]
    set figures {}
    foreach corner $corners {
        lappend figures {*}[bench_figures $corner [file join $spec bank $corner] [file join $spec varactor $corner] run.log]
    }
    set work [file join $::root build sizing primitives ss_cold]
    run_cold $work
    lappend figures {*}[bench_figures ss_cold [file join $work bank] [file join $work varactor] ngspice.log]
    foreach cell {pair_n_iso pair_p} {
        lappend figures $cell.wiring_diff_ff [wiring [file join $netlists $cell.spice]]
    }
    foreach cell {pair_n pair_p} {
        lappend figures $cell.nf [dict get $::sizes $cell nf]
    }

    set file [open $out w]
    puts $file "# generated by sizing/collect.tcl on commit $commit, [clock format [clock seconds] -format %Y-%m-%d], from the run of"
    puts $file "# `signoff run signoff/primitives.toml` on that build; ss_cold from its ss_hot bank and varactor decks at -40 C"
    foreach {name value} $figures {
        puts $file "$name = $value"
    }
    close $file
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $root sizing primitives.txt]}]
    if {[catch {collect::main $out} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
