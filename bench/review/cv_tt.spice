PMOS varactor small-signal C-V, source, drain and n-well tied
.lib cornerMOSlv.lib mos_tt
.temp 27

XM1 well gate well well sg13_lv_pmos w=10u l=0.5u ng=10 m=1
Vgate gate 0 dc 0 ac 1
Vwell well 0 0

.control
set num_threads=1
let freq = 2.44e9
let points = 61
let vgb = -1.5 + 0.05*vector(points)
let cgg = vector(points)*0

* SWEEP GATE AGAINST WELL
let k = 0
while k < points
  let vg = vgb[k]
  alter vgate dc = $&vg
  ac lin 1 $&freq $&freq
  let c = imag(-i(vgate))/(2*pi*freq)
  set cval = "$&c"
  destroy all
  let cgg[k] = $cval
  let k = k + 1
end

* TABLE
let cgg_fF = cgg*1e15
let k = 0
while k < points
  let v = vgb[k]
  let c = floor(cgg_fF[k]*100 + 0.5)/100
  echo "vgb = $&v cgg_fF = $&c"
  let k = k + 1
end

* SUMMARY
let cmin = vecmin(cgg_fF)
let kmin = 0
let k = 0
while k < points
  if cgg_fF[k] = cmin
    let kmin = k
  end
  let k = k + 1
end
let vmin = vgb[kmin]
let cneg = cgg_fF[0]
let cpos = cgg_fF[points - 1]
echo "cmin_fF = $&cmin"
echo "vgb_cmin = $&vmin"
echo "c_vgb_m1p5_fF = $&cneg"
echo "c_vgb_p1p5_fF = $&cpos"
.endc
.end
