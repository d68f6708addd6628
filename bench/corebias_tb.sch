v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core bias at the corner's VDD. VT is held by an ideal source: its current against VT from 0.6 V to VDD, and at
VT = 0.9 V the output current, the supply current, the current of the reference branches (supply less output), the
output resistance from VT = 0.85 and 0.95 V, and the forward bias that corebias gives the hold nodes at power-up:
VB2 above VSS and VT less VB1.} 40 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vt value=0.9}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vt}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {corebias.sym} 500 0 0 0 {name=x1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=vt}
C {devices/lab_pin.sym} 420 40 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l8 lab=vb1}
C {devices/lab_pin.sym} 580 20 0 1 {name=l9 lab=vb2}
C {devices/code_shown.sym} 40 120 0 0 {name=control only_toplevel=true value="
.control
* made before the first analysis, so that every plot sees it
let vdd_v = @vdd[dc]

* AT VT = 0.9 V
op
let iout_ua = i(vt)*1e6
let idd_ua = -i(vdd)*1e6
let iref_ua = idd_ua - iout_ua
let vfwd_n = v(vb2)
let vfwd_p = v(vt) - v(vb1)
print iout_ua idd_ua iref_ua vfwd_n vfwd_p

* OUTPUT RESISTANCE
dc vt 0.85 0.95 0.1
let rout_kohm = 0.1/(i(vt)[0] - i(vt)[1])/1e3
print rout_kohm

* OUTPUT CURRENT AGAINST VT
dc vt 0.6 $&vdd_v 0.05
let iout_vt_ua = i(vt)*1e6
print iout_vt_ua
.endc
"}
