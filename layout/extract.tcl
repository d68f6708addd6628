set here [file dirname [file normalize [info script]]]
source [file join $here args.tcl]
source [file join [file dirname $here] model inductor.tcl]

namespace eval extract {
    variable spec {
        cell      {text}
        gds       {text}
        schematic {text}
        spice     {text}
        n         {int 2 12}
        w         {real 2 30}
        s         {real 2 30}
        d_out     {real 20 1000}
    }
    variable ind_layer {27 0}
    variable ind_pin {27 2}
    variable ind_text {27 25}
    variable magic_layer {TopMetal2 metal7 TopMetal1 metal6}
    # TopMetal2, TopMetal1 and TopVia2, taken out inside IND
    variable winding {via6 metal7 rm7 metal6 rm6}
    # Magic reads the fill obstructions that its own GDS writes over IND
    # (x/23) as types on the metal planes, where they take the fringe of
    # every edge they touch: 189 fF against 457 fF on the spiral. They are
    # no conductor, so they are erased before either extraction.
    variable obstructions {obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7}
    variable probe_depth 0.5 ;# um outside the IND edge where a lead is probed
    variable float_ohm 1e15
    variable tie_ohm 1e-3
}

proc extract::main {args} {
    args::run {
        variable spec
        extract::build [args::parse $spec $args]
    }
    exit 0
}

# GDS RECORDS
# Magic's GDS input drops IND (27/0), its pins (27/2) and their texts
# (27/25), so the spiral is found from the file itself.

proc extract::real8 {bytes} {
    binary scan $bytes cu head
    binary scan $bytes @1cu7 digits
    set mantissa 0
    foreach digit $digits {
        set mantissa [expr {$mantissa * 256 + $digit}]
    }
    set value [expr {$mantissa / double(2 ** 56) * 16.0 ** (($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# {unit structures}: unit in nm per database unit; each structure holds
# shapes on layer 27 {layer datatype points}, every text {layer datatype
# string x y} and refs {name flags mag angle cols rows xy}.
proc extract::read_gds {path} {
    set in [open $path rb]
    set data [read $in]
    close $in
    set size [string length $data]
    if {$size < 4 || ![binary scan $data Sucu length type] || $type != 0} {
        error "$path is no GDS file (it has no HEADER record)"
    }
    set structures [dict create]
    set unit ""
    set name ""
    set element {}
    set position 0
    set ended 0
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "$path is cut short at byte $position"
        }
        binary scan $data @${position}Sucucu length type kind
        if {$length < 4 || $position + $length > $size} {
            error "$path has a broken record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        incr position $length
        switch -- $type {
            3 {
                set unit [expr {[real8 [string range $body 8 15]] * 1e9}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name [dict create shapes {} texts {} refs {}]
            }
            8 - 45 {
                set element [dict create kind shape]
            }
            9 {
                set element [dict create kind path]
            }
            10 - 11 {
                set element [dict create kind ref flags 0 mag 1.0 angle 0.0 cols 1 rows 1]
            }
            12 {
                set element [dict create kind text]
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            14 - 22 - 46 {
                binary scan $body S datatype
                dict set element datatype $datatype
            }
            16 {
                binary scan $body I* xy
                dict set element xy $xy
            }
            18 {
                dict set element sname [string trimright $body \0]
            }
            19 {
                binary scan $body SS cols rows
                dict set element cols $cols
                dict set element rows $rows
            }
            25 {
                dict set element string [string trimright $body \0]
            }
            26 {
                binary scan $body Su flags
                dict set element flags $flags
            }
            27 {
                dict set element mag [real8 $body]
            }
            28 {
                dict set element angle [real8 $body]
            }
            17 {
                if {$name eq "" || ![dict exists $element kind]} {
                    error "$path has an element outside a structure at byte $position"
                }
                if {[catch {
                    switch [dict get $element kind] {
                        shape {
                            if {[dict get $element layer] == 27} {
                                dict update structures $name cell {
                                    dict lappend cell shapes [list [dict get $element layer] \
                                        [dict get $element datatype] [dict get $element xy]]
                                }
                            }
                        }
                        text {
                            dict update structures $name cell {
                                dict lappend cell texts [list [dict get $element layer] [dict get $element datatype] \
                                    [dict get $element string] {*}[lrange [dict get $element xy] 0 1]]
                            }
                        }
                        ref {
                            dict update structures $name cell {
                                dict lappend cell refs [lmap key {sname flags mag angle cols rows xy} {
                                    dict get $element $key
                                }]
                            }
                        }
                    }
                }]} {
                    error "$path has a broken element before byte $position"
                }
                set element {}
            }
        }
    }
    if {!$ended || $unit eq ""} {
        error "$path is cut short: it has no ENDLIB or no UNITS record"
    }
    return [dict create unit $unit structures $structures]
}

# PLACEMENTS
# A transform {a b c d tx ty} maps x y to (a x + b y + tx, c x + d y + ty).
proc extract::transform_point {t x y} {
    lassign $t a b c d tx ty
    return [list [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]]
}

proc extract::compose {outer inner} {
    lassign $outer a1 b1 c1 d1 x1 y1
    lassign $inner a2 b2 c2 d2 x2 y2
    return [list [expr {$a1 * $a2 + $b1 * $c2}] [expr {$a1 * $b2 + $b1 * $d2}] \
        [expr {$c1 * $a2 + $d1 * $c2}] [expr {$c1 * $b2 + $d1 * $d2}] \
        [expr {$a1 * $x2 + $b1 * $y2 + $x1}] [expr {$c1 * $x2 + $d1 * $y2 + $y1}]]
}

# {structure transform} of every placement under top, top first.
proc extract::placements {structures top {t {1 0 0 1 0 0}} {depth 0}} {
    if {$depth > 64} {
        error "the GDS hierarchy under $top is deeper than 64 levels"
    }
    set found [list [list $top $t]]
    foreach ref [dict get $structures $top refs] {
        lassign $ref sname flags mag angle cols rows xy
        if {![dict exists $structures $sname]} {
            error "$top places $sname, which the GDS does not hold"
        }
        set radians [expr {$angle * acos(-1.0) / 180.0}]
        set flip [expr {$flags & 0x8000 ? -1 : 1}]
        set cosine [expr {$mag * cos($radians)}]
        set sine [expr {$mag * sin($radians)}]
        lassign $xy x0 y0 x1 y1 x2 y2
        set steps {{0 0}}
        if {[llength $xy] == 6} {
            set steps {}
            for {set i 0} {$i < $cols} {incr i} {
                for {set j 0} {$j < $rows} {incr j} {
                    lappend steps [list [expr {$i * ($x1 - $x0) / double($cols) + $j * ($x2 - $x0) / double($rows)}] \
                        [expr {$i * ($y1 - $y0) / double($cols) + $j * ($y2 - $y0) / double($rows)}]]
                }
            }
        }
        foreach step $steps {
            lassign $step dx dy
            set local [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] \
                [expr {$x0 + $dx}] [expr {$y0 + $dy}]]
            lappend found {*}[placements $structures $sname [compose $t $local] [expr {$depth + 1}]]
        }
    }
    return $found
}

# SPIRALS
# Every placed structure that holds IND, in its own coordinates in nm: IND
# bounding box and area, the pin boxes by their texts, the SUB label.
proc extract::spirals {library top} {
    variable ind_layer
    variable ind_pin
    variable ind_text
    set unit [dict get $library unit]
    set structures [dict get $library structures]
    if {![dict exists $structures $top]} {
        error "the GDS holds no cell $top; its cells are [lsort [dict keys $structures]]"
    }
    set found {}
    foreach placement [placements $structures $top] {
        lassign $placement name t
        set cell [dict get $structures $name]
        set area 0.0
        set xs {}
        set ys {}
        set boxes {}
        foreach shape [dict get $cell shapes] {
            lassign $shape layer datatype xy
            set points [lmap v $xy {expr {round($v * $unit)}}]
            if {[list $layer $datatype] eq $ind_layer} {
                set sum 0.0
                set count [expr {[llength $points] / 2}]
                for {set i 0} {$i < $count} {incr i} {
                    set j [expr {($i + 1) % $count}]
                    set sum [expr {$sum + [lindex $points [expr {2 * $i}]] * [lindex $points [expr {2 * $j + 1}]]
                        - [lindex $points [expr {2 * $j}]] * [lindex $points [expr {2 * $i + 1}]]}]
                }
                set area [expr {$area + abs($sum) / 2.0}]
                foreach {x y} $points {
                    lappend xs $x
                    lappend ys $y
                }
            } elseif {[list $layer $datatype] eq $ind_pin} {
                set bx [lmap {x y} $points {set x}]
                set by [lmap {x y} $points {set y}]
                lappend boxes [list [tcl::mathfunc::min {*}$bx] [tcl::mathfunc::min {*}$by] \
                    [tcl::mathfunc::max {*}$bx] [tcl::mathfunc::max {*}$by]]
            }
        }
        if {![llength $xs]} {
            continue
        }
        set pins [dict create]
        set sub {}
        foreach text [dict get $cell texts] {
            lassign $text layer datatype string x y
            set x [expr {round($x * $unit)}]
            set y [expr {round($y * $unit)}]
            if {[list $layer $datatype] eq $ind_text} {
                foreach box $boxes {
                    lassign $box x1 y1 x2 y2
                    if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                        dict set pins [string toupper $string] $box
                    }
                }
            } elseif {$string eq "SUB"} {
                lappend sub [list $x $y]
            }
        }
        # the transform in nm
        lassign $t a b c d tx ty
        set t [list $a $b $c $d [expr {$tx * $unit}] [expr {$ty * $unit}]]
        lappend found [dict create name $name transform $t area $area pins $pins sub $sub \
            bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
    }
    return $found
}

proc extract::nm {um} {
    return [expr {round($um * 1000.0)}]
}

# The one spiral of the cell, checked against the geometry of the
# generator's arguments.
proc extract::locate {gds cell geometry} {
    set found [spirals [read_gds $gds] $cell]
    if {![llength $found]} {
        error "$cell holds no IND region (27/0), so it has no spiral to extract"
    }
    if {[llength $found] > 1} {
        error "$cell holds [llength $found] spirals ([join [lmap one $found {dict get $one name}] {, }]), and one is handled"
    }
    set spiral [lindex $found 0]
    set name [dict get $spiral name]
    set drawn [geometry_label $geometry]

    lassign [dict get $geometry bbox] x1 y1 x2 y2
    set want [lmap v [list $x1 $y1 $x2 $y2] {nm $v}]
    set h [expr {[lindex $want 2]}]
    set c [expr {[nm [lindex [dict get $geometry ind] 0]]}]
    set octagon [expr {4.0 * $h * $h - 2.0 * ($h - $c) ** 2}]
    set have [dict get $spiral bbox]
    if {$have ne $want || abs([dict get $spiral area] / $octagon - 1.0) > 1e-4} {
        error "the IND region of $name spans [box_label $have], not the [box_label $want] octagon of $drawn"
    }
    foreach {pin layer box} [dict get $geometry pins] {
        if {![dict exists $spiral pins $pin]} {
            error "the IND region of $name has no pin $pin (27/2 box with a 27/25 text)"
        }
        set want [lmap v $box {nm $v}]
        set have [dict get $spiral pins $pin]
        if {$have ne $want} {
            error "the pin $pin of $name spans [box_label $have], not the [box_label $want] of $drawn"
        }
    }
    set labels [dict get $spiral sub]
    if {[llength $labels] != 1} {
        error "$name has [llength $labels] SUB labels, not one on its substrate ring"
    }
    lassign [lindex $labels 0] x y
    set ring [dict get $geometry sub_ring]
    set on 0
    foreach box [dict values [dict get $ring pieces]] {
        lassign [lmap v $box {nm $v}] x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            set on 1
        }
    }
    if {!$on} {
        error "the SUB label of $name at [point_label $x $y] is off its substrate ring, which lies\
            [dict get $ring inner] to [dict get $ring outer] um out from the centre for $drawn"
    }

    lassign [dict get $spiral transform] a b c d
    if {abs(hypot($a, $c) - 1.0) > 1e-9 || abs(round($a) - $a) > 1e-9 || abs(round($c) - $c) > 1e-9} {
        error "$name is placed turned by other than a right angle or scaled, which the IND erase cannot follow"
    }
    dict set spiral transform [lmap v [dict get $spiral transform] {expr {round($v)}}]
    return $spiral
}

proc extract::box_label {box} {
    lassign [lmap v $box {format %.3f [expr {$v / 1000.0}]}] x1 y1 x2 y2
    return "($x1, $y1) to ($x2, $y2) um"
}

proc extract::point_label {x y} {
    return "([format %.3f [expr {$x / 1000.0}]], [format %.3f [expr {$y / 1000.0}]]) um"
}

proc extract::geometry_label {geometry} {
    dict with geometry {}
    return "N $n, W $w um, S $s um, d_out $d_out um"
}

# PROBES IN MAGIC
proc extract::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Node name of the given Magic type at a point in nm, or "".
proc extract::node_at {type x y} {
    box [um [expr {$x - 50}]] [um [expr {$y - 50}]] [um [expr {$x + 50}]] [um [expr {$y + 50}]]
    select clear
    select area $type
    set name ""
    if {[llength [lindex [what -list] 0]]} {
        set name [lindex [getnode] 0]
    }
    select clear
    return $name
}

# {name type x y} of each lead just outside the IND edge, of the SUB label
# (B) and of the middle of each side of the substrate ring.
proc extract::probes {spiral geometry} {
    variable magic_layer
    variable probe_depth
    set t [dict get $spiral transform]
    set probes {}
    foreach {pin layer box} [dict get $geometry pins] {
        lassign [lmap v $box {nm $v}] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        set y [expr {$y + ($y < 0 ? -1 : 1) * [nm $probe_depth]}]
        lappend probes [list $pin [dict get $magic_layer $layer] {*}[transform_point $t $x $y]]
    }
    lassign [lindex [dict get $spiral sub] 0] x y
    lappend probes [list B metal1 {*}[transform_point $t $x $y]]
    dict for {side box} [dict get $geometry sub_ring pieces] {
        lassign [lmap v $box {nm $v}] x1 y1 x2 y2
        lappend probes [list "ring $side" metal1 {*}[transform_point $t [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]]
    }
    return $probes
}

proc extract::nodes {probes} {
    set names [dict create]
    foreach probe $probes {
        lassign $probe pin type x y
        set name [node_at $type $x $y]
        if {$name eq ""} {
            error "no $type at the $pin probe ([format %.3f [expr {$x / 1000.0}]], [format %.3f [expr {$y / 1000.0}]]) um"
        }
        dict set names $pin $name
    }
    return $names
}

# The winding types inside the IND octagon, centred at cx cy, taken out.
proc extract::erase_winding {spiral geometry} {
    variable winding
    lassign [transform_point [dict get $spiral transform] 0 0] cx cy
    set h [nm [lindex [dict get $geometry bbox] 2]]
    set c [nm [lindex [dict get $geometry ind] 0]]
    set types [join $winding ,]
    foreach {x1 y1 x2 y2} [list [expr {-$h}] [expr {-$c}] $h $c [expr {-$c}] [expr {-$h}] $c $h] {
        box [um [expr {$cx + $x1}]] [um [expr {$cy + $y1}]] [um [expr {$cx + $x2}]] [um [expr {$cy + $y2}]]
        erase $types
    }
    # corner triangles, named by the corner of the box that they fill
    foreach {x1 y1 x2 y2 corner} [list $c $c $h $h sw [expr {-$h}] $c [expr {-$c}] $h se \
            $c [expr {-$h}] $h [expr {-$c}] nw [expr {-$h}] [expr {-$h}] [expr {-$c}] [expr {-$c}] ne] {
        box [um [expr {$cx + $x1}]] [um [expr {$cy + $y1}]] [um [expr {$cx + $x2}]] [um [expr {$cy + $y2}]]
        foreach type $winding {
            spliterase $corner $type
        }
    }
    foreach {x1 y1 x2 y2} [list [expr {-$h}] [expr {-$c}] $h $c [expr {-$c}] [expr {-$h}] $c $h] {
        box [um [expr {$cx + $x1 + 5}]] [um [expr {$cy + $y1 + 5}]] [um [expr {$cx + $x2 - 5}]] [um [expr {$cy + $y2 - 5}]]
        select clear
        select area $types
        set left [lindex [what -list] 0]
        select clear
        if {[llength $left]} {
            error "[join [lsort -unique $left] {, }] is left inside IND after the erase"
        }
    }
}

# MAGIC NETLIST
# Returns {substrate aliases}: the substrate node and every name of each
# node, since getnode and ext2spice may pick different labels of one net.
proc extract::magic_netlist {cell path} {
    extract do local
    extract do capacitance
    extract do coupling
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top off
    ext2spice cthresh 0
    ext2spice -o $path
    if {![file exists $path]} {
        error "Magic wrote no netlist $path"
    }
    set in [open $cell.ext]
    set text [read $in]
    close $in
    if {![regexp -line {^substrate "([^"]+)"} $text -> substrate]} {
        error "Magic's $cell.ext names no substrate node"
    }
    set root [dict create]
    foreach {- kind a b} [regexp -all -inline -line {^(node|substrate|equiv) "([^"]+)"(?: "([^"]+)")?} $text] {
        set a [find $root $a]
        if {$b eq ""} {
            dict set root $a $a
            continue
        }
        set b [find $root $b]
        dict set root $b $a
        dict set root $a $a
    }
    set aliases [dict create]
    foreach name [dict keys $root] {
        dict lappend aliases [find $root $name] $name
    }
    set out [dict create]
    dict for {top names} $aliases {
        foreach name $names {
            dict set out $name $names
        }
    }
    return [list $substrate $out]
}

proc extract::find {root name} {
    while {[dict exists $root $name] && [dict get $root $name] ne $name} {
        set name [dict get $root $name]
    }
    return $name
}

# The probe names as the netlist has them.
proc extract::resolve {names aliases nodes} {
    set out [dict create]
    dict for {pin name} $names {
        set found {}
        if {[dict exists $aliases $name]} {
            foreach alias [dict get $aliases $name] {
                if {$alias in $nodes} {
                    lappend found $alias
                }
            }
        } elseif {$name in $nodes} {
            set found [list $name]
        }
        if {[llength $found] != 1} {
            error "Magic's netlist has [llength $found] nodes for the $pin probe, which getnode calls $name"
        }
        dict set out $pin [lindex $found 0]
    }
    return $out
}

proc extract::netlist_nodes {elements} {
    set nodes {}
    foreach element $elements {
        lappend nodes {*}[element_nodes {*}$element]
    }
    return [lsort -unique $nodes]
}

proc extract::farads {word} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> number suffix]} {
        return ""
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

# {elements capacitors}: element lines as {letter words}, capacitors {a b farads}.
proc extract::read_netlist {path} {
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {^\* NGSPICE file created from } $text]} {
        error "Magic's netlist $path is garbled: it lacks ext2spice's title line"
    }
    set text [regsub -all {\n\+} $text " "]
    set elements {}
    set capacitors {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string match {\**} $line] || [regexp -nocase {^\.(end|ends|subckt)\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set letter [string toupper [string index $line 0]]
        switch -- $letter {
            C - R {
                if {[llength $words] != 4 || [farads [lindex $words 3]] eq ""} {
                    error "Magic's netlist $path is garbled at line $number: '$line'"
                }
                if {$letter eq "C"} {
                    lappend capacitors [list [lindex $words 1] [lindex $words 2] [farads [lindex $words 3]]]
                }
            }
            X - M - D - Q {
                if {[llength $words] < 4} {
                    error "Magic's netlist $path is garbled at line $number: '$line'"
                }
            }
            default {
                error "Magic's netlist $path is garbled at line $number: '$line'"
            }
        }
        lappend elements [list $letter $words]
    }
    return [list $elements $capacitors]
}

# Capacitance from each of the nodes to every other node {node farads}.
proc extract::loads {capacitors nodes} {
    set out [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        foreach {from to} [list $a $b $b $a] {
            if {$from in $nodes && $to ni $nodes} {
                set sum [expr {[dict exists $out $to] ? [dict get $out $to] : 0.0}]
                dict set out $to [expr {$sum + $farads}]
            }
        }
    }
    return $out
}

# Nodes of an element line.
proc extract::element_nodes {letter words} {
    switch -- $letter {
        M {
            return [lrange $words 1 4]
        }
        Q {
            return [lrange $words 1 3]
        }
        X {
            set end [lsearch -glob $words *=*]
            if {$end < 0} {
                set end [llength $words]
            }
            return [lrange $words 1 [expr {$end - 2}]]
        }
        default {
            return [lrange $words 1 2]
        }
    }
}

proc extract::ports {path cell} {
    set in [open $path]
    set text [regsub -all {\n\+} [read $in] " "]
    close $in
    if {![regexp -nocase -line "^\\.subckt\[ \t\]+[string map {. \\.} $cell](\[ \t\]\[^\n\]*)?$" $text -> rest]} {
        error "the schematic $path has no .subckt $cell"
    }
    return [lmap word [regexp -all -inline {\S+} $rest] {
        if {[string first = $word] >= 0} break
        set word
    }]
}

# Every side of the substrate ring on the node of the SUB label, and that
# node Magic's substrate.
proc extract::check_ring {name nets substrate aliases} {
    set sub [dict get $nets B]
    dict for {probe node} $nets {
        if {[string match "ring *" $probe] && $node ne $sub} {
            error "the [string map {_ " "} [string range $probe 5 end]] side of the substrate ring of $name is on $node, apart from its SUB label on $sub"
        }
    }
    if {$sub ne $substrate && !([dict exists $aliases $sub] && $substrate in [dict get $aliases $sub])} {
        error "the SUB label of $name is on $sub, not on Magic's substrate $substrate, so its ring ties no substrate"
    }
}

# BUILD
proc extract::build {options} {
    variable obstructions
    variable float_ohm
    variable tie_ohm
    dict with options {}
    if {![file isfile $gds] || ![file readable $gds]} {
        error "no GDS at $gds"
    }
    set gds [file normalize $gds]
    set spice [file normalize $spice]
    set wanted [ports $schematic $cell]
    set geometry [spiral::geometry $n $w $s $d_out]
    set model [inductor::build $n $w $s $d_out]
    set split [dict get $model split]
    set spiral [locate $gds $cell $geometry]
    set probes [probes $spiral $geometry]

    file delete $spice
    set work [file rootname $spice].magic
    file delete -force $work
    file mkdir $work
    cd $work

    # LAYOUT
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
    erase [join $obstructions ,]

    # WINDING KEPT
    set kept [nodes $probes]
    lassign [magic_netlist $flat [file join $work kept.spice]] kept_substrate aliases
    lassign [read_netlist [file join $work kept.spice]] kept_elements kept_capacitors
    set kept [resolve $kept $aliases [netlist_nodes $kept_elements]]
    check_ring [dict get $spiral name] $kept $kept_substrate $aliases
    set lead [dict get $kept LA]
    foreach pin {LB LC} {
        if {[dict get $kept $pin] ne $lead} {
            error "the leads LA and $pin are not joined through the spiral ([dict get $kept $pin] against $lead)"
        }
    }
    set winding [loads $kept_capacitors [list $lead]]
    if {![dict exists $winding $kept_substrate]} {
        error "Magic's netlist of the kept winding holds no capacitance from $lead to the substrate $kept_substrate"
    }

    # WINDING TAKEN OUT
    erase_winding $spiral $geometry
    set nets [nodes $probes]
    lassign [magic_netlist $flat [file join $work erased.spice]] substrate aliases
    lassign [read_netlist [file join $work erased.spice]] elements capacitors
    set nets [resolve $nets $aliases [netlist_nodes $elements]]
    set leads [lmap pin {LA LC LB} {dict get $nets $pin}]
    if {[llength [lsort -unique $leads]] != 3} {
        error "the leads LA, LC and LB are still joined after the spiral metal inside IND was taken out ([join $leads {, }])"
    }
    set outside [loads $capacitors $leads]

    set sub [dict get $nets B]

    # SPIRAL CAPACITANCE
    # The winding's capacitance to each other node, less what the leads
    # outside IND have on their own.
    set own [dict create]
    dict for {node farads} $winding {
        set other [expr {$node eq $kept_substrate ? $substrate : $node}]
        if {[dict exists $outside $other]} {
            set farads [expr {$farads - [dict get $outside $other]}]
        }
        if {$farads > 0} {
            dict set own $other $farads
        }
    }
    if {![dict exists $own $substrate]} {
        error "Magic gives the spiral no capacitance to the substrate $substrate"
    }

    # NETS AND PORTS
    set named [netlist_nodes $elements]
    lappend named {*}$leads $sub $substrate
    set ports {}
    foreach port $wanted {
        set match [lsearch -exact -inline $named $port]
        if {$match eq ""} {
            set match [lsearch -exact -nocase -inline $named $port]
        }
        if {$match eq ""} {
            error "the port $port of $cell is on no net of the layout without the spiral"
        }
        lappend ports $match
    }

    # NETLIST
    set lvs [dict get $geometry lvs]
    lassign $leads la lc lb
    set lines {}
    lappend lines "* $cell, extracted by layout/extract.tcl: Magic C of the layout without the spiral metal inside IND, with inductor3"
    lappend lines "* spiral [geometry_label $geometry] ([dict get $spiral name]), centre [lmap v [transform_point [dict get $spiral transform] 0 0] {format %.3f [expr {$v / 1000.0}]}] um"
    lappend lines "* winding [format %.4g [expr {[dict get $winding $kept_substrate] * 1e15}]] fF to $kept_substrate with the spiral kept, own [format %.4g [expr {[dict get $own $substrate] * 1e15}]] fF, split [format %.4f $split] [format %.4f [expr {1.0 - 2.0 * $split}]] [format %.4f $split] over LA LC LB"
    lappend lines ".subckt $cell [join $ports]"
    lappend lines "Xinductor $la $lc $lb $sub inductor3 w=[format %g [dict get $lvs w]]u s=[format %g [dict get $lvs s]]u d=[format %g [dict get $lvs d]]u nr_r=[dict get $lvs nr_r]"
    set dc [list $la $lc $lb $sub]
    foreach element $elements {
        lassign $element letter words
        if {$letter ne "C"} {
            lappend dc {*}[element_nodes $letter $words]
        }
        lappend lines [join $words]
    }

    # SPIRAL SHARES
    # The oxide shares to the substrate end on nodes of their own, each with
    # the model's substrate network under it to the ring (SUB). signoff sums
    # every capacitor between two different nodes and shorts ideal resistors
    # when it compares with the schematic, so the shares still count as
    # Magic's capacitance and the new nodes read as the substrate.
    set under [dict create]
    foreach pin {LA LC LB} {
        set node spiral_sub_[string tolower $pin]
        while {$node in $named} {
            append node _
        }
        dict set under $pin $node
    }
    set index 0
    dict for {node farads} $own {
        foreach {pin from share} [list la $la $split lc $lc [expr {1.0 - 2.0 * $split}] lb $lb $split] {
            set to [expr {$node eq $substrate ? [dict get $under [string toupper $pin]] : $node}]
            lappend lines "Cspiral_${pin}$index $from $to [format %.6g [expr {$farads * $share}]]"
        }
        incr index
    }
    lappend lines {*}[inductor::substrate_spice $model $under $sub]

    # DC PATHS
    # as the route through Magic: floating metal to ground through 1e15 Ohm,
    # an untapped substrate to ground
    set loose {}
    foreach capacitor $capacitors {
        lappend loose {*}[lrange $capacitor 0 1]
    }
    set index 0
    foreach node [lsort -unique $loose] {
        if {$node in $dc || $node in $ports || $node eq "0"} {
            continue
        }
        if {$node eq $substrate} {
            lappend lines "Rsubstrate $node 0 $tie_ohm"
        } else {
            lappend lines "Rfloat$index $node 0 $float_ohm"
            incr index
        }
    }
    lappend lines ".ends $cell"

    set out [open $spice.part w]
    puts $out [join $lines \n]
    close $out
    file rename -force $spice.part $spice
    puts "extract: $cell: inductor3 on $la $lc $lb $sub, w [dict get $lvs w] s [dict get $lvs s] d [dict get $lvs d] nr_r [dict get $lvs nr_r]"
    set network [inductor::substrate $model]
    puts "extract: substrate network under LA LC LB\
        [join [lmap pin {LA LC LB} {format "%.4g Ohm %.4g fF" [dict get $network $pin r] [expr {[dict get $network $pin c] * 1e15}]}] {, }]\
        to the ring on $sub"
    dict for {node farads} $own {
        puts "extract: spiral to $node [format %.4f [expr {$farads * 1e15}]] fF, split [format %.4f [expr {$farads * $split * 1e15}]] [format %.4f [expr {$farads * (1.0 - 2.0 * $split) * 1e15}]] [format %.4f [expr {$farads * $split * 1e15}]] fF over LA LC LB"
    }
    puts "extract: wrote $spice"
}
