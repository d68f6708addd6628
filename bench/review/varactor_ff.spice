PMOS varactor large-signal capacitance versus VCTRL, ff -40 C
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32 vcm=0.66 amp=0.7 freq=2.44g

* WELL ON VCTRL
XVCTRL ctrl tank_vctrl ctrl ctrl sg13_lv_pmos w=10u l=0.5u ng=10 m=1
Vtank_vctrl tank_vctrl 0 dc {vcm} sin({vcm} {amp} {freq})

* WELL ON VDD
XVDD ctrl tank_vdd ctrl vdd sg13_lv_pmos w=10u l=0.5u ng=10 m=1
Vtank_vdd tank_vdd 0 dc {vcm} sin({vcm} {amp} {freq})

Vctrl ctrl 0 0
Vdd vdd 0 {vdd}

.control
set num_threads=1
let vdd = 1.32
let vcm = 0.66
let freq = 2.44e9
let omega = 2*pi*freq

* The step is a 410th of a period, which puts whole cycles in the last 10 periods.
let samples = 410
let tstep = 1/(freq*samples)
let tstop = 20*samples*tstep
let first = 10*samples
let last = 20*samples - 1
let points = 25
let levels = vdd/(points - 1)*vector(points)
let ceff_vctrl = vector(points)*0
let ceff_vdd = vector(points)*0

save time v(tank_vctrl) i(vtank_vctrl) i(vtank_vdd)

* SWEEP VCTRL
let k = 0
while k < points
  let level = levels[k]
  alter vctrl dc = $&level
  tran $&tstep $&tstop 0 $&tstep
  linearize

  * FUNDAMENTAL OF LAST 10 PERIODS
  let t = time[first,last]
  let vsin = 2*mean((v(tank_vctrl)[first,last] - vcm)*sin(omega*t))
  let i_vctrl = -i(vtank_vctrl)[first,last]
  let i_vdd = -i(vtank_vdd)[first,last]
  let c_vctrl = 2*mean(i_vctrl*cos(omega*t))/(omega*vsin)
  let c_vdd = 2*mean(i_vdd*cos(omega*t))/(omega*vsin)
  set c_vctrl = "$&c_vctrl"
  set c_vdd = "$&c_vdd"
  destroy all
  let ceff_vctrl[k] = $c_vctrl
  let ceff_vdd[k] = $c_vdd
  let k = k + 1
end

* TABLE
let ceff_vctrl = ceff_vctrl*1e15
let ceff_vdd = ceff_vdd*1e15
let k = 0
while k < points
  let v = levels[k]
  let ca = floor(ceff_vctrl[k]*100 + 0.5)/100
  let cb = floor(ceff_vdd[k]*100 + 0.5)/100
  echo "vctrl = $&v ceff_well_vctrl_fF = $&ca ceff_well_vdd_fF = $&cb"
  let k = k + 1
end

* SLOPE SIGN
let step_vctrl = ceff_vctrl[1,points - 1] - ceff_vctrl[0,points - 2]
let step_vdd = ceff_vdd[1,points - 1] - ceff_vdd[0,points - 2]
let min_step_vctrl = vecmin(step_vctrl)
let max_step_vctrl = vecmax(step_vctrl)
let min_step_vdd = vecmin(step_vdd)
let max_step_vdd = vecmax(step_vdd)
echo "well_vctrl_min_step_fF = $&min_step_vctrl"
echo "well_vctrl_max_step_fF = $&max_step_vctrl"
echo "well_vdd_min_step_fF = $&min_step_vdd"
echo "well_vdd_max_step_fF = $&max_step_vdd"
.endc
.end
