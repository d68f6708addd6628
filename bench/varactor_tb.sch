v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor C-V at 2.44 GHz, small signal. The capacitance and Q come from the differential impedance between P and N under
an AC current of 1 A, with P and N biased at VDD/2 through 1 H inductors (15 GOhm at 2.44 GHz) and NW on VDD as in the VCO.
CTRL is an ideal source stepped from 0 to VDD in 24 equal steps (25 AC runs, plots ac1 to ac25). VCTRL in V and C in fF go
one pair a line to varactor_cv.txt in the run folder for bench/varactor_cv.py.} 40 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=cm}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=Vctrl value=\{fraction*vdd\}}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=ctrl}
C {devices/gnd.sym} 300 30 0 0 {name=l6 lab=0}
C {varactor.sym} 500 0 0 0 {name=xvar}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l7 lab=p}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l8 lab=n}
C {devices/lab_pin.sym} 420 20 0 0 {name=l9 lab=ctrl}
C {devices/lab_pin.sym} 580 20 0 1 {name=l10 lab=vdd}
C {devices/ind.sym} 700 0 0 0 {name=Lp value=1 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=p}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=cm}
C {devices/ind.sym} 800 0 0 0 {name=Ln value=1 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=n}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=cm}
C {devices/isource.sym} 900 0 0 0 {name=Iac value="dc 0 ac 1"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l15 lab=n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l16 lab=p}
C {devices/code_shown.sym} 40 120 0 0 {name=control only_toplevel=true value="
.param fraction=0
.control
* Constants are made before the first analysis so that every plot sees them.
let omega = 2*pi*2.44e9
let cv_vctrl = vector(25)
let cv_c = vector(25)
let cv_q = vector(25)
op
set supply = \"$&v(vdd)\"

* ONE AC RUN PER STEP
* Indexed assignment reaches the vectors of the constant plot, a plain let would not.
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  alterparam fraction = $step/24
  reset
  ac lin 1 2.44e9 2.44e9
  let y = 1/(v(p) - v(n))
  let cv_vctrl[$step] = $step*$supply/24
  let cv_c[$step] = imag(y)/omega*1e15
  let cv_q[$step] = imag(y)/real(y)
end

* C-V FILE
setplot new
let vctrl = const.cv_vctrl
let capacitance = const.cv_c
setscale vctrl
set numdgt = 10
wrdata varactor_cv.txt capacitance

* KEY FIGURES
let c_min_ff = vecmin(capacitance)
let c_max_ff = vecmax(capacitance)
let c_ratio = c_max_ff/c_min_ff
let q_low = const.cv_q[0]
let q_mid = const.cv_q[12]
let q_high = const.cv_q[24]
print c_min_ff c_max_ff c_ratio q_low q_mid q_high
.endc
"}
