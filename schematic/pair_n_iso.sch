v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_n in an isolated p-well (layout/isoring.tcl); the well junctions are not extracted} 40 -180 0 0 0.3 0.3 {}
C {pair_n.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 220 -20 0 0 {name=p1 lab=OUTP}
C {devices/lab_pin.sym} 380 -20 0 1 {name=p2 lab=OUTN}
C {devices/lab_pin.sym} 220 20 0 0 {name=p3 lab=S}
C {devices/lab_pin.sym} 380 20 0 1 {name=p4 lab=BODY}
C {devices/iopin.sym} 40 -120 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 40 -100 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 40 -80 0 0 {name=p7 lab=S}
C {devices/iopin.sym} 40 -60 0 0 {name=p8 lab=BODY}
C {devices/iopin.sym} 40 -40 0 0 {name=p9 lab=NISO}
C {devices/iopin.sym} 40 -20 0 0 {name=p10 lab=SUB}
