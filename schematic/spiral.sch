v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank spiral (layout/spiral.tcl), the kit's inductor3 with the parameters its LVS deck measures; sizes from sizing/sizes.tcl} 40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/inductor3.sym} 300 0 0 0 {name=L1
m=1
value=1n
footprint=1206
device=inductor3
spiceprefix=X
w=\{spiral_w\}
s=\{spiral_s\}
d=\{spiral_d\}
nr_r=\{spiral_nr\}
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p1 lab=LA}
C {devices/lab_pin.sym} 260 0 0 0 {name=p2 lab=LC}
C {devices/lab_pin.sym} 300 30 0 0 {name=p3 lab=LB}
C {devices/lab_pin.sym} 330 30 0 1 {name=p4 lab=SUB}
C {devices/iopin.sym} 40 -120 0 0 {name=p5 lab=LA}
C {devices/iopin.sym} 40 -100 0 0 {name=p6 lab=LB}
C {devices/iopin.sym} 40 -80 0 0 {name=p7 lab=LC}
C {devices/iopin.sym} 40 -60 0 0 {name=p8 lab=SUB}
