# Small isolated-well cases for layout/checks/ring_shield.drc, drawn in Magic.
# magic ... tests/cases/ring_cases.tcl <<< "ring_cases::write DIR"

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout draw.tcl]

namespace eval ring_cases {}

# 10 x 10 um ring of 1.2 um n-well around an isolated p-well. Options: taps (sides
# with a tap), open (side left out), east (outer x of the east side), nbl (dnwell
# box, empty for none) and tap (ntap or nsd).
# Plain n+ taps (nsd) bring no nBuLay with them, so dnwell alone then sets its extent.
proc ring_cases::ring {args} {
    set options [dict merge {taps {s n w e} open "" east 10 nbl {0 0 10 10} tap ntap} $args]
    dict with options {}
    if {$nbl ne ""} {
        draw::rect dnwell {*}$nbl
    }
    foreach side {s n w e} {
        if {$side eq $open} {
            continue
        }
        switch $side {
            s {draw::rect nwell 0 0 $east 1.2}
            n {draw::rect nwell 0 8.8 $east 10}
            w {draw::rect nwell 0 0 1.2 10}
            e {draw::rect nwell 8.8 0 $east 10}
        }
    }
    set middle [expr {(8.8 + $east) / 2.0}]
    foreach side $taps {
        switch $side {
            s {set box {1.2 0.4 8.8 0.8}}
            n {set box {1.2 9.2 8.8 9.6}}
            w {set box {0.4 1.2 0.8 8.8}}
            e {set box [list [expr {$middle - 0.2}] 1.2 [expr {$middle + 0.2}] 8.8]}
        }
        lassign $box x1 y1 x2 y2
        draw::rect $tap $x1 $y1 $x2 $y2
        draw::rect [dict get {ntap ntapc nsd nsc} $tap] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

# Single-finger NMOS, active 1.0 x 0.4 um from x y, gate across its middle.
proc ring_cases::nmos {x y} {
    draw::rect ndiff $x $y [expr {$x + 1.0}] [expr {$y + 0.4}]
    draw::rect poly [expr {$x + 0.435}] [expr {$y - 0.2}] [expr {$x + 0.565}] [expr {$y + 0.6}]
}

# GDS library with no structure in it.
proc ring_cases::empty_gds {path} {
    # HEADER, BGNLIB with zero dates, LIBNAME, UNITS, ENDLIB
    set records [list 000600020258 001c0102[string repeat 0 48] 000802064c494200 \
        001403053e4189374bc6a7f03944b82fa09b5a54 00040400]
    set out [open $path wb]
    puts -nonewline $out [binary format H* [join $records ""]]
    close $out
}

proc ring_cases::write {dir} {
    units microns
    file mkdir $dir
    set cases {
        closed         {ring}
        open_side      {ring taps {s n w} open e}
        uncontacted    {ring taps {s n w}}
        nbl_short      {ring nbl {2 0 10 10}}
        nbl_hole_only  {ring tap nsd nbl {1.2 1.2 8.8 8.8}}
        no_ring        {draw::rect dnwell 0 0 10 10}
        ring_narrow    {ring east 9.4 nbl {0 0 9.4 10}}
        ring_edge      {ring east 9.42 nbl {0 0 9.42 10}}
        no_nbl         {ring tap nsd nbl {}}
        nbl_sliver     {ring tap nsd nbl {0.6 0.6 9.4 9.4}}
        nbl_overlap    {ring tap nsd nbl {0.58 0.58 9.42 9.42}}
        nmos_on_ring   {ring; ring_cases::nmos 8.95 9.2}
        nmos_near      {ring; ring_cases::nmos 1.55 4.8}
        nmos_inside    {ring; ring_cases::nmos 1.59 4.8}
        tap_near       {ring; draw::rect ptap 1.55 4 1.95 6}
        nmos_substrate {ring; ring_cases::nmos 12 4.8}
    }
    foreach {name body} $cases {
        load case_$name
        foreach command [split $body ";"] {
            set command [string trim $command]
            if {[lindex $command 0] eq "ring"} {
                ring_cases::ring {*}[lrange $command 1 end]
            } else {
                {*}$command
            }
        }
        draw::write_gds case_$name [file join $dir $name.gds]
    }
    ring_cases::empty_gds [file join $dir no_top.gds]
    exit 0
}
