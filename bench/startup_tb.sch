v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the VCO from VDD at 0, at code 15 with VCTRL = VDD, the slowest start on the schematic. VDD ramps from 0 in 50 ns,
and a 1 uA pulse of 0.35 ns across the tank at 60 ns kicks it by about 1 mV. Cdiv stands in for the div2 input as in osc_tb. OUTP
and OUTN go to startup_wave from t = 0, and bench/startup.py takes t90 from t = 0, or the end of the long window as a lower bound
where the envelope has not settled by then.} 40 -300 0 0 0.3 0.3 {}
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
C {devices/isource.sym} 1000 0 0 0 {name=Ikick value="pulse(0 1u 60n 0.05n 0.05n 0.3n 1)"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l25 lab=outp}
C {devices/code_shown.sym} 40 200 0 0 {name=control only_toplevel=true value="
.param bits=1 vfrac=1
.control
* ONE POWER-UP, STEP BOUNDED AT 30 PS
* The run pauses at 500 ns and goes on to 2.3 us, the 2 us limit and the
* 300 ns of the settling test, only where the rms of OUTP - OUTN in six
* parts of the last 300 ns spreads by more than 0.5%, half the share that
* bench/envelope.py allows, so that a run it stops is one the post finds settled.
save v(outp) v(outn)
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
wrdata startup_wave v(outp) v(outn)
.endc
"}
