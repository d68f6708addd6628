v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched MIM unit at 2.44 GHz. The small-signal figures come from the differential impedance between P and N under an
AC current of 1 A, with G at VDD and BIAS at VSS in xon, and with G at 0 and BIAS at VDD/2 in xoff. P and N are biased at
VDD/2 through 1 H inductors, which are 15 GOhm at 2.44 GHz. BIAS is driven by ideal sources because its drivers sit in bank4.
In xls the unit is off, and P and N are driven in antiphase by ideal sines of 0.7 V per side around VDD/2 for 30 periods at a
step of a 410th of a period. The large-signal figures are taken from the fundamental over the last 10 periods, and the drain
and source of the switch are probed as nd and ns.} 40 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} 200 0 0 0 {name=Vmid value=\{vdd/2\}}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vmid}
C {devices/gnd.sym} 200 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=Vcm value=\{vdd/2\}}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=cm}
C {devices/gnd.sym} 300 30 0 0 {name=l6 lab=0}
C {swcap.sym} 600 0 0 0 {name=xon}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l7 lab=p_on}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l8 lab=n_on}
C {devices/lab_pin.sym} 520 0 0 0 {name=l9 lab=vdd}
C {devices/gnd.sym} 680 0 0 0 {name=l10 lab=0}
C {devices/gnd.sym} 520 20 0 0 {name=l11 lab=0}
C {devices/ind.sym} 800 0 0 0 {name=Lp_on value=1 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 lab=p_on}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=cm}
C {devices/ind.sym} 900 0 0 0 {name=Ln_on value=1 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l14 lab=n_on}
C {devices/lab_pin.sym} 900 30 0 0 {name=l15 lab=cm}
C {devices/isource.sym} 1000 0 0 0 {name=Ion value="dc 0 ac 1"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l16 lab=n_on}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l17 lab=p_on}
C {swcap.sym} 600 300 0 0 {name=xoff}
C {devices/lab_pin.sym} 520 280 0 0 {name=l18 lab=p_off}
C {devices/lab_pin.sym} 680 280 0 1 {name=l19 lab=n_off}
C {devices/gnd.sym} 520 300 0 0 {name=l20 lab=0}
C {devices/lab_pin.sym} 680 300 0 1 {name=l21 lab=vmid}
C {devices/gnd.sym} 520 320 0 0 {name=l22 lab=0}
C {devices/ind.sym} 800 300 0 0 {name=Lp_off value=1 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l23 lab=p_off}
C {devices/lab_pin.sym} 800 330 0 0 {name=l24 lab=cm}
C {devices/ind.sym} 900 300 0 0 {name=Ln_off value=1 m=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l25 lab=n_off}
C {devices/lab_pin.sym} 900 330 0 0 {name=l26 lab=cm}
C {devices/isource.sym} 1000 300 0 0 {name=Ioff value="dc 0 ac 1"}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l27 lab=n_off}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l28 lab=p_off}
C {swcap.sym} 600 600 0 0 {name=xls}
C {devices/lab_pin.sym} 520 580 0 0 {name=l29 lab=p_ls}
C {devices/lab_pin.sym} 680 580 0 1 {name=l30 lab=n_ls}
C {devices/gnd.sym} 520 600 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 680 600 0 1 {name=l32 lab=vmid}
C {devices/gnd.sym} 520 620 0 0 {name=l33 lab=0}
C {devices/vsource.sym} 800 600 0 0 {name=Vp_ls value="dc \{vdd/2\} sin(\{vdd/2\} \{amp\} \{freq\})"}
C {devices/lab_pin.sym} 800 570 0 0 {name=l34 lab=p_ls}
C {devices/gnd.sym} 800 630 0 0 {name=l35 lab=0}
C {devices/vsource.sym} 900 600 0 0 {name=Vn_ls value="dc \{vdd/2\} sin(\{vdd/2\} \{-amp\} \{freq\})"}
C {devices/lab_pin.sym} 900 570 0 0 {name=l36 lab=n_ls}
C {devices/gnd.sym} 900 630 0 0 {name=l37 lab=0}
C {devices/code_shown.sym} 40 800 0 0 {name=control only_toplevel=true value="
.param amp=0.7 freq=2.44g
.control
* Constants are made before the first analysis so that every plot sees them.
let freq = 2.44e9
let omega = 2*pi*freq
let samples = 410
let tstep = 1/(freq*samples)
let tstop = 30*samples*tstep
let first = 20*samples
let last = 30*samples - 1

* SMALL SIGNAL
ac lin 1 $&freq $&freq
let yon = 1/(v(p_on) - v(n_on))
let yoff = 1/(v(p_off) - v(n_off))
let con_ff = imag(yon)/omega*1e15
let q_on = imag(yon)/real(yon)
let coff_ff = imag(yoff)/omega*1e15
let q_off = imag(yoff)/real(yoff)
let ratio = con_ff/coff_ff
print con_ff q_on coff_ff q_off ratio

* LARGE SIGNAL, OFF
save time v(p_ls) v(n_ls) v(xls.nd) v(xls.ns) i(vp_ls)
tran $&tstep $&tstop 0 $&tstep
linearize
let t = time[first,last]
let vp = v(p_ls)[first,last]
let vn = v(n_ls)[first,last]
let vd = v(xls.nd)[first,last]
let vs = v(xls.ns)[first,last]
let ip = -i(vp_ls)[first,last]

* FUNDAMENTAL, DIFFERENTIAL
let s = sin(omega*t)
let c = cos(omega*t)
let vdiff = 2*mean((vp - vn)*s)
let g = 2*mean(ip*s)/vdiff
let b = 2*mean(ip*c)/vdiff
let coff_ls_ff = b/omega*1e15
let q_off_ls = b/g
let coff_ls_ratio = coff_ls_ff/ac1.coff_ff
let vmin_off = min(vecmin(vd), vecmin(vs))
print coff_ls_ff q_off_ls coff_ls_ratio vmin_off
.endc
"}
