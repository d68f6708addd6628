v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4-bit bank at 2.44 GHz over all 16 codes. The capacitance and the parallel conductance come from the differential admittance
between P and N under an AC current of 1 A, with P and N biased at VDD/2 through 1 H inductors (15 GOhm at 2.44 GHz). Each code has
its own AC run (plots ac1 to ac16). The 16 capacitances are written in code order, in fF, to bank_codes.txt in the run folder for
bench/bank_steps.py, and the 16 conductances, in uS, to bank_conductance.txt for bench/bank_loss.py.} 40 -260 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vmid value=\{vdd/2\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vmid}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=cm}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {bank4.sym} 500 0 0 0 {name=xbank}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l6 lab=n}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l7 lab=b0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=b1}
C {devices/lab_pin.sym} 420 20 0 0 {name=l9 lab=b2}
C {devices/lab_pin.sym} 420 40 0 0 {name=l10 lab=b3}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l11 lab=vmid}
C {devices/gnd.sym} 580 0 0 0 {name=l12 lab=0}
C {devices/ind.sym} 700 0 0 0 {name=Lp value=1 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l13 lab=p}
C {devices/lab_pin.sym} 700 30 0 0 {name=l14 lab=cm}
C {devices/ind.sym} 800 0 0 0 {name=Ln value=1 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 lab=n}
C {devices/lab_pin.sym} 800 30 0 0 {name=l16 lab=cm}
C {devices/isource.sym} 900 0 0 0 {name=Iac value="dc 0 ac 1"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l17 lab=n}
C {devices/lab_pin.sym} 900 30 0 0 {name=l18 lab=p}
C {devices/vsource.sym} 100 200 0 0 {name=Vb0 value=\{bit0*vdd\}}
C {devices/lab_pin.sym} 100 170 0 0 {name=l19 lab=b0}
C {devices/gnd.sym} 100 230 0 0 {name=l20 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vb1 value=\{bit1*vdd\}}
C {devices/lab_pin.sym} 200 170 0 0 {name=l21 lab=b1}
C {devices/gnd.sym} 200 230 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=Vb2 value=\{bit2*vdd\}}
C {devices/lab_pin.sym} 300 170 0 0 {name=l23 lab=b2}
C {devices/gnd.sym} 300 230 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Vb3 value=\{bit3*vdd\}}
C {devices/lab_pin.sym} 400 170 0 0 {name=l25 lab=b3}
C {devices/gnd.sym} 400 230 0 0 {name=l26 lab=0}
C {devices/code_shown.sym} 40 320 0 0 {name=control only_toplevel=true value="
.param bit0=0 bit1=0 bit2=0 bit3=0
.control
let omega = 2*pi*2.44e9

* ONE AC RUN PER CODE
* The code is held in index, not n, because n is also the vector of node n.
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let index = $code
  let bit0 = index - 2*floor(index/2)
  let bit1 = floor(index/2) - 2*floor(index/4)
  let bit2 = floor(index/4) - 2*floor(index/8)
  let bit3 = floor(index/8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  reset
  ac lin 1 2.44e9 2.44e9
  let y = 1/(v(p) - v(n))
  let c = imag(y)/omega*1e15
  let g = real(y)*1e6
  echo c$code = $&c
  echo g$code = $&g
  if index = 0
    echo $&c > bank_codes.txt
    echo $&g > bank_conductance.txt
  else
    echo $&c >> bank_codes.txt
    echo $&g >> bank_conductance.txt
  end
end
.endc
"}
