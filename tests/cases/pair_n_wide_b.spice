* pair_n with side B 10% wider, for the bench's side and sign test
.subckt pair_n OUTP OUTN S B
XM1 OUTP OUTN S B sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XM2 OUTN OUTP S B sg13_lv_nmos w=4.4u l=0.13u ng=4 m=1
.ends
