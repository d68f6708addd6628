# Core pairs: the narrowest that passes Eq. 6 at ss_hot and ss_cold in
# sizing/size.tcl, which overfills the tank (doc/sizing.md).
# Bank unit: MIM side in um, switch fingers (odd), rhigh bar length and count;
# bank4: the bias drivers. Varactor: fingers per side (P and N).
# Spiral: the pick of model/sweep.tcl (doc/inductor.md), in um.
# corebias: finger W and L of the mirror, fingers of M9, M10 and M11, rppd bar
# length and count of R_B, the diodes MN1/MN2 and MP1, and the rhigh bar
# length with the bar counts of R1 to R4.
# det_n, det_p: the detector pairs M5/M6 and M3/M4, as size.tcl takes them.
# hold: side in um of the square MIMs C1 and C2, as size.tcl takes them.
# A fixed pick until the sizing script writes this file: no pair size passes
# every check of sizing/size.tcl yet.
set sizes {
    pair_n {type nmos w 1.0 l 0.13 nf 12 rows 2}
    pair_p {type pmos w 1.0 l 0.13 nf 24 rows 2}
    swcap  {cap 4.3 w 2.0 l 0.13 nf 7 rl 8 rnx 4}
    bank4  {w 4.0 l 0.13 nf 1}
    varactor {type pmos w 1.0 l 0.3 nf 20 rows 2}
    spiral {n 6 w 10 s 5 d_out 360}
    corebias {w 1.0 l 0.5 src 80 ref 4 bias 1 rb_l 20 rb_nx 3
        n_w 2.0 n_l 0.5 p_w 4.0 p_l 0.5 rh_l 12.5 r1 2 r2 8 r3 8 r4 4}
    det_n {type nmos w 1.0 l 0.13 nf 2 rows 1}
    det_p {type pmos w 1.0 l 0.13 nf 2 rows 1}
    hold {c1 19.5 c2 19.5}
}
