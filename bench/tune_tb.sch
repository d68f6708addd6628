v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning of the VCO in one transient, run twice, at steps of 12.5 and 25 ps. VDD ramps from 0 in 50 ns at code 0 and VCTRL 0, and a
current pulse at 60 ns kicks the tank. From 200 ns the code and VCTRL step through the dwells that the control block lists: codes in
Gray order with VCTRL flipped between 0 and VDD at each code, 0.25, 0.5 and 0.75 VDD at codes 0 and 15, and code 8 at VDD/2 (the
fixed point) last. The control block builds the PWL sources of the levels, which the E sources scale by VDD, and writes the schedule
to tune_schedule. Cdiv stands in for the div2 input as in osc_tb. bench/tune.py measures the last 12 ns of each dwell.} 40 -400 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value="pwl(0 0 50n \{vdd\})"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 100 250 0 0 {name=Vctrl value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 100 220 0 0 {name=l100 lab=ctrl_share}
C {devices/gnd.sym} 100 280 0 0 {name=l101 lab=0}
C {devices/vcvs.sym} 200 250 0 0 {name=Ectrl value=\{vdd\}}
C {devices/lab_pin.sym} 160 230 0 0 {name=l102 lab=ctrl_share}
C {devices/lab_pin.sym} 160 270 0 0 {name=l103 lab=0}
C {devices/lab_pin.sym} 200 220 0 0 {name=l104 lab=vctrl}
C {devices/gnd.sym} 200 280 0 0 {name=l105 lab=0}
C {devices/vsource.sym} 320 250 0 0 {name=Vb0 value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 320 220 0 0 {name=l106 lab=b0_level}
C {devices/gnd.sym} 320 280 0 0 {name=l107 lab=0}
C {devices/vcvs.sym} 420 250 0 0 {name=Eb0 value=\{vdd\}}
C {devices/lab_pin.sym} 380 230 0 0 {name=l108 lab=b0_level}
C {devices/lab_pin.sym} 380 270 0 0 {name=l109 lab=0}
C {devices/lab_pin.sym} 420 220 0 0 {name=l110 lab=b0}
C {devices/gnd.sym} 420 280 0 0 {name=l111 lab=0}
C {devices/vsource.sym} 540 250 0 0 {name=Vb1 value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 540 220 0 0 {name=l112 lab=b1_level}
C {devices/gnd.sym} 540 280 0 0 {name=l113 lab=0}
C {devices/vcvs.sym} 640 250 0 0 {name=Eb1 value=\{vdd\}}
C {devices/lab_pin.sym} 600 230 0 0 {name=l114 lab=b1_level}
C {devices/lab_pin.sym} 600 270 0 0 {name=l115 lab=0}
C {devices/lab_pin.sym} 640 220 0 0 {name=l116 lab=b1}
C {devices/gnd.sym} 640 280 0 0 {name=l117 lab=0}
C {devices/vsource.sym} 760 250 0 0 {name=Vb2 value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 760 220 0 0 {name=l118 lab=b2_level}
C {devices/gnd.sym} 760 280 0 0 {name=l119 lab=0}
C {devices/vcvs.sym} 860 250 0 0 {name=Eb2 value=\{vdd\}}
C {devices/lab_pin.sym} 820 230 0 0 {name=l120 lab=b2_level}
C {devices/lab_pin.sym} 820 270 0 0 {name=l121 lab=0}
C {devices/lab_pin.sym} 860 220 0 0 {name=l122 lab=b2}
C {devices/gnd.sym} 860 280 0 0 {name=l123 lab=0}
C {devices/vsource.sym} 980 250 0 0 {name=Vb3 value="pwl(0 0 1 0)"}
C {devices/lab_pin.sym} 980 220 0 0 {name=l124 lab=b3_level}
C {devices/gnd.sym} 980 280 0 0 {name=l125 lab=0}
C {devices/vcvs.sym} 1080 250 0 0 {name=Eb3 value=\{vdd\}}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l126 lab=b3_level}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l127 lab=0}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l128 lab=b3}
C {devices/gnd.sym} 1080 280 0 0 {name=l129 lab=0}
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
* SCHEDULE
* Codes in Gray order, so that each code step switches one bit, with VCTRL
* flipped between 0 and VDD at each code, and 0.25, 0.5 and 0.75 VDD at codes
* 0 and 15 for the slope; the first dwell is the power-up at code 0 and
* VCTRL 0, and the last is the fixed point, code 8 at VDD/2.
compose code values 0 0 0 0 0 1 1 3 3 2 2 6 6 7 7 5 5 4 4 12 12 13 13 15 15 15 15 15 14 14 10 10 11 11 9 9 8 8 8
compose frac values 0 .25 .5 .75 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 .25 .5 .75 1 1 0 0 1 1 0 0 1 1 0 .5
* Dwell lengths: the power-up, a step of VCTRL alone, a code step that only
* turns units on, and one that turns units off, with a share for each unit
* turned off, whose bias node starts below VSS and comes back to VMID through
* the PMOS of its bias driver (doc/vco.md).
let power_up = 200n
let on_vctrl = 14n
let on_code = 32n
let off_code = 30n
let off_unit = 12n
let edge = 1n
let n = length(code)
let start = vector(n + 1)
let start[1] = power_up
let k = 1
while k < n
  let was = code[k - 1]
  let now = code[k]
  let off = 0
  let bit = 1
  while bit < 16
    let off = off + bit * (floor(was/bit) - 2*floor(was/(2*bit))) * (1 - floor(now/bit) + 2*floor(now/(2*bit)))
    let bit = 2 * bit
  end
  let length = on_vctrl
  if now <> was
    let length = on_code
  end
  if off > 0
    let length = off_code + off * off_unit
  end
  let start[k + 1] = start[k] + length
  let k = k + 1
end
let tend = start[n]

* PWL SOURCES OF THE LEVELS: each dwell starts with an edge of 1 ns, the power-up with a ramp
let points = 4 * n + 2
let p0 = vector(points)
let p1 = vector(points)
let p2 = vector(points)
let p3 = vector(points)
let pc = vector(points)
let k = 0
while k < n
  let c = code[k]
  let t0 = start[k]
  let t1 = start[k] + edge
  if k = 0
    let t1 = start[1] / 2
  end
  let p0[4*k] = t0
  let p1[4*k] = t0
  let p2[4*k] = t0
  let p3[4*k] = t0
  let pc[4*k] = t0
  let p0[4*k + 2] = t1
  let p1[4*k + 2] = t1
  let p2[4*k + 2] = t1
  let p3[4*k + 2] = t1
  let pc[4*k + 2] = t1
  let p0[4*k + 3] = (c - 2*floor(c/2))
  let p1[4*k + 3] = (floor(c/2) - 2*floor(c/4))
  let p2[4*k + 3] = (floor(c/4) - 2*floor(c/8))
  let p3[4*k + 3] = floor(c/8)
  let pc[4*k + 3] = frac[k]
  if k > 0
    let p0[4*k + 1] = p0[4*k - 1]
    let p1[4*k + 1] = p1[4*k - 1]
    let p2[4*k + 1] = p2[4*k - 1]
    let p3[4*k + 1] = p3[4*k - 1]
    let pc[4*k + 1] = pc[4*k - 1]
  end
  let k = k + 1
end
let p0[points - 2] = tend + edge
let p1[points - 2] = tend + edge
let p2[points - 2] = tend + edge
let p3[points - 2] = tend + edge
let pc[points - 2] = tend + edge
let p0[points - 1] = p0[points - 3]
let p1[points - 1] = p1[points - 3]
let p2[points - 1] = p2[points - 3]
let p3[points - 1] = p3[points - 3]
let pc[points - 1] = pc[points - 3]
alter @vb0[pwl] = p0
alter @vb1[pwl] = p1
alter @vb2[pwl] = p2
alter @vb3[pwl] = p3
alter @vctrl[pwl] = pc

* SCHEDULE FOR bench/tune.py
echo dwell code vctrl_share start_s end_s > tune_schedule
let k = 0
while k < n
  let c = code[k]
  let v = frac[k]
  let t0 = start[k]
  let t1 = start[k + 1]
  echo $&k $&c $&v $&t0 $&t1 >> tune_schedule
  let k = k + 1
end

* TWO STEPS
* The trapezoidal rule reads 0.3% low at 12.5 ps and 1.2% at 25 ps at
* 2.44 GHz, as the square of the step, so bench/tune.py extrapolates each
* dwell's frequency from the two runs.
save v(outp) v(outn)
tran 12.5p $&tend 0 12.5p
wrdata tune_fine v(outp) v(outn)
tran 25p $&tend 0 25p
wrdata tune_coarse v(outp) v(outn)
.endc
"}
