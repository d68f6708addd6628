v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-up and steady oscillation of the VCO at code 0 and code 15, each with VCTRL at 0 and at VDD. VDD ramps from 0 in 50 ns,
and a current pulse across the tank at 60 ns kicks it by a few mV. Cdiv on each output stands in for the div2 clock input, 8 fF
to VSS a side (4 fF differential, the prescaler allowance of the sizing). Each case writes OUTP, OUTN, VB1, VB2, VT and the supply
current from t = 0 to osc_caseN in the run folder, and bench/osc.py takes t90 from t = 0 and the steady figures over the last 300 ns.} 40 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value="pwl(0 0 50n \{vdd\})"}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vctrl value=\{vfrac*vdd\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vctrl}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=Vcode value="pwl(0 0 50n \{bits*vdd\})"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=code}
C {devices/gnd.sym} 300 30 0 0 {name=l6 lab=0}
C {vco.sym} 600 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l8 lab=outn}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 520 0 0 0 {name=l10 lab=code}
C {devices/lab_pin.sym} 520 20 0 0 {name=l11 lab=code}
C {devices/lab_pin.sym} 520 40 0 0 {name=l12 lab=code}
C {devices/lab_pin.sym} 520 60 0 0 {name=l13 lab=code}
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
C {devices/code_shown.sym} 40 200 0 0 {name=control only_toplevel=true value="
.param bits=0 vfrac=0
.control
* FOUR POWER-UPS: CODE 0 AND 15, VCTRL AT 0 AND VDD
* The step is bounded at 30 ps, which holds amplitude, current and t90
* against a quarter of it (doc/vco.md). As in startup_tb, a run pauses at
* 500 ns and goes on to 2.3 us only where the rms of OUTP - OUTN in six parts
* of the last 300 ns spreads by more than 0.5%.
foreach case 0 1 2 3
  let index = $case
  let bits = floor(index/2)
  let vfrac = index - 2*floor(index/2)
  alterparam bits = $&bits
  alterparam vfrac = $&vfrac
  reset
  save v(outp) v(outn) v(vb1) v(vb2) v(vt) i(vdd)
  delete all
  stop when time > 500n
  tran 30p 2.3u 0 30p
  let diff = v(outp) - v(outn)
  let least = 1e3
  let most = 0
  foreach start 200n 250n 300n 350n 400n 450n
    let from = $start
    let to = from + 50n
    meas tran part rms diff from=$&from to=$&to > /dev/null
    if part < least
      let least = part
    end
    if part > most
      let most = part
    end
  end
  if most - least > 0.005 * part or part < 0.14
    delete all
    resume
  end
  wrdata osc_case$case v(outp) v(outn) v(vb1) v(vb2) v(vt) i(vdd)
end
.endc
"}
