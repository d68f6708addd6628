v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolated well of pair_n_iso: body current at 0.35 V forward bias with the ring on VDD, and the
threshold shift for 0.3 V of forward bias (constant current 100 nA x W/L = 3.077 uA on side A).
D1 adds the well junctions that Magic does not extract, at the drawn nBuLay of 9.63 x 9.65 um;
the kit fits it in reverse only and it holds no vertical bipolar, so the current is a lower bound.} 40 -260 0 0 0.3 0.3 {}
C {pair_n_iso.sym} 400 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l2 lab=outn}
C {devices/gnd.sym} 320 0 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 480 0 0 1 {name=l4 lab=body}
C {devices/lab_pin.sym} 320 40 0 0 {name=l5 lab=niso}
C {devices/gnd.sym} 480 40 0 0 {name=l6 lab=0}
C {sg13g2_pr/isolbox.sym} 700 0 0 0 {name=D1
model=isolbox
l=9.65u
w=9.63u
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l7 lab=body}
C {devices/lab_pin.sym} 700 0 0 1 {name=l8 lab=niso}
C {devices/gnd.sym} 700 60 0 0 {name=l9 lab=0}
C {devices/vsource.sym} 100 0 0 0 {name=Vniso value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l10 lab=niso}
C {devices/gnd.sym} 100 30 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 200 200 0 0 {name=Vbody value=\{vb\}}
C {devices/lab_pin.sym} 200 170 0 0 {name=l12 lab=body}
C {devices/gnd.sym} 200 230 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 300 200 0 0 {name=Vp value=\{vdd/2\}}
C {devices/lab_pin.sym} 300 170 0 0 {name=l14 lab=outp}
C {devices/gnd.sym} 300 230 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=Vn value=\{vdd/2\}}
C {devices/lab_pin.sym} 400 170 0 0 {name=l16 lab=outn}
C {devices/gnd.sym} 400 230 0 0 {name=l17 lab=0}
C {devices/code_shown.sym} 40 300 0 0 {name=control only_toplevel=true value="
.param vb=0.35
.control
* body and ring currents in uA at 0.35 V forward bias
op
let ibody_ua = -1e6*vbody#branch
let iniso_ua = -1e6*vniso#branch
print ibody_ua iniso_ua

* gate voltage of side A at 100 nA x W/L, body at 0 and at 0.3 V
alterparam vb=0
reset
dc vn 0 1 1m
let ia = -vp#branch
meas dc vg_zero find v(outn) when ia=3.077e-6
alterparam vb=0.3
reset
dc vn 0 1 1m
let ia = -vp#branch
meas dc vg_fwd find v(outn) when ia=3.077e-6
let dvth_mv = 1e3*(dc1.vg_zero - dc2.vg_fwd)
print dvth_mv
.endc
"}
