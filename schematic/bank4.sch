v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-bit binary bank (layout/bank.tcl): swcap repeated 1, 2, 4 and 8 times, one bias driver a bit.} 40 -300 0 0 0.3 0.3 {}
T {A driver holds its units' drain and source at VMID while the bit is low and at VSS while it is high.} 40 -270 0 0 0.3 0.3 {}
C {swcap.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 120 0 0 0 {name=l2 lab=B0}
C {devices/lab_pin.sym} 120 20 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l4 lab=N}
C {devices/lab_pin.sym} 280 0 0 1 {name=l5 lab=bias0}
C {swcap.sym} 450 0 0 0 {name=x2}
C {devices/lab_pin.sym} 370 -20 0 0 {name=l6 lab=P}
C {devices/lab_pin.sym} 370 0 0 0 {name=l7 lab=B1}
C {devices/lab_pin.sym} 370 20 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 530 -20 0 1 {name=l9 lab=N}
C {devices/lab_pin.sym} 530 0 0 1 {name=l10 lab=bias1}
C {swcap.sym} 700 0 0 0 {name=x3}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l11 lab=P}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=B1}
C {devices/lab_pin.sym} 620 20 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l14 lab=N}
C {devices/lab_pin.sym} 780 0 0 1 {name=l15 lab=bias1}
C {swcap.sym} 950 0 0 0 {name=x4}
C {devices/lab_pin.sym} 870 -20 0 0 {name=l16 lab=P}
C {devices/lab_pin.sym} 870 0 0 0 {name=l17 lab=B2}
C {devices/lab_pin.sym} 870 20 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1030 -20 0 1 {name=l19 lab=N}
C {devices/lab_pin.sym} 1030 0 0 1 {name=l20 lab=bias2}
C {swcap.sym} 1200 0 0 0 {name=x5}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l21 lab=P}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l22 lab=B2}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l24 lab=N}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l25 lab=bias2}
C {swcap.sym} 1450 0 0 0 {name=x6}
C {devices/lab_pin.sym} 1370 -20 0 0 {name=l26 lab=P}
C {devices/lab_pin.sym} 1370 0 0 0 {name=l27 lab=B2}
C {devices/lab_pin.sym} 1370 20 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1530 -20 0 1 {name=l29 lab=N}
C {devices/lab_pin.sym} 1530 0 0 1 {name=l30 lab=bias2}
C {swcap.sym} 1700 0 0 0 {name=x7}
C {devices/lab_pin.sym} 1620 -20 0 0 {name=l31 lab=P}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 lab=B2}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1780 -20 0 1 {name=l34 lab=N}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l35 lab=bias2}
C {swcap.sym} 1950 0 0 0 {name=x8}
C {devices/lab_pin.sym} 1870 -20 0 0 {name=l36 lab=P}
C {devices/lab_pin.sym} 1870 0 0 0 {name=l37 lab=B3}
C {devices/lab_pin.sym} 1870 20 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 2030 -20 0 1 {name=l39 lab=N}
C {devices/lab_pin.sym} 2030 0 0 1 {name=l40 lab=bias3}
C {swcap.sym} 200 200 0 0 {name=x9}
C {devices/lab_pin.sym} 120 180 0 0 {name=l41 lab=P}
C {devices/lab_pin.sym} 120 200 0 0 {name=l42 lab=B3}
C {devices/lab_pin.sym} 120 220 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 280 180 0 1 {name=l44 lab=N}
C {devices/lab_pin.sym} 280 200 0 1 {name=l45 lab=bias3}
C {swcap.sym} 450 200 0 0 {name=x10}
C {devices/lab_pin.sym} 370 180 0 0 {name=l46 lab=P}
C {devices/lab_pin.sym} 370 200 0 0 {name=l47 lab=B3}
C {devices/lab_pin.sym} 370 220 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 530 180 0 1 {name=l49 lab=N}
C {devices/lab_pin.sym} 530 200 0 1 {name=l50 lab=bias3}
C {swcap.sym} 700 200 0 0 {name=x11}
C {devices/lab_pin.sym} 620 180 0 0 {name=l51 lab=P}
C {devices/lab_pin.sym} 620 200 0 0 {name=l52 lab=B3}
C {devices/lab_pin.sym} 620 220 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 780 180 0 1 {name=l54 lab=N}
C {devices/lab_pin.sym} 780 200 0 1 {name=l55 lab=bias3}
C {swcap.sym} 950 200 0 0 {name=x12}
C {devices/lab_pin.sym} 870 180 0 0 {name=l56 lab=P}
C {devices/lab_pin.sym} 870 200 0 0 {name=l57 lab=B3}
C {devices/lab_pin.sym} 870 220 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1030 180 0 1 {name=l59 lab=N}
C {devices/lab_pin.sym} 1030 200 0 1 {name=l60 lab=bias3}
C {swcap.sym} 1200 200 0 0 {name=x13}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l61 lab=P}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l62 lab=B3}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l64 lab=N}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l65 lab=bias3}
C {swcap.sym} 1450 200 0 0 {name=x14}
C {devices/lab_pin.sym} 1370 180 0 0 {name=l66 lab=P}
C {devices/lab_pin.sym} 1370 200 0 0 {name=l67 lab=B3}
C {devices/lab_pin.sym} 1370 220 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1530 180 0 1 {name=l69 lab=N}
C {devices/lab_pin.sym} 1530 200 0 1 {name=l70 lab=bias3}
C {swcap.sym} 1700 200 0 0 {name=x15}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l71 lab=P}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l72 lab=B3}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1780 180 0 1 {name=l74 lab=N}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l75 lab=bias3}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP0
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 530 0 1 {name=l76 lab=bias0}
C {devices/lab_pin.sym} 180 500 0 0 {name=l77 lab=B0}
C {devices/lab_pin.sym} 220 470 0 1 {name=l78 lab=VMID}
C {devices/lab_pin.sym} 220 500 0 1 {name=l79 lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MN0
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 620 0 1 {name=l80 lab=bias0}
C {devices/lab_pin.sym} 180 650 0 0 {name=l81 lab=B0}
C {devices/lab_pin.sym} 220 680 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 220 650 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=MP1
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 530 0 1 {name=l84 lab=bias1}
C {devices/lab_pin.sym} 430 500 0 0 {name=l85 lab=B1}
C {devices/lab_pin.sym} 470 470 0 1 {name=l86 lab=VMID}
C {devices/lab_pin.sym} 470 500 0 1 {name=l87 lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 650 0 0 {name=MN1
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 620 0 1 {name=l88 lab=bias1}
C {devices/lab_pin.sym} 430 650 0 0 {name=l89 lab=B1}
C {devices/lab_pin.sym} 470 680 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 470 650 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MP2
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 530 0 1 {name=l92 lab=bias2}
C {devices/lab_pin.sym} 680 500 0 0 {name=l93 lab=B2}
C {devices/lab_pin.sym} 720 470 0 1 {name=l94 lab=VMID}
C {devices/lab_pin.sym} 720 500 0 1 {name=l95 lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=MN2
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 620 0 1 {name=l96 lab=bias2}
C {devices/lab_pin.sym} 680 650 0 0 {name=l97 lab=B2}
C {devices/lab_pin.sym} 720 680 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 720 650 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 500 0 0 {name=MP3
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 530 0 1 {name=l100 lab=bias3}
C {devices/lab_pin.sym} 930 500 0 0 {name=l101 lab=B3}
C {devices/lab_pin.sym} 970 470 0 1 {name=l102 lab=VMID}
C {devices/lab_pin.sym} 970 500 0 1 {name=l103 lab=VMID}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 650 0 0 {name=MN3
l=\{bank4_l\}
w=\{bank4_w\}
ng=\{bank4_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 620 0 1 {name=l104 lab=bias3}
C {devices/lab_pin.sym} 930 650 0 0 {name=l105 lab=B3}
C {devices/lab_pin.sym} 970 680 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 970 650 0 1 {name=l107 lab=VSS}
C {devices/iopin.sym} 40 -230 0 0 {name=l108 lab=P}
C {devices/iopin.sym} 40 -210 0 0 {name=l109 lab=N}
C {devices/iopin.sym} 40 -190 0 0 {name=l110 lab=B0}
C {devices/iopin.sym} 40 -170 0 0 {name=l111 lab=B1}
C {devices/iopin.sym} 40 -150 0 0 {name=l112 lab=B2}
C {devices/iopin.sym} 40 -130 0 0 {name=l113 lab=B3}
C {devices/iopin.sym} 40 -110 0 0 {name=l114 lab=VMID}
C {devices/iopin.sym} 40 -90 0 0 {name=l115 lab=VSS}
