set root [file dirname [file dirname [file normalize [info script]]]]
set env(PDK_ROOT) [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK) ihp-sg13g2

proc check {name ok {why ""}} {
    if {$ok} {
        puts "pass $name"
    } else {
        puts "fail $name: $why"
    }
}

# Fresh run folder under build/tests.
proc run_folder {name} {
    set dir [file join $::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run a generator in Magic with stdin commands; return {exit-code output}.
proc magic_run {dir script command} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set code [catch {
        exec magic -dnull -noconsole -rcfile $rc [file join $::root $script] \
            << "$command\n" 2>@1
    } output options]
    set exit 0
    if {$code} {
        set exit 1
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set exit [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $exit $output]
}

# ngspice in batch mode in its own folder, with the kit's .spiceinit beside the deck.
proc ngspice_run {dir deck} {
    set init [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set text [read $init]
    close $init
    set init [open [file join $dir .spiceinit] w]
    puts $init "$text
set num_threads=1"
    close $init
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$code} {
        error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
}

# Value printed as "name = number" by ngspice, or an error.
proc printed {output name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value]
            || ![string is double -strict $value]} {
        error "no number printed for $name"
    }
    return $value
}

# A testbench deck made runnable outside signoff: models, supply and the cells
# given in includes take the place of the subcircuits xschem wrote into it.
proc bench_deck {dir bench corner includes} {
    set in [open [file join $::root build bench $bench.spice]]
    set lines [lrange [split [read $in] \n] 1 end]
    close $in
    set body {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set inside 1
        }
        if {!$inside} {
            lappend body $line
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
    }
    set deck [file join $dir $bench.spice]
    set out [open $deck w]
    puts $out "$bench outside signoff at $corner"
    puts $out ".lib cornerMOSlv.lib mos_$corner\n.param vdd=1.2"
    foreach file $includes {
        puts $out ".include $file"
    }
    puts $out [join $body \n]
    close $out
    return [file tail $deck]
}

# The ring and shield deck on one GDS with extra -rd settings; return {exit-code report-text output}.
proc ring_deck {gds report args} {
    file delete -force $report
    set defines {}
    foreach setting $args {
        lappend defines -rd $setting
    }
    set code [catch {
        exec klayout -b -r [file join $::root layout checks ring_shield.drc] \
            -rd input=$gds -rd report=$report {*}$defines 2>@1
    } output]
    set text ""
    if {[file readable $report]} {
        set in [open $report]
        set text [read $in]
        close $in
    }
    return [list $code $text $output]
}

# An argument list with one value changed, or the pair left out when value is "-".
proc with {base key value} {
    set index [lsearch -exact $base $key]
    if {$value eq "-"} {
        return [lreplace $base $index $index+1]
    }
    return [lreplace $base $index+1 $index+1 $value]
}

# SHAPE RECORDS
# A record as a dict: cell, box {x1 y1 x2 y2}, area and pins {name {layer x y}}
# in port order; an error names the first line that does not read.
proc shape_read {path} {
    if {![file readable $path]} {
        error "no shape record $path"
    }
    set in [open $path]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set record [dict create pins {}]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set numbers [lrange $words [expr {$key eq "pin" ? 3 : 1}] end]
        set counts {cell 2 box 5 area 2 pin 5}
        set ok [expr {[dict exists $counts $key] && [llength $words] == [dict get $counts $key]}]
        if {$ok && $key ne "cell"} {
            foreach value $numbers {
                set ok [expr {$ok && [string is double -strict $value] && ![string match -nocase *nan* $value]}]
            }
        }
        if {$ok && $key ne "pin" && [dict exists $record $key]} {
            set ok 0
        }
        if {$ok && $key eq "pin" && [dict exists $record pins [lindex $words 1]]} {
            set ok 0
        }
        if {!$ok} {
            error "$path:$number: unreadable line '$line'"
        }
        switch $key {
            cell {dict set record cell [lindex $words 1]}
            box - area {dict set record $key $numbers}
            pin {dict set record pins [lindex $words 1] [lrange $words 2 end]}
        }
    }
    foreach key {cell box area} {
        if {![dict exists $record $key]} {
            error "$path holds no $key line"
        }
    }
    if {![dict size [dict get $record pins]]} {
        error "$path holds no pin"
    }
    lassign [dict get $record box] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1 || abs(($x2 - $x1) * ($y2 - $y1) - [dict get $record area]) > 1e-6} {
        error "$path: area [dict get $record area] is not that of the box [dict get $record box]"
    }
    return $record
}

# Differences of two records, one phrase each, empty where they are the same.
# Coordinates are on the 5 nm grid, so 1 nm tells a step from rounding.
proc shape_differences {built committed} {
    set out {}
    foreach key {cell box area} {
        set a [dict get $built $key]
        set b [dict get $committed $key]
        if {[llength $a] != [llength $b]} {
            lappend out "$key $a, committed $b"
            continue
        }
        foreach x $a y $b {
            if {$key eq "cell" ? $x ne $y : abs($x - $y) > 1e-3} {
                lappend out "$key $a, committed $b"
                break
            }
        }
    }
    set pins [dict get $built pins]
    set kept [dict get $committed pins]
    if {[dict keys $pins] ne [dict keys $kept]} {
        lappend out "pins [dict keys $pins], committed [dict keys $kept]"
    }
    dict for {name pin} $pins {
        if {![dict exists $kept $name]} {
            continue
        }
        lassign $pin layer x y
        lassign [dict get $kept $name] kept_layer kept_x kept_y
        if {$layer ne $kept_layer || abs($x - $kept_x) > 1e-3 || abs($y - $kept_y) > 1e-3} {
            lappend out "pin $name $pin, committed [dict get $kept $name]"
        }
    }
    return $out
}

# Differences of a built record from its committed one; an error where either
# does not read.
proc shape_check {built committed} {
    return [shape_differences [shape_read $built] [shape_read $committed]]
}

# GENERATOR ARGUMENTS
# A cell's arguments from sizing/sizes.tcl (sourced by the test), less the keys in drop.
proc sized {cell {drop {}}} {
    set words {}
    dict for {key value} [dict get $::sizes $cell] {
        if {$key ni $drop} {
            lappend words -$key $value
        }
    }
    return $words
}

proc prefixed {prefix words} {
    set out {}
    foreach {key value} $words {
        lappend out -$prefix[string range $key 1 end] $value
    }
    return $out
}
