# Drawing helpers shared by the cell generators (Magic only).

namespace eval draw {
    variable grid 0.005
}

proc draw::snap {x} {
    variable grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Via of the given type, centred on x y, size s square.
proc draw::via {layer x y {s 0.2}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Closed ring between an outer box and the same box shrunk by width.
proc draw::ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Port label on a shape drawn in the top cell.
proc draw::pin {name layer x y index} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Bounding box in um of one layer of the edit cell inside a probe box.
proc draw::probe {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 3] <= [lindex $found 1]} {
        error "no $layer found where the kit device should have it ($x1 $y1 $x2 $y2)"
    }
    return $found
}

# Place a kit device with its lower-left corner at the origin; return its cell.
proc draw::device {kind name params} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$kind $name {*}$params
    set cell [instance list celldef $name]
    return $cell
}

proc draw::write_gds {cell path} {
    file mkdir [file dirname $path]
    load $cell
    select top cell
    gds write $path
}
