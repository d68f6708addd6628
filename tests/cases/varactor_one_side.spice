* varactor with M2 replaced by 1 nF from N to CTRL, so that the differential C is one whole side
.subckt varactor P N CTRL NW
XM1 CTRL P CTRL NW sg13_lv_pmos w=12u l=0.5u ng=12 m=1
C2 N CTRL 1n
.ends
