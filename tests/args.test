source [file join [file dirname [info script]] lib.tcl]
source [file join $root sizing sizes.tcl]
foreach generator {pair varactor swcap bank corebias spiral isoring} {
    source [file join $root layout $generator.tcl]
}

set dir [run_folder args]
set inner_gds [file join $root build gds pair_n.gds]

# GENERATORS
# The arguments of the build, and each spec with the prefix that its
# arguments carry
set generators [dict create \
    pair [concat -name t [sized pair_n]] \
    varactor [concat -name t [sized varactor type]] \
    swcap [concat -name t [sized swcap]] \
    bank [concat -name t [sized bank4] [prefixed unit_ [sized swcap]]] \
    corebias [concat -name t [sized corebias]] \
    spiral [concat -name t [sized spiral]] \
    isoring [list -name t -inner pair_n -inner_gds $inner_gds] \
]
set specs [dict create]
dict for {generator -} $generators {
    dict set specs $generator [list [set ${generator}::spec] ""]
}
dict lappend specs bank [dict remove $swcap::spec name gds] unit_

# Refusal of the generator's options, or "" where they are taken.
proc refusal {generator argv} {
    if {[catch {${generator}::options $argv} message]} {
        return $message
    }
    return ""
}

# The message names the argument as it was given.
proc names {message name} {
    return [regexp -- "(^|\\s)-$name\\M" $message]
}

# CASES FROM EACH SPEC
# Just below and just above every bound, a garbled value and the argument
# left out; a real steps by the 5 nm grid and a whole number by one.
dict for {generator good} $generators {
    set base [concat $good -gds [file join $dir $generator.gds]]
    set message [refusal $generator $base]
    check "args $generator takes the built sizes" [expr {$message eq ""}] $message

    foreach {spec prefix} [dict get $specs $generator] {
        dict for {key rule} $spec {
            lassign $rule kind low high
            set name $prefix$key
            set cases [list missing -]
            switch $kind {
                text {
                    lappend cases empty ""
                }
                word {
                    lappend cases garbled "[lindex $low 0]x"
                }
                int {
                    lappend cases below [expr {$low - 1}] above [expr {$high + 1}] \
                        garbled $low.0 garbled ${low}x
                }
                real {
                    lappend cases below [format %.3f [expr {$low - 0.005}]] \
                        above [format %.3f [expr {$high + 0.005}]] garbled ${low}um
                }
            }
            foreach {what value} $cases {
                set message [refusal $generator [with $base -$name $value]]
                set words [dict get {missing "missing argument" empty "is empty" below "below the least"
                    above "above the most" garbled "must be"} $what]
                check "args $generator -$name $what '$value' refused" \
                    [expr {[names $message $name] && [string first $words $message] >= 0}] \
                    "message '$message'"
            }

            # each bound itself is taken by the spec
            if {$kind in {int real}} {
                set own {}
                foreach other [dict keys $spec] {
                    lappend own -$other [lindex $base [lsearch -exact $base -$prefix$other]+1]
                }
                foreach bound [lsort -unique -real [list $low $high]] {
                    set failed [catch {args::parse $spec [with $own -$key $bound]} message]
                    check "args $generator -$name at $bound taken" [expr {!$failed}] $message
                }
            }
        }
    }

    set message [refusal $generator [concat $base -surplus 1]]
    check "args $generator unknown argument refused" [names $message surplus] "message '$message'"
    set message [refusal $generator [lrange $base 0 end-1]]
    check "args $generator odd word count refused" [string match "*-name value pairs*" $message] "message '$message'"
}

# CROSS-CHECKS THE SPEC CANNOT HOLD
# case: {generator argument value words-of-the-refusal}
set cross {
    pair -nf 6 "argument -nf is 6, which does not split into 4 units"
    pair -nf 2 "argument -nf is 2, which does not split into 4 units"
    varactor -nf 10 "argument -nf is 10, which does not split into 4 units"
    swcap -nf 6 "argument -nf is 6, not odd"
    swcap -rnx 7 "argument -rnx is 7, not even"
    bank -unit_nf 6 "argument -unit_nf is 6, not odd"
    bank -unit_rnx 7 "argument -unit_rnx is 7, not even"
    corebias -src 84 "argument -src is 84, not a multiple of 8"
    corebias -ref 6 "argument -ref is 6, not a multiple of 4"
    spiral -n 5 "argument -n is 5, odd"
}
foreach {generator key value words} $cross {
    set base [concat [dict get $generators $generator] -gds [file join $dir $generator.gds]]
    set message [refusal $generator [with $base $key $value]]
    check "args $generator $key $value refused" [expr {[string first $words $message] >= 0}] "message '$message'"
}

set base [concat [dict get $generators varactor] -gds [file join $dir varactor.gds]]
set message [refusal varactor [concat $base -type pmos]]
check "args varactor -type refused" [string match "unknown argument -type" $message] "message '$message'"

set base [concat [dict get $generators isoring] -gds [file join $dir isoring.gds]]
set message [refusal isoring [with $base -inner_gds [file join $dir none.gds]]]
check "args isoring -inner_gds unreadable refused" \
    [string match "argument -inner_gds: cannot read *" $message] "message '$message'"

# the spiral's own geometry refuses what the grid and the turns do not allow
foreach {n w s d_out words} {
    6 10.003 5 360 "W 10.003 um is off the 5 nm grid"
    6 10 5.002 360 "S 5.002 um is off the 5 nm grid"
    6 10 5 360.005 "d_out 360.005 um is off the 5 nm grid"
    6 10 5 120 "d_out is too small for 6 turns"
} {
    set failed [catch {spiral::geometry $n $w $s $d_out} message]
    check "args spiral geometry $n $w $s $d_out refused" \
        [expr {$failed && [string first $words $message] >= 0}] "message '$message'"
}

# MAIN IN MAGIC
# One run a generator: main refuses its first number just below the least,
# or the second argument left out where the spec holds no number, exits 1 and
# writes no GDS. The isoring run first reads GDS files that hold no pair_n,
# in the same session.
set garbled [file join $dir garbled.gds]
set out [open $garbled w]
puts $out "not a GDS stream"
close $out
set isoring_cases [string map [list @garbled $garbled @inner $inner_gds @dir $dir] {
foreach {index gds inner} {1 @garbled pair_n 2 @inner pair_x} {
    set failed [catch {isoring::build [isoring::options [list -name t -inner $inner -inner_gds $gds -gds @dir/iso$index.gds]]} message]
    puts "case $index $failed $message"
}
}]

dict for {generator good} $generators {
    set spec [lindex [dict get $specs $generator] 0]
    set key -[lindex [dict keys $spec] 1]
    set value -
    dict for {name rule} $spec {
        lassign $rule kind low
        if {$kind in {int real}} {
            set key -$name
            set value [expr {$kind eq "int" ? $low - 1 : [format %.3f [expr {$low - 0.005}]]}]
            break
        }
    }
    set gds [file join $dir main_$generator.gds]
    set argv [concat [with $good $key $value] -gds $gds]
    set before [expr {$generator eq "isoring" ? $isoring_cases : ""}]
    lassign [magic_run $dir layout/$generator.tcl "$before\n${generator}::main $argv"] code output
    set said [regexp -line -- "^error: .*$key\\M" $output]
    check "args $generator main refuses $key $value" \
        [expr {$code == 1 && $said && ![file exists $gds] && ![file exists $gds.shape]}] \
        "exit $code, output [string range $output end-300 end]"
    dict set outputs $generator $output
}
set output [dict get $outputs isoring]
foreach index {1 2} inner {pair_n pair_x} what {"a garbled GDS" "a GDS without the cell"} {
    check "args isoring -inner_gds of $what refused" \
        [expr {[regexp -line "^case $index 1 argument -inner: no cell $inner in " $output]
            && ![file exists [file join $dir iso$index.gds]]}] \
        "output [string range $output end-300 end]"
}
