v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC-VCO: complementary core fed from VDD by the head source of corebias, body loops through the detectors, tank of spiral, bank4 and varactor.
bank4 takes its off-state bias VMID from the centre tap LC, which sits at the tank common mode. Sizes from sizing/sizes.tcl.} 40 -560 0 0 0.3 0.3 {}
C {corebias.sym} 200 -300 0 0 {name=xcb}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l2 lab=VT}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l3 lab=VB1}
C {devices/lab_pin.sym} 280 -280 0 1 {name=l4 lab=VB2}
C {devices/lab_pin.sym} 120 -260 0 0 {name=l5 lab=VSS}
C {pair_p.sym} 500 -300 0 0 {name=xpp}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l6 lab=OUTP}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l7 lab=OUTN}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l8 lab=VT}
C {devices/lab_pin.sym} 580 -280 0 1 {name=l9 lab=VB1}
C {det_p.sym} 800 -300 0 0 {name=xdp}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l10 lab=OUTP}
C {devices/lab_pin.sym} 880 -320 0 1 {name=l11 lab=OUTN}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l12 lab=VB1}
C {devices/lab_pin.sym} 880 -280 0 1 {name=l13 lab=VB1}
C {pair_n_iso.sym} 500 0 0 0 {name=xpn}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l15 lab=OUTN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l17 lab=VB2}
C {devices/lab_pin.sym} 420 40 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 580 40 0 1 {name=l19 lab=VSS}
C {det_n.sym} 800 0 0 0 {name=xdn}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l20 lab=OUTP}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 720 20 0 0 {name=l22 lab=VB2}
C {devices/lab_pin.sym} 880 20 0 1 {name=l23 lab=VB2}
C {spiral.sym} 200 300 0 0 {name=xl}
C {devices/lab_pin.sym} 120 280 0 0 {name=l24 lab=OUTP}
C {devices/lab_pin.sym} 280 280 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 120 320 0 0 {name=l26 lab=LC}
C {devices/lab_pin.sym} 280 320 0 1 {name=l27 lab=VSS}
C {bank4.sym} 500 300 0 0 {name=xbank}
C {devices/lab_pin.sym} 420 260 0 0 {name=l28 lab=OUTP}
C {devices/lab_pin.sym} 580 260 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 420 280 0 0 {name=l30 lab=B0}
C {devices/lab_pin.sym} 420 300 0 0 {name=l31 lab=B1}
C {devices/lab_pin.sym} 420 320 0 0 {name=l32 lab=B2}
C {devices/lab_pin.sym} 420 340 0 0 {name=l33 lab=B3}
C {devices/lab_pin.sym} 580 280 0 1 {name=l34 lab=LC}
C {devices/lab_pin.sym} 580 300 0 1 {name=l35 lab=VSS}
C {varactor.sym} 800 300 0 0 {name=xvar}
C {devices/lab_pin.sym} 720 280 0 0 {name=l36 lab=OUTP}
C {devices/lab_pin.sym} 880 280 0 1 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 720 320 0 0 {name=l38 lab=VCTRL}
C {devices/lab_pin.sym} 880 320 0 1 {name=l39 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C1
model=cap_cmim
w=\{hold_c1\}
l=\{hold_c1\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1100 -270 0 0 {name=l41 lab=VB1}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=C2
model=cap_cmim
w=\{hold_c2\}
l=\{hold_c2\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l42 lab=VB2}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l43 lab=VSS}
T {C1 holds VB1 to VDD, C2 holds VB2 to VSS} 1060 -400 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -480 0 0 {name=io0 lab=OUTP}
C {devices/iopin.sym} 40 -460 0 0 {name=io1 lab=OUTN}
C {devices/iopin.sym} 40 -440 0 0 {name=io2 lab=VCTRL}
C {devices/iopin.sym} 40 -420 0 0 {name=io3 lab=B0}
C {devices/iopin.sym} 40 -400 0 0 {name=io4 lab=B1}
C {devices/iopin.sym} 40 -380 0 0 {name=io5 lab=B2}
C {devices/iopin.sym} 40 -360 0 0 {name=io6 lab=B3}
C {devices/iopin.sym} 40 -340 0 0 {name=io7 lab=VDD}
C {devices/iopin.sym} 40 -320 0 0 {name=io8 lab=VSS}
C {devices/iopin.sym} 40 -300 0 0 {name=io9 lab=VB1}
C {devices/iopin.sym} 40 -280 0 0 {name=io10 lab=VB2}
C {devices/iopin.sym} 40 -260 0 0 {name=io11 lab=VT}
C {devices/iopin.sym} 40 -240 0 0 {name=io12 lab=LC}
