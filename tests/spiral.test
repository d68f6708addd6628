source [file join [file dirname [info script]] lib.tcl]
source [file join $root model inductor.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set lvs_deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
set cases [file join $root tests cases]
set errors_script [file join $root bench spiral_errors.py]
set obstructions obsactive,obspoly,obsm1,obsm2,obsm3,obsm4,obsm5,obsm6,obsm7
set pick {6 10 5 360}
set other {4 8 3 220}
set dir [run_folder spiral]

proc near {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc sizes {geometry} {
    lassign $geometry n w s d_out
    return "-n $n -w $w -s $s -d_out $d_out"
}

# DRAWING
# The generator and its IND post-step, as the Makefile runs them, after the
# given commands.
proc draw {name geometry {before ""}} {
    set gds [file join $::dir $name.gds]
    lassign [magic_run $::dir layout/spiral.tcl "$before\nspiral::main -name spiral [sizes $geometry] -gds $gds.magic"] code output
    if {$code} {
        error "layout/spiral.tcl failed: [string range $output end-300 end]"
    }
    exec $::python [file join $::root layout post indmarks.py] $gds.magic $gds.magic.marks $gds
    file delete $gds.magic $gds.magic.marks
    return $gds
}

# TOPMETAL2 PIECES
# Polygons of the geometry that touch or overlap are one piece, as the deck
# merges them. Coordinates in nm, so that every test is exact.
proc cross {ax ay bx by cx cy} {
    return [expr {($bx - $ax) * ($cy - $ay) - ($by - $ay) * ($cx - $ax)}]
}

proc on_segment {ax ay bx by px py} {
    return [expr {min($ax, $bx) <= $px && $px <= max($ax, $bx) && min($ay, $by) <= $py && $py <= max($ay, $by)}]
}

proc segments_meet {ax ay bx by cx cy dx dy} {
    set d1 [cross $cx $cy $dx $dy $ax $ay]
    set d2 [cross $cx $cy $dx $dy $bx $by]
    set d3 [cross $ax $ay $bx $by $cx $cy]
    set d4 [cross $ax $ay $bx $by $dx $dy]
    if {$d1 * $d2 < 0 && $d3 * $d4 < 0} {
        return 1
    }
    return [expr {($d1 == 0 && [on_segment $cx $cy $dx $dy $ax $ay])
        || ($d2 == 0 && [on_segment $cx $cy $dx $dy $bx $by])
        || ($d3 == 0 && [on_segment $ax $ay $bx $by $cx $cy])
        || ($d4 == 0 && [on_segment $ax $ay $bx $by $dx $dy])}]
}

proc inside {x y points} {
    set in 0
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xi yi
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xj yj
        if {($yi > $y) != ($yj > $y) && $x < ($xj - $xi) * ($y - $yi) / double($yj - $yi) + $xi} {
            set in [expr {!$in}]
        }
    }
    return $in
}

proc edges {points} {
    set out {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lappend out [list {*}[lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] \
            {*}[lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]]]
    }
    return $out
}

proc polygons_meet {a b} {
    foreach ea [edges $a] {
        foreach eb [edges $b] {
            if {[segments_meet {*}$ea {*}$eb]} {
                return 1
            }
        }
    }
    return [expr {[inside {*}[lrange $a 0 1] $b] || [inside {*}[lrange $b 0 1] $a]}]
}

proc root_of {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc pieces {geometry} {
    set polygons {}
    foreach shape [dict get $geometry polygons] {
        lassign $shape layer points
        if {$layer eq "TopMetal2"} {
            lappend polygons [lmap v $points {expr {round($v * 1000)}}]
        }
    }
    set count [llength $polygons]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[polygons_meet [lindex $polygons $i] [lindex $polygons $j]]} {
                lset parent [root_of $parent $j] [root_of $parent $i]
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [root_of $parent $i]
    }
    return [llength [lsort -unique $roots]]
}

# THE KIT'S DECK
# Extraction alone (--net_only); returns the inductor3 sizes in um.
proc deck_sizes {name gds} {
    set run [file join $::dir lvs_$name]
    file mkdir $run
    if {[catch {exec $::python $::lvs_deck --layout=$gds --run_dir=$run --topcell=spiral --net_only 2>@1} output]} {
        error "the kit's LVS deck failed: [string range $output end-300 end]"
    }
    set text [read_text [file join $run [file rootname [file tail $gds]]_extracted.cir]]
    set lines [regexp -all -inline -line -nocase {^\S+(?:\s+\S+){4}\s+inductor3\s.*$} $text]
    if {[llength $lines] != 1} {
        error "the deck extracted [llength $lines] inductor3 from $gds"
    }
    set sizes [dict create]
    foreach key {w s d nr_r} {
        if {![regexp -nocase "\\s$key=(\[0-9.e+-\]+)(u?)(\\s|$)" [lindex $lines 0] -> number micro]} {
            error "no $key in '[lindex $lines 0]'"
        }
        dict set sizes $key [expr {$key eq "nr_r" || $micro ne "" ? $number : $number * 1e6}]
    }
    return $sizes
}

# DRAWN AGAINST THE GEOMETRY
# w, s and d within the 1% that LVS allows; the TopMetal2 pieces exactly.
# The deck takes d from the extent edge of the core that no port touches
# nor meets at a corner. An odd N puts LC on the top edge, so no edge is
# left and the deck reads d = 0; layout/spiral.tcl refuses odd N
# (tests/spiral_args.test).
set drawn [dict create]
foreach {name geometry} [list pick $pick other $other] {
    set label "spiral_lvs [join $geometry /]"
    set expected [spiral::geometry {*}$geometry]
    set lvs [dict get $expected lvs]
    set count [pieces $expected]
    check "$label TopMetal2 pieces of the geometry" [expr {$count == [dict get $lvs nr_r]}] \
        "$count pieces, the geometry says nr_r [dict get $lvs nr_r]"
    if {[catch {
        dict set drawn $name [draw $name $geometry]
        deck_sizes $name [dict get $drawn $name]
    } found]} {
        check "$label deck" 0 $found
        continue
    }
    set keys [expr {[dict get $expected join_side] < 0 ? {w s d} : {w s}}]
    foreach key $keys {
        check "$label $key" [near [dict get $found $key] [dict get $lvs $key] 0.01] \
            "deck [dict get $found $key] um, geometry [dict get $lvs $key] um"
    }
    check "$label nr_r" [expr {[dict get $found nr_r] == $count}] \
        "deck [dict get $found nr_r], TopMetal2 pieces $count"
    puts "note $label: deck w [dict get $found w] s [dict get $found s] d [dict get $found d] nr_r [dict get $found nr_r];\
        geometry w [dict get $lvs w] s [dict get $lvs s] d [dict get $lvs d], $count pieces"
    if {"d" ni $keys} {
        puts "note $label: LC leaves at the top, and the deck reads d [dict get $found d] um against [dict get $lvs d] um,\
            so this spiral cannot pass the kit's LVS"
    }
}

# SUBSTRATE RING
# Neither diffusion nor Metal1 crosses the cut above the coil, and the
# ring's Metal1 runs up to it from both sides.
if {![dict exists $drawn pick]} {
    check "spiral_ring cut above the coil" 0 "no GDS of the pick was drawn"
} else {
    lassign [dict get [spiral::geometry {*}$pick] sub_ring cut_box] x1 y1 x2 y2
    set y1 [expr {$y1 - 0.5}]
    set y2 [expr {$y2 + 0.5}]
    set commands [list "gds read [dict get $drawn pick]" "load spiral"]
    foreach {probe bx1 bx2 types} [list cut [expr {$x1 + 0.01}] [expr {$x2 - 0.01}] allactive,allm1 \
            left [expr {$x1 - 0.2}] [expr {$x1 - 0.1}] allm1 right [expr {$x2 + 0.1}] [expr {$x2 + 0.2}] allm1] {
        lappend commands "box ${bx1}um ${y1}um ${bx2}um ${y2}um" "select clear" "select area $types" \
            "puts \"probe $probe: \[lindex \[what -list\] 0\]\"" "select clear"
    }
    lappend commands "quit -noprompt"
    lassign [magic_run $dir layout/extract.tcl [join $commands \n]] code output
    set found [dict create]
    foreach {- probe types} [regexp -all -inline -line {^probe (\w+): (.*)$} $output] {
        dict set found $probe [string trim $types]
    }
    if {[dict size $found] != 3} {
        check "spiral_ring cut above the coil" 0 "exit $code: [string range $output end-300 end]"
    } else {
        check "spiral_ring cut above the coil" \
            [expr {[dict get $found cut] eq "" && [dict get $found left] ne "" && [dict get $found right] ne ""}] \
            "in the cut '[dict get $found cut]', Metal1 left '[dict get $found left]', right '[dict get $found right]'"
    }
}

# OWN EXTRACTION
set schematic [file join $dir spiral_ports.spice]
write_text $schematic ".subckt spiral LA LB LC SUB\n.ends spiral\n"

# Run layout/extract.tcl after the given commands; return {exit-code output}.
proc extract_run {cell gds schematic spice geometry {before ""}} {
    return [magic_run $::dir layout/extract.tcl \
        "$before\nextract::main -cell $cell -gds $gds -schematic $schematic [sizes $geometry] -spice $spice"]
}

proc refused {name result pattern spice} {
    lassign $result code output
    check "spiral_extract $name" [expr {$code == 1 && [regexp -line "^error: .*$pattern" $output] && ![file exists $spice]}] \
        "exit $code: [string range $output end-300 end]"
}

# Capacitors of a netlist {name a b farads}.
proc capacitors {text} {
    set out {}
    foreach {- name a b value} [regexp -all -inline -line {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\$.*)?\s*$} $text] {
        if {![regexp {^([0-9.e+-]+)([fp]?)$} $value -> number suffix]} {
            error "unreadable capacitor value $value"
        }
        lappend out [list $name $a $b [expr {$number * [dict get {"" 1.0 f 1e-15 p 1e-12} $suffix]}]]
    }
    return $out
}

# Faults of the substrate network: each spiral share to the substrate ends
# on a node of its own, which carries the model's R and C to bulk.
proc network_faults {text model bulk} {
    set faults {}
    set tops {}
    dict for {pin part} [inductor::substrate $model] {
        set tag [string tolower $pin]
        set oxide [regexp -all -inline -line "^Cspiral_$tag\\d+\\s+\\S+\\s+(\\S+)\\s" $text]
        if {[llength $oxide] != 2} {
            lappend faults "[expr {[llength $oxide] / 2}] Cspiral_$tag lines, not 1"
            continue
        }
        set top [lindex $oxide 1]
        lappend tops $top
        if {![regexp -line "^Rsub_$tag\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+tc1=(\\S+)\\s+tc2=(\\S+)\\s*$" $text -> a b ohms tc1 tc2]} {
            lappend faults "no line Rsub_$tag NODE NODE OHMS tc1= tc2="
        } elseif {$a ne $top || $b ne $bulk || ![near $ohms [dict get $part r] 1e-5]
                || ![near $tc1 [dict get $part tc1] 1e-5] || ![near $tc2 [dict get $part tc2] 1e-5]} {
            lappend faults "Rsub_$tag $a $b $ohms tc1=$tc1 tc2=$tc2, the model's $top $bulk [dict get $part r]\
                tc1=[dict get $part tc1] tc2=[dict get $part tc2]"
        }
        if {![regexp -line "^Csub_$tag\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s*$" $text -> a b farads]} {
            lappend faults "no line Csub_$tag NODE NODE FARADS"
        } elseif {$a ne $top || $b ne $bulk || ![near $farads [dict get $part c] 1e-5]} {
            lappend faults "Csub_$tag $a $b $farads, the model's $top $bulk [dict get $part c]"
        }
    }
    if {[llength [lsort -unique $tops]] != 3 || $bulk in $tops} {
        lappend faults "the shares end on [join $tops {, }]"
    }
    return $faults
}

if {![dict exists $drawn pick]} {
    check "spiral_extract pick" 0 "no GDS of the pick was drawn"
} else {
    set gds [dict get $drawn pick]
    set spice [file join $dir spiral.spice]
    lassign [extract_run spiral $gds $schematic $spice $pick] code output
    set model [inductor::build {*}$pick]
    set split [dict get $model split]
    set lvs [dict get [spiral::geometry {*}$pick] lvs]
    if {$code || ![file exists $spice]} {
        check "spiral_extract pick" 0 "exit $code: [string range $output end-300 end]"
    } else {
        set text [read_text $spice]
        check "spiral_extract ports in the schematic's order" [regexp -line {^\.subckt spiral LA LB LC SUB$} $text] \
            "no line '.subckt spiral LA LB LC SUB'"
        set line "Xinductor LA LC LB SUB inductor3 w=[format %g [dict get $lvs w]]u s=[format %g [dict get $lvs s]]u\
            d=[format %g [dict get $lvs d]]u nr_r=[dict get $lvs nr_r]"
        check "spiral_extract inductor3 on its four nets as drawn" [regexp -line "^[string map {. \\.} $line]$" $text] \
            "no line '$line'"

        # the split against the model's, and its sum against Magic's own
        # capacitance of the winding with the spiral kept
        set shares [dict create]
        set leads 0.0
        foreach capacitor [capacitors $text] {
            lassign $capacitor name a b farads
            if {[regexp {^Cspiral_(la|lc|lb)} $name -> pin]} {
                dict set shares $pin $farads
            } elseif {![string match Csub_* $name]} {
                set leads [expr {$leads + $farads}]
            }
        }
        if {[dict size $shares] != 3} {
            check "spiral_extract split" 0 "[dict size $shares] spiral capacitors, not 3"
        } else {
            set own [expr {[dict get $shares la] + [dict get $shares lc] + [dict get $shares lb]}]
            check "spiral_extract split as the model's" \
                [expr {[near [dict get $shares la] [expr {$own * $split}] 1e-5] && [near [dict get $shares lb] [expr {$own * $split}] 1e-5]
                    && [near [dict get $shares lc] [expr {$own * (1.0 - 2.0 * $split)}] 1e-5]}] \
                "shares [dict values $shares] of $own F, split $split"
            set faults [network_faults $text $model SUB]
            check "spiral_extract substrate network under each share as the model's" [expr {![llength $faults]}] \
                [join $faults "; "]

            # Magic reads the fill obstructions over IND as fringe shields, so
            # they are erased here as in the extraction.
            set whole [file join $dir whole.spice]
            lassign [magic_run $dir layout/extract.tcl [join [list "cd $dir" "gds read $gds" "load spiral" "tech unlock *" \
                "select top cell" "select clear" "erase $obstructions" "extract do local" "extract all" "ext2spice lvs" \
                "ext2spice cthresh 0" "ext2spice -o $whole" "quit -noprompt"] \n]] code output
            set totals [expr {[file exists $whole] ? [capacitors [read_text $whole]] : {}}]
            if {[llength $totals] != 1} {
                check "spiral_extract split sums to Magic's total" 0 "Magic's own run gave [llength $totals] capacitors"
            } else {
                set total [lindex $totals 0 3]
                check "spiral_extract split sums to Magic's total" [near [expr {$own + $leads}] $total 0.005] \
                    "split [expr {$own * 1e15}] fF and leads [expr {$leads * 1e15}] fF against Magic's [expr {$total * 1e15}] fF"
                puts "note spiral_extract: Magic [format %.2f [expr {$total * 1e15}]] fF with the spiral kept, split\
                    [format %.2f [expr {$own * 1e15}]] fF, leads outside IND [format %.2f [expr {$leads * 1e15}]] fF,\
                    the model's oxide capacitance [format %.2f [expr {[dict get $model c_ox] * 1e15}]] fF"
            }
        }
    }

    # REFUSALS
    set plain [file join $dir plain.gds]
    magic_run $dir layout/extract.tcl [join [list "cellname create plain" "load plain" "box 0um 0um 10um 10um" \
        "paint metal1" "label A c metal1" "select top cell" "gds write $plain" "quit -noprompt"] \n]
    set plain_ports [file join $dir plain_ports.spice]
    write_text $plain_ports ".subckt plain A\n.ends plain\n"
    set spice [file join $dir refused.spice]
    refused "a cell without the spiral fails" [extract_run plain $plain $plain_ports $spice $pick] \
        "plain holds no IND region" $spice
    refused "a missing GDS fails" [extract_run spiral [file join $dir absent.gds] $schematic $spice $pick] \
        "no GDS at" $spice
    refused "other generator arguments fail" [extract_run spiral $gds $schematic $spice {6 10 5 365}] \
        "the IND region of spiral spans" $spice
    set garble {
        rename extract::magic_netlist extract::magic_netlist_real
        proc extract::magic_netlist {cell path} {
            set result [extract::magic_netlist_real $cell $path]
            set in [open $path]
            set text [read $in]
            close $in
            set out [open $path w]
            puts $out [regsub {(C\S*\s+\S+\s+\S+\s+[0-9.]+)[fp]} $text {\1x}]
            close $out
            return $result
        }
    }
    refused "a garbled Magic netlist fails" [extract_run spiral $gds $schematic $spice $pick $garble] \
        "Magic's netlist .* is garbled at line" $spice
    set empty {
        rename extract::magic_netlist extract::magic_netlist_real
        proc extract::magic_netlist {cell path} {
            set result [extract::magic_netlist_real $cell $path]
            close [open $path w]
            return $result
        }
    }
    refused "an empty Magic netlist fails" [extract_run spiral $gds $schematic $spice $pick $empty] \
        "Magic's netlist .* is garbled" $spice

    # the pick drawn again with its SUB label or ring changed
    set faults {
        "a ring without its SUB label fails" {
            rename draw::pin draw::pin_drawn
            proc draw::pin {name layer x y index} {
                if {$name ne "SUB"} {
                    draw::pin_drawn $name $layer $x $y $index
                }
            }
        } "spiral has 0 SUB labels, not one on its substrate ring"
        "a doubled SUB label fails" {
            rename draw::pin draw::pin_drawn
            proc draw::pin {name layer x y index} {
                draw::pin_drawn $name $layer $x $y $index
                if {$name eq "SUB"} {
                    box [expr {-$x}]um ${y}um [expr {-$x}]um ${y}um
                    label SUB c $layer
                }
            }
        } "spiral has 2 SUB labels"
        "a SUB label on a corner tap off the ring fails" {
            rename draw::pin draw::pin_drawn
            proc draw::pin {name layer x y index} {
                if {$name eq "SUB"} {
                    draw::rect ptap -189 -189 -187 -187
                    draw::rect metal1 -189 -189 -187 -187
                    set x -188
                    set y -188
                }
                draw::pin_drawn $name $layer $x $y $index
            }
        } "the SUB label of spiral at \\(-188.000, -188.000\\) um is off its substrate ring"
        "a ring without its right side fails" {
            rename draw::rect draw::rect_drawn
            proc draw::rect {layer x1 y1 x2 y2} {
                if {$x1 < 190} {
                    draw::rect_drawn $layer $x1 $y1 $x2 $y2
                }
            }
        } "no metal1 at the ring right probe"
        "a ring of Metal1 without PTAP fails" {
            rename draw::rect draw::rect_drawn
            proc draw::rect {layer x1 y1 x2 y2} {
                if {$layer ni {ptap ptapc}} {
                    draw::rect_drawn $layer $x1 $y1 $x2 $y2
                }
            }
        } "the SUB label of spiral is on \\S+, not on Magic's substrate"
    }
    set index 0
    foreach {name before pattern} $faults {
        if {[catch {draw fault[incr index] $pick $before} faulty]} {
            check "spiral_extract $name" 0 $faulty
            continue
        }
        refused $name [extract_run spiral $faulty $schematic $spice $pick] $pattern $spice
    }

    # SUBCELL
    # The spiral turned by 90 degrees inside another cell, read with gds
    # readonly so that its IND marks are written again, beside a piece of
    # floating Metal2.
    set holder [file join $dir holder.gds]
    magic_run $dir layout/extract.tcl [join [list "gds readonly true" "gds read $gds" "cellname create holder" \
        "load holder" "box 1000um 500um 1000um 500um" "getcell spiral 90 child 0 0" "box 300um 300um 320um 320um" \
        "paint metal2" "select top cell" "gds write $holder" "quit -noprompt"] \n]
    set holder_ports [file join $dir holder_ports.spice]
    write_text $holder_ports ".subckt holder\n.ends holder\n"
    set spice [file join $dir holder.spice]
    lassign [extract_run holder $holder $holder_ports $spice $pick] code output
    if {$code || ![file exists $spice]} {
        check "spiral_extract spiral as a turned subcell" 0 "exit $code: [string range $output end-300 end]"
    } else {
        set text [read_text $spice]
        set nets [lrange [lindex [regexp -all -inline -line {^Xinductor\s.*$} $text] 0] 1 4]
        set shares 0.0
        foreach capacitor [capacitors $text] {
            lassign $capacitor name a b farads
            if {[string match Cspiral_* $name]} {
                set shares [expr {$shares + $farads}]
            }
        }
        set faults [network_faults $text $model [lindex $nets 3]]
        check "spiral_extract spiral as a turned subcell" \
            [expr {[llength [lsort -unique $nets]] == 4 && ![llength $faults]
                && [info exists own] && [near $shares $own 0.005] && [regexp -line {^\* .*centre 1000\.000 500\.000 um$} $text]}] \
            "inductor3 on $nets, spiral capacitance [expr {$shares * 1e15}] fF; [join $faults {; }]"
        check "spiral_extract floating metal gets a DC path" [regexp -line {^Rfloat0 \S+ 0 1e15$} $text] \
            "no Rfloat line for the Metal2 piece"
    }
}

# ERROR SCRIPT
# Run bench/spiral_errors.py; return {exit-code output}.
proc errors_run {arguments {temperature 27}} {
    if {$temperature eq "-"} {
        unset -nocomplain ::env(SIGNOFF_TEMP)
    } else {
        set ::env(SIGNOFF_TEMP) $temperature
    }
    set code [catch {exec python3 $::errors_script {*}$arguments 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_TEMP)
    return [list $code $output]
}

proc errors_refused {name result pattern} {
    lassign $result code output
    check "spiral_errors $name" [expr {$code && [regexp -line "^error: .*$pattern" $output]
        && ![regexp -line {^\s*\w+\s*=} $output]}] "exit $code: [string range $output 0 200]"
}

proc case {name} {
    return [file join $::cases spiral_run_$name.txt]
}

# figures of a good log against the model run here
set log [read_text [case good]]
set model [inductor::build {*}$pick]
set figures [inductor::figures $model 2.44e9 27.0]
lassign [errors_run [list [case good]]] code output
if {$code} {
    check "spiral_errors good log" 0 "exit $code: [string range $output 0 300]"
} else {
    set l_pct [expr {100.0 * ([printed $log l_nh] / ([dict get $figures l_eff] * 1e9) - 1.0)}]
    set q_pct [expr {100.0 * ([printed $log q] / [dict get $figures q] - 1.0)}]
    check "spiral_errors good log" \
        [expr {abs([printed $output l_err_pct] - $l_pct) < 0.01 && abs([printed $output q_err_pct] - $q_pct) < 0.02}] \
        "printed [printed $output l_err_pct] and [printed $output q_err_pct], hand $l_pct and $q_pct"
}

errors_refused "missing log fails" [errors_run [list [case absent]]] missing
errors_refused "garbled value fails" [errors_run [list [case garbled]]] garbled
errors_refused "missing figure fails" [errors_run [list [case no_q]]] "missing q"
errors_refused "figure printed twice fails" [errors_run [list [case twice]]] "printed 2 times"
errors_refused "non-finite figure fails" [errors_run [list [case nan]]] non-finite
errors_refused "truncated log fails" [errors_run [list [case truncated]]] "missing srf_ghz"
errors_refused "no temperature fails" [errors_run [list [case good]] -] SIGNOFF_TEMP
errors_refused "garbled temperature fails" [errors_run [list [case good]] 27C] SIGNOFF_TEMP
set bad [run_folder spiral_errors_bad]
write_text [file join $bad empty.log] ""
errors_refused "empty log fails" [errors_run [list [file join $bad empty.log]]] empty
file copy -force [case good] [file join $bad run.log]
set env(SIGNOFF_DIR) $bad
lassign [errors_run {}] code output
check "spiral_errors log found in SIGNOFF_DIR" [expr {!$code && [regexp -line {^l_err_pct = } $output]}] \
    "exit $code: [string range $output 0 200]"
unset env(SIGNOFF_DIR)

# BENCH
# the deck on our extraction with the model attached, at 27 C
set bench [file join $root build bench spiral_tb.spice]
set subcircuit [file join $root build study inductor inductor3.spice]
set extraction [file join $dir spiral.spice]
if {![file readable $bench] || ![file readable $subcircuit] || ![file readable $extraction]} {
    check "spiral_bench within 5% of the model at 27 C" 0 \
        "no $bench, $subcircuit or $extraction (make build/bench/spiral_tb.spice studies)"
} else {
    check "spiral_bench wires xdut" [regexp -line -nocase {^xdut\s+la\s+lb\s+lc\s+0\s+spiral\s*$} [read_text $bench]] \
        "the bench has no line 'xdut la lb lc 0 spiral'"
    set run [run_folder spiral_bench]
    if {[catch {
        set output [ngspice_run $run [bench_deck $run spiral_tb tt [list $subcircuit $extraction]]]
        write_text [file join $run run.log] $output
        lassign [errors_run [list [file join $run run.log]]] code errors
        if {$code} {
            error $errors
        }
    } message]} {
        check "spiral_bench within 5% of the model at 27 C" 0 $message
    } else {
        set l_err [printed $errors l_err_pct]
        set q_err [printed $errors q_err_pct]
        check "spiral_bench within 5% of the model at 27 C" [expr {abs($l_err) <= 5 && abs($q_err) <= 5}] \
            "L off by $l_err%, Q by $q_err%"
        puts "note spiral_bench at 27 C: L [printed $output l_nh] nH, Q [printed $output q], SRF [printed $output srf_ghz] GHz\
            against the model's [printed $errors srf_model_ghz] GHz; errors L $l_err%, Q $q_err%, SRF [printed $errors srf_err_pct]%"
    }
}
