source [file join [file dirname [file normalize [info script]]] decks.tcl]

set out [file join $body_lever::root build study body_lever]
file mkdir $out
set start [clock milliseconds]
set runs 0

# SUPPLY RANGE OF THE SPECIFICATION
set vdd {1.08 1.32 0.04}
set fwd {0 0.5 0.05}
foreach corner {tt ss_hot ff_cold fs sf} {
    foreach mode {n p both} {
        body_lever::core_run [file join $out core_${corner}_$mode] $corner $mode $vdd $fwd
        incr runs
    }
}

# TT JUNCTIONS AT 125 C
foreach mode {n p} {
    body_lever::core_run [file join $out core_tt_hot_$mode] tt_hot $mode $vdd $fwd
    incr runs
}

# PAPER SUPPLY, 0.6 V +-10%
foreach mode {n p both} {
    body_lever::core_run [file join $out low_tt_$mode] tt $mode {0.54 0.66 0.03} $fwd
    incr runs
}

# THRESHOLD FOR EQ. 3
body_lever::vth_run [file join $out vth]
incr runs

puts "runs = $runs"
puts "seconds = [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
