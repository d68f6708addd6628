v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm of each side and input-referred offset at VDD/2, by +-1 mV steps on each gate} 40 -200 0 0 0.3 0.3 {}
C {pair_n.sym} 400 0 0 0 {name=xn}
C {pair_p.sym} 400 200 0 0 {name=xp}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l1 lab=outp_n}
C {devices/lab_pin.sym} 480 -20 0 1 {name=l2 lab=outn_n}
C {devices/gnd.sym} 320 20 0 0 {name=l3 lab=0}
C {devices/gnd.sym} 480 20 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 320 180 0 0 {name=l5 lab=outp_p}
C {devices/lab_pin.sym} 480 180 0 1 {name=l6 lab=outn_p}
C {devices/lab_pin.sym} 320 220 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 480 220 0 1 {name=l8 lab=vdd}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l9 lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 700 0 0 0 {name=Vpn value="\{vdd/2 + dpn\}"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=outp_n}
C {devices/gnd.sym} 700 30 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 800 0 0 0 {name=Vnn value="\{vdd/2 + dnn\}"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=outn_n}
C {devices/gnd.sym} 800 30 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 700 200 0 0 {name=Vpp value="\{vdd/2 + dpp\}"}
C {devices/lab_pin.sym} 700 170 0 0 {name=l15 lab=outp_p}
C {devices/gnd.sym} 700 230 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 800 200 0 0 {name=Vnp value="\{vdd/2 + dnp\}"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l17 lab=outn_p}
C {devices/gnd.sym} 800 230 0 0 {name=l18 lab=0}
C {devices/code_shown.sym} 40 300 0 0 {name=control only_toplevel=true value="
.param dpn=0 dnn=0 dpp=0 dnp=0
.control
* plots op1 at VDD/2, op2 and op3 with OUTN stepped, op4 and op5 with OUTP stepped
op
alterparam dnn=1m
alterparam dnp=1m
reset
op
alterparam dnn=-1m
alterparam dnp=-1m
reset
op
alterparam dnn=0
alterparam dnp=0
alterparam dpn=1m
alterparam dpp=1m
reset
op
alterparam dpn=-1m
alterparam dpp=-1m
reset
op
setplot op1

* drain currents in uA, gm in mS, offset in mV
let id_n_a = -1e6*op1.vpn#branch
let id_n_b = -1e6*op1.vnn#branch
let id_p_a = 1e6*op1.vpp#branch
let id_p_b = 1e6*op1.vnp#branch
let gm_n_a = abs(op2.vpn#branch - op3.vpn#branch)/2e-3*1e3
let gm_n_b = abs(op4.vnn#branch - op5.vnn#branch)/2e-3*1e3
let gm_p_a = abs(op2.vpp#branch - op3.vpp#branch)/2e-3*1e3
let gm_p_b = abs(op4.vnp#branch - op5.vnp#branch)/2e-3*1e3
let vos_n = (id_n_a - id_n_b)/(gm_n_a + gm_n_b)*2
let vos_p = (id_p_a - id_p_b)/(gm_p_a + gm_p_b)*2
let id_n = (id_n_a + id_n_b)/2
let id_p = (id_p_a + id_p_b)/2
print gm_n_a gm_n_b gm_p_a gm_p_b
print id_n id_p vos_n vos_p
.endc
"}
