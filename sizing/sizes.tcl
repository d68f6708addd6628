# Core pair sizes, the 12 nH point of the feasibility sweep (architecture, Block).
# Hand-chosen until the sizing script writes them.
set sizes {
    pair_n {type nmos w 1.0 l 0.13 nf 4 rows 2}
    pair_p {type pmos w 1.0 l 0.13 nf 8 rows 2}
}
