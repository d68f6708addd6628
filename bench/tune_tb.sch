v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning of the VCO in one transient: VDD ramps from 0 in 50 ns at code 0 and VCTRL 0, a current pulse at 60 ns kicks the tank, and
from 300 ns the code and VCTRL step by PWL sources with 5 ns edges every 250 ns through the 39 dwells of bench/tune.py: codes 0 to 15 at VCTRL = 0,
code 15 at 0.25, 0.5 and 0.75 VDD, codes 15 to 0 at VCTRL = VDD, code 0 at 0.75, 0.5 and 0.25 VDD, and code 8 at VDD/2 (the fixed
point). The order never steps all four bits at once, which stopped ngspice at sf and ss_cold. Cdiv stands in for the div2 input as in osc_tb. OUTP and OUTN are written to tune_wave, and bench/tune.py measures the last
100 ns of each dwell.} 40 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value="pwl(0 0 50n \{vdd\})"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vctrl value="pwl(0n 0 4295n 0 4300n \{0.25*vdd\} 4545n \{0.25*vdd\} 4550n \{0.5*vdd\} 4795n \{0.5*vdd\} 4800n \{0.75*vdd\} 5045n \{0.75*vdd\} 5050n \{vdd\} 9045n \{vdd\} 9050n \{0.75*vdd\} 9295n \{0.75*vdd\} 9300n \{0.5*vdd\} 9545n \{0.5*vdd\} 9550n \{0.25*vdd\} 9795n \{0.25*vdd\} 9800n \{0.5*vdd\})"}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vctrl}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=Vb0 value="pwl(0n 0 545n 0 550n \{vdd\} 795n \{vdd\} 800n 0 1045n 0 1050n \{vdd\} 1295n \{vdd\} 1300n 0 1545n 0 1550n \{vdd\} 1795n \{vdd\} 1800n 0 2045n 0 2050n \{vdd\} 2295n \{vdd\} 2300n 0 2545n 0 2550n \{vdd\} 2795n \{vdd\} 2800n 0 3045n 0 3050n \{vdd\} 3295n \{vdd\} 3300n 0 3545n 0 3550n \{vdd\} 3795n \{vdd\} 3800n 0 4045n 0 4050n \{vdd\} 5295n \{vdd\} 5300n 0 5545n 0 5550n \{vdd\} 5795n \{vdd\} 5800n 0 6045n 0 6050n \{vdd\} 6295n \{vdd\} 6300n 0 6545n 0 6550n \{vdd\} 6795n \{vdd\} 6800n 0 7045n 0 7050n \{vdd\} 7295n \{vdd\} 7300n 0 7545n 0 7550n \{vdd\} 7795n \{vdd\} 7800n 0 8045n 0 8050n \{vdd\} 8295n \{vdd\} 8300n 0 8545n 0 8550n \{vdd\} 8795n \{vdd\} 8800n 0)"}
C {devices/lab_pin.sym} 300 170 0 0 {name=lb0 lab=b0}
C {devices/gnd.sym} 300 230 0 0 {name=lg0 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Vb1 value="pwl(0n 0 795n 0 800n \{vdd\} 1295n \{vdd\} 1300n 0 1795n 0 1800n \{vdd\} 2295n \{vdd\} 2300n 0 2795n 0 2800n \{vdd\} 3295n \{vdd\} 3300n 0 3795n 0 3800n \{vdd\} 5545n \{vdd\} 5550n 0 6045n 0 6050n \{vdd\} 6545n \{vdd\} 6550n 0 7045n 0 7050n \{vdd\} 7545n \{vdd\} 7550n 0 8045n 0 8050n \{vdd\} 8545n \{vdd\} 8550n 0)"}
C {devices/lab_pin.sym} 400 170 0 0 {name=lb1 lab=b1}
C {devices/gnd.sym} 400 230 0 0 {name=lg1 lab=0}
C {devices/vsource.sym} 500 200 0 0 {name=Vb2 value="pwl(0n 0 1295n 0 1300n \{vdd\} 2295n \{vdd\} 2300n 0 3295n 0 3300n \{vdd\} 6045n \{vdd\} 6050n 0 7045n 0 7050n \{vdd\} 8045n \{vdd\} 8050n 0)"}
C {devices/lab_pin.sym} 500 170 0 0 {name=lb2 lab=b2}
C {devices/gnd.sym} 500 230 0 0 {name=lg2 lab=0}
C {devices/vsource.sym} 600 200 0 0 {name=Vb3 value="pwl(0n 0 2295n 0 2300n \{vdd\} 7045n \{vdd\} 7050n 0 9795n 0 9800n \{vdd\})"}
C {devices/lab_pin.sym} 600 170 0 0 {name=lb3 lab=b3}
C {devices/gnd.sym} 600 230 0 0 {name=lg3 lab=0}
C {vco.sym} 600 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l8 lab=outn}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=b0}
C {devices/lab_pin.sym} 520 20 0 0 {name=l11 lab=b1}
C {devices/lab_pin.sym} 520 40 0 0 {name=l12 lab=b2}
C {devices/lab_pin.sym} 520 60 0 0 {name=l13 lab=b3}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l15 lab=0}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l16 lab=vb1}
C {devices/lab_pin.sym} 680 0 0 1 {name=l17 lab=vb2}
C {devices/lab_pin.sym} 680 20 0 1 {name=l18 lab=vt}
C {devices/lab_pin.sym} 680 40 0 1 {name=l19 lab=lc}
C {devices/capa.sym} 800 0 0 0 {name=Cdivp value=8f m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l20 lab=outp}
C {devices/gnd.sym} 800 30 0 0 {name=l21 lab=0}
C {devices/capa.sym} 900 0 0 0 {name=Cdivn value=8f m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l22 lab=outn}
C {devices/gnd.sym} 900 30 0 0 {name=l23 lab=0}
C {devices/isource.sym} 1000 0 0 0 {name=Ikick value="pulse(0 10u 60n 0.1n 0.1n 0.3n 1)"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l25 lab=outp}
C {devices/code_shown.sym} 40 400 0 0 {name=control only_toplevel=true value="
.control
* ONE TRANSIENT: 300 ns of power-up and 39 dwells of 250 ns, the step bounded at 10 ps
save v(outp) v(outn)
tran 10p 10.05u 0 10p
wrdata tune_wave v(outp) v(outn)
.endc
"}
