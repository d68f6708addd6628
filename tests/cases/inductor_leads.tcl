# Coils for model/inductor.tcl with and without the generator's leads:
# {case N W S d_out refusal-with-leads-drawn refusal-with-leads-none}, "" where
# the coil must be evaluated.
set lead_cases {
    {"odd N" 5 14 2 360 "odd: the generator draws even N only" ""}
    {"turn too wide for the lead landing" 6 20 5 400 "the lead landing on turn 1 reaches" ""}
    {"crossing just fits the inner turn" 2 30 2 171.3 "the lead landing on turn 1 reaches" ""}
    {"crossing just past the inner turn" 2 30 2 171.2 "the lead landing on turn 1 reaches" "a crossing one pitch wide does not fit"}
    {"no inner diameter" 6 10 5 160 "the inner diameter would be" "the inner diameter would be"}
    {"W off the grid" 6 10.002 5 360 "W 10.002 um is off the 5 nm grid" "W 10.002 um is off the 5 nm grid"}
    {"S below TM2.b" 6 10 1.8 360 "argument -s is 1.8, below the least allowed 2" "argument -s is 1.8, below the least allowed 2"}
}

# Command lines that must be refused: {case arguments words}
set lead_refusals {
    {"leads garbled" {-n 6 -w 10 -s 5 -d_out 360 -leads some} "argument -leads must be one of drawn, none"}
    {"leads empty" {-n 6 -w 10 -s 5 -d_out 360 -leads ""} "argument -leads must be one of drawn, none"}
    {"no d_out" {-n 6 -w 10 -s 5 -leads none} "missing argument -d_out"}
}
