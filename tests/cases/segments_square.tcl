# A two-turn square winding on TopMetal2 for model/segments.tcl: d_out 200
# um, W 10 um, S 5 um (d_in 150 um), from la at the outer turn to lb at the
# inner end, with a 10 um lead from the corner n4 to lc.
# {name layer x1 y1 x2 y2 width from to}, in um.
set square {
    {seg0 TopMetal2 -95 -95 95 -95 10 la n1}
    {seg1 TopMetal2 95 -95 95 95 10 n1 n2}
    {seg2 TopMetal2 95 95 -95 95 10 n2 n3}
    {seg3 TopMetal2 -95 95 -95 -80 10 n3 n4}
    {seg4 TopMetal2 -95 -80 80 -80 10 n4 n5}
    {seg5 TopMetal2 80 -80 80 80 10 n5 n6}
    {seg6 TopMetal2 80 80 -80 80 10 n6 n7}
    {seg7 TopMetal2 -80 80 -80 -65 10 n7 lb}
    {seg8 TopMetal2 -95 -80 -105 -80 10 n4 lc}
}

# The same with the start of seg5 1 um off the end of seg4.
set square_broken [lreplace $square 5 5 {seg5 TopMetal2 80 -79 80 80 10 n5 n6}]

# The same with the inner turn named apart from the outer one, so that no
# chain of segments leads from la to lb.
set square_apart [lreplace $square 4 4 {seg4 TopMetal2 -95 -80 80 -80 10 n4b n5}]
