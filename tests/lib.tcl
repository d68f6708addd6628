# Helpers for the unit tests: each test prints "pass NAME" or "fail NAME: why".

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
