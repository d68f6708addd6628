v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank spiral with its model attached, differential from LA to LB with LC open and SUB grounded, as the inductor model
defines its figures. An AC current of 1 A flows from LB to LA, and Z = V(LA) - V(LB) is read as the series equivalent
R + jX. L = X / omega and Q = X / R at 2.44 GHz. The SRF is the first fall of X through zero in a linear sweep of 1401
points from 1 to 15 GHz (10 MHz apart), interpolated by the measure. LA is held at VDD/2 through 1 H (15 GOhm at 2.44 GHz),
as the tank nodes sit, which also gives the winding its DC path. bench/spiral_errors.py compares L and Q with the model's
own figures for the complete network at the corner's temperature.} 40 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=cm}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {spiral.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l3 lab=la}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l4 lab=lb}
C {devices/lab_pin.sym} 320 20 0 0 {name=l5 lab=lc}
C {devices/gnd.sym} 480 20 0 0 {name=l6 lab=0}
C {devices/ind.sym} 600 0 0 0 {name=Ldc value=1 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=la}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=cm}
C {devices/isource.sym} 700 0 0 0 {name=Iac value="dc 0 ac 1"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l9 lab=lb}
C {devices/lab_pin.sym} 700 30 0 0 {name=l10 lab=la}
C {devices/code_shown.sym} 40 120 0 0 {name=control only_toplevel=true value="
.control
* Constants are made before the first analysis so that every plot sees them.
let freq = 2.44e9
let omega = 2*pi*freq

* L AND Q AT 2.44 GHZ
ac lin 1 $&freq $&freq
let z = v(la) - v(lb)
let l_nh = imag(z)/omega*1e9
let q = imag(z)/real(z)
print l_nh q

* SELF-RESONANCE
ac lin 1401 1e9 15e9
let x = imag(v(la) - v(lb))
meas ac srf_hz when x=0 fall=1
let srf_ghz = srf_hz/1e9
print srf_ghz
.endc
"}
