v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balance of the tank nodes at 2.44 GHz, small signal. Each pair has OUTP and OUTN at VDD/2 through voltage sources;
OUTP is driven with 1 V AC while every other net is AC ground, then OUTN, and the current of the driven source gives the
capacitance of that node to all other nets. The varactor has P and N at VDD/2 and CTRL driven with 1 V AC at five VCTRL
points from 0 to VDD, and the currents of the P and N sources give their capacitance to CTRL. Each figure in fF goes to
imbalance.txt in the run folder for bench/imbalance.py.} 40 -300 0 0 0.3 0.3 {}
C {devices/vsource.sym} 100 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} 100 -30 0 0 {name=lVdd_p lab=vdd}
C {devices/gnd.sym} 100 30 0 0 {name=lVdd_g lab=0}
C {pair_n.sym} 400 0 0 0 {name=xn}
C {devices/lab_pin.sym} 320 -20 0 0 {name=lopn lab=outp_n}
C {devices/lab_pin.sym} 480 -20 0 1 {name=lonn lab=outn_n}
C {devices/gnd.sym} 320 20 0 0 {name=lsn lab=0}
C {devices/gnd.sym} 480 20 0 0 {name=lbn lab=0}
C {pair_p.sym} 800 0 0 0 {name=xp}
C {devices/lab_pin.sym} 720 -20 0 0 {name=lopp lab=outp_p}
C {devices/lab_pin.sym} 880 -20 0 1 {name=lonp lab=outn_p}
C {devices/lab_pin.sym} 720 20 0 0 {name=lsp lab=vdd}
C {devices/lab_pin.sym} 880 20 0 1 {name=lbp lab=vdd}
C {pair_n_iso.sym} 1200 0 0 0 {name=xi}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=lopi lab=outp_i}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=loni lab=outn_i}
C {devices/gnd.sym} 1120 0 0 0 {name=lsi lab=0}
C {devices/gnd.sym} 1280 0 0 0 {name=lbi lab=0}
C {devices/lab_pin.sym} 1120 40 0 0 {name=lni lab=vdd}
C {devices/gnd.sym} 1280 40 0 0 {name=lsubi lab=0}
C {varactor.sym} 1600 0 0 0 {name=xv}
C {devices/lab_pin.sym} 1520 -20 0 0 {name=lpv lab=p_v}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=lnv lab=n_v}
C {devices/lab_pin.sym} 1520 20 0 0 {name=lcv lab=ctrl_v}
C {devices/lab_pin.sym} 1680 20 0 1 {name=lnwv lab=vdd}
C {devices/vsource.sym} 200 250 0 0 {name=Vpn value="\{vdd/2\} ac \{ap\}"}
C {devices/lab_pin.sym} 200 220 0 0 {name=lVpn_p lab=outp_n}
C {devices/gnd.sym} 200 280 0 0 {name=lVpn_g lab=0}
C {devices/vsource.sym} 320 250 0 0 {name=Vnn value="\{vdd/2\} ac \{an\}"}
C {devices/lab_pin.sym} 320 220 0 0 {name=lVnn_p lab=outn_n}
C {devices/gnd.sym} 320 280 0 0 {name=lVnn_g lab=0}
C {devices/vsource.sym} 440 250 0 0 {name=Vpp value="\{vdd/2\} ac \{ap\}"}
C {devices/lab_pin.sym} 440 220 0 0 {name=lVpp_p lab=outp_p}
C {devices/gnd.sym} 440 280 0 0 {name=lVpp_g lab=0}
C {devices/vsource.sym} 560 250 0 0 {name=Vnp value="\{vdd/2\} ac \{an\}"}
C {devices/lab_pin.sym} 560 220 0 0 {name=lVnp_p lab=outn_p}
C {devices/gnd.sym} 560 280 0 0 {name=lVnp_g lab=0}
C {devices/vsource.sym} 680 250 0 0 {name=Vpi value="\{vdd/2\} ac \{ap\}"}
C {devices/lab_pin.sym} 680 220 0 0 {name=lVpi_p lab=outp_i}
C {devices/gnd.sym} 680 280 0 0 {name=lVpi_g lab=0}
C {devices/vsource.sym} 800 250 0 0 {name=Vni value="\{vdd/2\} ac \{an\}"}
C {devices/lab_pin.sym} 800 220 0 0 {name=lVni_p lab=outn_i}
C {devices/gnd.sym} 800 280 0 0 {name=lVni_g lab=0}
C {devices/vsource.sym} 920 250 0 0 {name=Vvp value=\{vdd/2\}}
C {devices/lab_pin.sym} 920 220 0 0 {name=lVvp_p lab=p_v}
C {devices/gnd.sym} 920 280 0 0 {name=lVvp_g lab=0}
C {devices/vsource.sym} 1040 250 0 0 {name=Vvn value=\{vdd/2\}}
C {devices/lab_pin.sym} 1040 220 0 0 {name=lVvn_p lab=n_v}
C {devices/gnd.sym} 1040 280 0 0 {name=lVvn_g lab=0}
C {devices/vsource.sym} 1160 250 0 0 {name=Vvc value="\{fraction*vdd\} ac 1"}
C {devices/lab_pin.sym} 1160 220 0 0 {name=lVvc_p lab=ctrl_v}
C {devices/gnd.sym} 1160 280 0 0 {name=lVvc_g lab=0}
C {devices/code_shown.sym} 40 400 0 0 {name=control only_toplevel=true value="
.param ap=1 an=0 fraction=0
.control
* Constants are made before the first analysis so that every plot sees them.
let omega = 2*pi*2.44e9
let c_outp = vector(3)
let c_outn = vector(3)
op
set supply = \"$&v(vdd)\"

* OUTP DRIVEN
ac lin 1 2.44e9 2.44e9
let c_outp[0] = -imag(i(vpn))/omega*1e15
let c_outp[1] = -imag(i(vpp))/omega*1e15
let c_outp[2] = -imag(i(vpi))/omega*1e15

* OUTN DRIVEN
alterparam ap=0
alterparam an=1
reset
ac lin 1 2.44e9 2.44e9
let c_outn[0] = -imag(i(vnn))/omega*1e15
let c_outn[1] = -imag(i(vnp))/omega*1e15
let c_outn[2] = -imag(i(vni))/omega*1e15

* PAIR FIGURES
* echo reads plain vectors of the current plot only
let cp = c_outp[0]
let cn = c_outn[0]
echo pair_n 0 $&cp $&cn > imbalance.txt
let cp = c_outp[1]
let cn = c_outn[1]
echo pair_p 0 $&cp $&cn >> imbalance.txt
let cp = c_outp[2]
let cn = c_outn[2]
echo pair_n_iso 0 $&cp $&cn >> imbalance.txt

* VARACTOR at five VCTRL points, pairs quiet
alterparam an=0
foreach step 0 1 2 3 4
  alterparam fraction = $step/4
  reset
  ac lin 1 2.44e9 2.44e9
  let cp = imag(i(vvp))/omega*1e15
  let cn = imag(i(vvn))/omega*1e15
  let vctrl = $step*$supply/4
  echo varactor $&vctrl $&cp $&cn >> imbalance.txt
end
.endc
"}
