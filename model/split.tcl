set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] layout extract.tcl]
source [file join $here segments.tcl]

namespace eval split {
    variable spec {
        cell  {text}
        gds   {text}
        n     {int 2 12}
        w     {real 2 30}
        s     {real 2 30}
        d_out {real 20 1000}
        out   {text}
    }
    variable magic_layer {TopMetal2 metal7 TopMetal1 metal6}
    variable via_border 500 ;# nm of metal round a cut in Magic's via6 type, as layout/spiral.tcl draws it
}

proc split::main {args} {
    args::run {
        variable spec
        split::build [args::parse $spec $args]
    }
    exit 0
}

proc split::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

proc split::box_at {t x1 y1 x2 y2} {
    lassign [extract::transform_point $t $x1 $y1] ax ay
    lassign [extract::transform_point $t $x2 $y2] bx by
    box [um [expr {min($ax, $bx)}]] [um [expr {min($ay, $by)}]] [um [expr {max($ax, $bx)}]] [um [expr {max($ay, $by)}]]
}

# LABELS
# Magic leaves the points of its split 45-degree tiles unattached to a
# label there, so a label goes to the first of its points (nm) where
# getnode finds it on the metal. The erase of a label that missed takes
# every label on that point, so those placed there before (in kept) go
# back. Returns {name type x y} of the label placed.
proc split::place {t name type points kept} {
    foreach {px py} $points {
        box_at $t $px $py $px $py
        label $name c $type
        box_at $t [expr {$px - 50}] [expr {$py - 50}] [expr {$px + 50}] [expr {$py + 50}]
        select clear
        select area $type
        set found [expr {[llength [lindex [what -list] 0]] ? [getnode] : ""}]
        select clear
        if {$found eq $name} {
            return [list $name $type $px $py]
        }
        box_at $t $px $py $px $py
        erase labels
        foreach earlier $kept {
            lassign $earlier other other_type ox oy
            if {$ox == $px && $oy == $py} {
                label $other c $other_type
            }
        }
    }
    lassign $points x y
    error "no point of $type near ([format %.3f [expr {$x / 1000.0}]], [format %.3f [expr {$y / 1000.0}]]) um takes the label $name"
}

# Writes whole.spice (the winding as drawn, one net) and split.spice (one
# net per segment) into out, both by Magic's ext2spice with cthresh 0.
proc split::build {options} {
    variable magic_layer
    variable via_border
    dict with options {}
    set gds [file normalize $gds]
    set out [file normalize $out]
    if {![file isfile $gds]} {
        error "no GDS at $gds"
    }
    set geometry [spiral::geometry $n $w $s $d_out]
    set winding [segments::check_winding [segments::winding $geometry]]
    set spiral [extract::locate $gds $cell $geometry]
    set t [dict get $spiral transform]
    file mkdir $out
    cd $out
    foreach file {whole.spice split.spice} {
        file delete $file
    }

    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "Magic read no cell $cell from $gds"
    }
    load $cell
    set flat ${cell}_flat
    flatten $flat
    load $flat
    tech unlock *
    select top cell
    select clear
    erase [join $extract::obstructions ,]

    # WHOLE
    extract::magic_netlist $flat [file join $out whole.spice]

    # VIAS OUT
    # Erasing the contact type takes both metals with it, so they are
    # painted back over each cut.
    foreach cut [dict get $geometry vias] {
        lassign [lmap v $cut {segments::nm $v}] x1 y1 x2 y2
        box_at $t [expr {$x1 - $via_border}] [expr {$y1 - $via_border}] [expr {$x2 + $via_border}] [expr {$y2 + $via_border}]
        erase via6
        paint metal6
        paint metal7
    }

    # SLITS
    foreach slit [segments::slits $geometry $winding] {
        lassign $slit layer x1 y1 x2 y2
        box_at $t $x1 $y1 $x2 $y2
        erase [dict get $magic_layer $layer]
    }

    # LABELS
    # the port labels of the leads go, each piece takes its segment's name
    foreach {pin layer pin_box} [dict get $geometry pins] {
        lassign [lmap v $pin_box {segments::nm $v}] x1 y1 x2 y2
        box_at $t [expr {$x1 - 100}] [expr {$y1 - 100}] [expr {$x2 + 100}] [expr {$y2 + 100}]
        erase labels
    }
    # the middle of every piece first, so that a label tried near an end
    # finds its neighbour labelled already when it falls on the wrong side
    set kept {}
    set later {}
    foreach label [segments::labels $geometry $winding] {
        lassign $label name layer points
        set type [dict get $magic_layer $layer]
        if {[catch {place $t $name $type [lrange $points 0 13] $kept} placed]} {
            lappend later [list $name $type [lrange $points 14 end]]
        } else {
            lappend kept $placed
        }
    }
    foreach label $later {
        lassign $label name type points
        lappend kept [place $t $name $type $points $kept]
    }

    # SPLIT
    lassign [extract::magic_netlist $flat [file join $out split.spice]] substrate aliases
    set names [lmap label [segments::labels $geometry $winding] {lindex $label 0}]
    dict for {name group} $aliases {
        set ours [lmap alias $group {expr {$alias in $names ? $alias : [continue]}}]
        if {[llength $ours] > 1} {
            error "the pieces [join [lsort -unique $ours] {, }] are still one net after the split"
        }
    }
    puts "split: [llength $names] pieces of [dict get $spiral name] in $out"
}

# The test structures of segments::structures in a cell of their own,
# extracted into out/stack.spice.
proc split::stack {args} {
    args::run {
        set options [args::parse {out {text}} $args]
        set out [file normalize [dict get $options out]]
        file mkdir $out
        cd $out
        file delete stack.spice
        units microns
        load stack
        foreach structure [segments::structures] {
            polygon metal7 {*}[lindex $structure 1]
        }
        set kept {}
        foreach structure [segments::structures] {
            lassign $structure name points x y
            set x [segments::nm $x]
            set y [segments::nm $y]
            lappend kept [place {1 0 0 1 0 0} $name metal7 [list $x $y [expr {$x + 500}] $y [expr {$x - 500}] $y] $kept]
        }
        extract::magic_netlist stack [file join $out stack.spice]
        puts "split: test structures in [file join $out stack.spice]"
    }
    exit 0
}
