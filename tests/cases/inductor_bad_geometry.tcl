# {N W S d_out words-the-refusal-must-hold}
set bad_geometry {
    {0 11 4 355 "N is 0, an inductor3 needs at least 2 turns"}
    {2.5 11 4 355 "N must be a whole number"}
    {6 0 4 355 "W is 0 um, it must be above 0"}
    {6 -3 4 355 "W is -3 um, it must be above 0"}
    {6 1.5 4 355 "below the TopMetal2 width of 2.000 um (TM2.a)"}
    {6 11 1.8 355 "below the TopMetal2 space of 2.000 um (TM2.b)"}
    {6 11 4 200 "d_out is too small for 6 turns"}
    {6 11 4 150 "the inner diameter would be"}
    {6 11 4 355.005 "d_out 355.005 um is off the 5 nm grid"}
    {6 11.002 4 355 "W 11.002 um is off the 5 nm grid"}
}
