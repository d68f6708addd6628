v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched MIM unit (layout/swcap.tcl); sizes from sizing/sizes.tcl. BIAS is VMID when off, VSS when on. R1 and R2 are drawn as rhigh bars in series.} 40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1
model=cap_cmim
w=\{swcap_cap\}
l=\{swcap_cap\}
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=C2
model=cap_cmim
w=\{swcap_cap\}
l=\{swcap_cap\}
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1
l=\{swcap_l\}
w=\{swcap_w\}
ng=\{swcap_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 150 100 0 0 {name=R1
w=0.5e-6
l=\{swcap_rlen\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=R2
w=0.5e-6
l=\{swcap_rlen\}
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -180 0 0 {name=p1 lab=P}
C {devices/lab_pin.sym} 200 -120 0 0 {name=p2 lab=nd}
C {devices/lab_pin.sym} 400 -180 0 0 {name=p3 lab=N}
C {devices/lab_pin.sym} 400 -120 0 0 {name=p4 lab=ns}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p5 lab=nd}
C {devices/lab_pin.sym} 280 0 0 0 {name=p6 lab=G}
C {devices/lab_pin.sym} 320 30 0 1 {name=p7 lab=ns}
C {devices/lab_pin.sym} 320 0 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 150 70 0 0 {name=p9 lab=nd}
C {devices/lab_pin.sym} 150 130 0 0 {name=p10 lab=BIAS}
C {devices/lab_pin.sym} 450 70 0 0 {name=p11 lab=ns}
C {devices/lab_pin.sym} 450 130 0 0 {name=p12 lab=BIAS}
C {devices/iopin.sym} 40 -260 0 0 {name=p13 lab=P}
C {devices/iopin.sym} 40 -240 0 0 {name=p14 lab=N}
C {devices/iopin.sym} 40 -220 0 0 {name=p15 lab=G}
C {devices/iopin.sym} 40 -200 0 0 {name=p16 lab=BIAS}
C {devices/iopin.sym} 40 -180 0 0 {name=p17 lab=VSS}
