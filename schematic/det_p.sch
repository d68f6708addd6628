v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS detectors M3, M4 of the body loop: gates and drains cross-wired to OUTP and OUTN, S on VB1, drawn as a pair by layout/pair.tcl; sizes from sizing/sizes.tcl} 40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1
l=\{det_p_l\}
w=\{det_p_w\}
ng=\{det_p_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=M2
l=\{det_p_l\}
w=\{det_p_w\}
ng=\{det_p_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=p1 lab=OUTP}
C {devices/lab_pin.sym} 180 0 0 0 {name=p2 lab=OUTN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p3 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=p4 lab=B}
C {devices/lab_pin.sym} 380 30 0 0 {name=p5 lab=OUTN}
C {devices/lab_pin.sym} 420 0 0 1 {name=p6 lab=OUTP}
C {devices/lab_pin.sym} 380 -30 0 0 {name=p7 lab=S}
C {devices/lab_pin.sym} 380 0 0 0 {name=p8 lab=B}
C {devices/iopin.sym} 40 -120 0 0 {name=p9 lab=OUTP}
C {devices/iopin.sym} 40 -100 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} 40 -80 0 0 {name=p11 lab=S}
C {devices/iopin.sym} 40 -60 0 0 {name=p12 lab=B}
T {M5: the row-end dummies, off, on OUTP} 540 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5
l=\{det_p_l\}
w=\{det_p_dummy_a_w\}
ng=\{det_p_dummy_a_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=p13 lab=OUTP}
C {devices/lab_pin.sym} 580 0 0 0 {name=p14 lab=S}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p15 lab=S}
C {devices/lab_pin.sym} 620 0 0 1 {name=p16 lab=B}
