# Small isolated-well cases for layout/checks/ring_shield.drc, drawn in Magic.
# magic ... tests/cases/ring_cases.tcl <<< "ring_cases::write DIR"

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout draw.tcl]

namespace eval ring_cases {}

# 10 x 10 um ring of 1.2 um n-well around an isolated p-well, taps on the listed sides.
# Plain n+ taps (nsd) bring no nBuLay with them, so dnwell alone then sets its extent.
proc ring_cases::ring {sides {open ""} {nbl_inset 0} {tap ntap} {nbl {0 0 10 10}}} {
    lassign $nbl x1 y1 x2 y2
    draw::rect dnwell [expr {$x1 + $nbl_inset}] $y1 $x2 $y2
    foreach side {s n w e} {
        if {$side eq $open} {
            continue
        }
        switch $side {
            s {draw::rect nwell 0 0 10 1.2}
            n {draw::rect nwell 0 8.8 10 10}
            w {draw::rect nwell 0 0 1.2 10}
            e {draw::rect nwell 8.8 0 10 10}
        }
    }
    foreach side $sides {
        switch $side {
            s {set box {1.2 0.4 8.8 0.8}}
            n {set box {1.2 9.2 8.8 9.6}}
            w {set box {0.4 1.2 0.8 8.8}}
            e {set box {9.2 1.2 9.6 8.8}}
        }
        lassign $box x1 y1 x2 y2
        draw::rect $tap $x1 $y1 $x2 $y2
        draw::rect [dict get {ntap ntapc nsd nsc} $tap] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

proc ring_cases::write {dir} {
    units microns
    file mkdir $dir
    set cases {
        closed        {ring {s n w e}}
        open_side     {ring {s n w} e}
        uncontacted   {ring {s n w}}
        nbl_short     {ring {s n w e} "" 2.0}
        nbl_hole_only {ring {s n w e} "" 0 nsd {1.2 1.2 8.8 8.8}}
        no_ring       {draw::rect dnwell 0 0 10 10}
    }
    foreach {name body} $cases {
        load case_$name
        if {[lindex $body 0] eq "ring"} {
            ring_cases::ring {*}[lrange $body 1 end]
        } else {
            {*}$body
        }
        draw::write_gds case_$name [file join $dir $name.gds]
    }
    exit 0
}
