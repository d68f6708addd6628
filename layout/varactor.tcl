source [file join [file dirname [file normalize [info script]]] pair.tcl]

namespace eval varactor {
    variable spec [subst -nocommands {
        name {text}
        w    {real $draw::finger_floor 20}
        l    {real 0.13 10}
        nf   {int 1 64}
        rows {int 1 8}
        gds  {text}
    }]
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
        varactor::build [varactor::options $args]
    }
    exit 0
}

proc varactor::options {argv} {
    variable spec
    set options [args::parse $spec $argv]
    pair::check_split [dict get $options nf] [dict get $options rows]
    return $options
}

proc varactor::build {options} {
    variable nets
    pair::build [dict merge $options {type pmos}] $nets
}
