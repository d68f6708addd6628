v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bias: head source M9 mirrored from M10 and R_B, and the power-up forward bias of the hold nodes
(VB2 above VSS, VB1 below VT), from weak-inversion diodes MN1 and MP1 scaled by R1-R2 and R3-R4, so that it
falls with temperature. Layout in layout/corebias.tcl; sizes from sizing/sizes.tcl.} 40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M9
l=\{corebias_l\}
w=\{corebias_src_w\}
ng=\{corebias_src_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=p2 lab=VG}
C {devices/lab_pin.sym} 220 30 0 1 {name=p3 lab=VT}
C {devices/lab_pin.sym} 220 0 0 1 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M10
l=\{corebias_l\}
w=\{corebias_ref_w\}
ng=\{corebias_ref_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=p6 lab=VG}
C {devices/lab_pin.sym} 420 30 0 1 {name=p7 lab=VG}
C {devices/lab_pin.sym} 420 0 0 1 {name=p8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M11
l=\{corebias_l\}
w=\{corebias_bias_w\}
ng=\{corebias_bias_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=p10 lab=VG}
C {devices/lab_pin.sym} 620 30 0 1 {name=p11 lab=NB}
C {devices/lab_pin.sym} 620 0 0 1 {name=p12 lab=VDD}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RB
w=0.5e-6
l=\{corebias_rb_len\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p13 lab=VG}
C {devices/lab_pin.sym} 800 30 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN1
l=\{corebias_n_l\}
w=\{corebias_n_w\}
ng=\{corebias_n_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=p15 lab=NB}
C {devices/lab_pin.sym} 180 200 0 0 {name=p16 lab=NB}
C {devices/lab_pin.sym} 220 230 0 1 {name=p17 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2
l=\{corebias_n_l\}
w=\{corebias_n_w\}
ng=\{corebias_n_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=p19 lab=PB}
C {devices/lab_pin.sym} 380 200 0 0 {name=p20 lab=NB}
C {devices/lab_pin.sym} 420 230 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP1
l=\{corebias_p_l\}
w=\{corebias_p_w\}
ng=\{corebias_p_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=p23 lab=VT}
C {devices/lab_pin.sym} 580 200 0 0 {name=p24 lab=PB}
C {devices/lab_pin.sym} 620 230 0 1 {name=p25 lab=PB}
C {devices/lab_pin.sym} 620 200 0 1 {name=p26 lab=VT}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=R1
w=0.5e-6
l=\{corebias_r1_len\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 370 0 0 {name=p27 lab=NB}
C {devices/lab_pin.sym} 200 430 0 0 {name=p28 lab=VB2}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R2
w=0.5e-6
l=\{corebias_r2_len\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 370 0 0 {name=p29 lab=VB2}
C {devices/lab_pin.sym} 400 430 0 0 {name=p30 lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R3
w=0.5e-6
l=\{corebias_r3_len\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 370 0 0 {name=p31 lab=VT}
C {devices/lab_pin.sym} 600 430 0 0 {name=p32 lab=VB1}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R4
w=0.5e-6
l=\{corebias_r4_len\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 370 0 0 {name=p33 lab=VB1}
C {devices/lab_pin.sym} 800 430 0 0 {name=p34 lab=PB}
C {devices/iopin.sym} 40 -260 0 0 {name=io0 lab=VDD}
C {devices/iopin.sym} 40 -240 0 0 {name=io1 lab=VT}
C {devices/iopin.sym} 40 -220 0 0 {name=io2 lab=VB1}
C {devices/iopin.sym} 40 -200 0 0 {name=io3 lab=VB2}
C {devices/iopin.sym} 40 -180 0 0 {name=io4 lab=VSS}
