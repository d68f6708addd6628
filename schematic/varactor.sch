v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS inversion varactors (layout/varactor.tcl); sizes from sizing/sizes.tcl. NW goes to VDD.} 40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1
l=\{varactor_l\}
w=\{varactor_w\}
ng=\{varactor_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=M2
l=\{varactor_l\}
w=\{varactor_w\}
ng=\{varactor_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=p1 lab=CTRL}
C {devices/lab_pin.sym} 180 0 0 0 {name=p2 lab=P}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p3 lab=CTRL}
C {devices/lab_pin.sym} 220 0 0 1 {name=p4 lab=NW}
C {devices/lab_pin.sym} 380 30 0 0 {name=p5 lab=CTRL}
C {devices/lab_pin.sym} 420 0 0 1 {name=p6 lab=N}
C {devices/lab_pin.sym} 380 -30 0 0 {name=p7 lab=CTRL}
C {devices/lab_pin.sym} 380 0 0 0 {name=p8 lab=NW}
C {devices/iopin.sym} 40 -120 0 0 {name=p9 lab=P}
C {devices/iopin.sym} 40 -100 0 0 {name=p10 lab=N}
C {devices/iopin.sym} 40 -80 0 0 {name=p11 lab=CTRL}
C {devices/iopin.sym} 40 -60 0 0 {name=p12 lab=NW}
