# LV PMOS inversion varactors, gates on P and N, source and drain on CTRL, common centroid.
# magic -dnull -noconsole -rcfile $RC layout/varactor.tcl <<< "varactor::main -name varactor -w 1 -l 0.5 -nf 12 -rows 2 -gds build/gds/varactor.gds"

source [file join [file dirname [file normalize [info script]]] pair.tcl]

namespace eval varactor {
    variable spec {
        name {text}
        w    {real 0.6 20}
        l    {real 0.13 10}
        nf   {int 1 64}
        rows {int 1 8}
        gds  {text}
    }
    # The n-well has its own port (NW, on VDD in the VCO): with the well on
    # CTRL the gate also accumulates at the top of the swing and the tuning
    # slope changes sign (second review case 2).
    variable nets {
        A {drain CTRL gate P source CTRL}
        B {drain CTRL gate N source CTRL}
        D {tie CTRL}
        body NW
        ports {P N CTRL}
    }
}

proc varactor::main {args} {
    args::run {
        variable spec
        variable nets
        set options [args::parse $spec $args]
        pair::check_split [dict get $options nf] [dict get $options rows]
        pair::build [dict merge $options {type pmos}] $nets
    }
    exit 0
}
