* one varactor finger at VCTRL = VDD, gate at VDD/2: quasi-static and RF model
.lib cornerMOSlv.lib mos_tt
.include finger.param
vg g 0 dc 0.6 ac 1
vc c 0 dc 1.2
vnw nw 0 dc 1.2
xqs c g c nw sg13_lv_pmos w={fw} l={fl} ng=1 rfmode=0
vgrf grf 0 dc 0.6 ac 1
xrf c grf c nw sg13_lv_pmos w={fw} l={fl} ng=1 rfmode=1
* channel conductance at zero drain-source voltage
vd d 0 dc 1.2
vgdc gdc 0 dc 0.6
xdc d gdc c nw sg13_lv_pmos w={fw} l={fl} ng=1 rfmode=0
.control
op
let gds0 = @n.xdc.nsg13_lv_pmos[gds]
print gds0
ac lin 1 2.44e9 2.44e9
let yqs = -i(vg)
let yrf = -i(vgrf)
let c_qs = imag(yqs) / (2 * pi * 2.44e9)
let q_rf = imag(yrf) / real(yrf)
print c_qs q_rf
.endc
.end
