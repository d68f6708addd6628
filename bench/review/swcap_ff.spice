Switched-capacitor unit with the switch off, ff -40 C
.lib cornerMOSlv.lib mos_ff
.temp -40
.param vdd=1.32 vcm=0.66 amp=0.7 freq=2.44g

* PLAN, RESISTORS TO VSS
Vp_plan p_plan 0 dc {vcm} ac 0.5 sin({vcm} {amp} {freq})
Vn_plan n_plan 0 dc {vcm} ac 0.5 180 sin({vcm} {-amp} {freq})
Cp_plan p_plan d_plan 100f
Cn_plan n_plan s_plan 100f
XS_plan d_plan g s_plan 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
Rd_plan d_plan bias_plan 20k
Rs_plan s_plan bias_plan 20k
Vbias_plan bias_plan 0 0

* FIX, RESISTORS TO VDD/2
Vp_fix p_fix 0 dc {vcm} ac 0.5 sin({vcm} {amp} {freq})
Vn_fix n_fix 0 dc {vcm} ac 0.5 180 sin({vcm} {-amp} {freq})
Cp_fix p_fix d_fix 100f
Cn_fix n_fix s_fix 100f
XS_fix d_fix g s_fix 0 sg13_lv_nmos w=10u l=0.13u ng=5 m=1
Rd_fix d_fix bias_fix 20k
Rs_fix s_fix bias_fix 20k
Vbias_fix bias_fix 0 {vcm}

Vg g 0 0

.control
set num_threads=1
let freq = 2.44e9
let omega = 2*pi*freq
let rbias = 20e3

* SMALL SIGNAL AT THE OFF POINT
op
foreach unit plan fix
  let vd = v(d_$unit)
  echo "vd_op_$unit = $&vd"
end
ac lin 1 $&freq $&freq
foreach unit plan fix
  let y = -i(vp_$unit)
  let coff = imag(y)/omega*1e15
  let qoff = imag(y)/real(y)
  let rp = 1/real(y)/1e3
  echo "coff_ac_fF_$unit = $&coff"
  echo "q_ac_$unit = $&qoff"
  echo "rp_ac_kohm_$unit = $&rp"
end
destroy all

* The step is a 410th of a period, and figures are taken over the last 10 of 30 periods.
let samples = 410
let tstep = 1/(freq*samples)
let tstop = 30*samples*tstep
let first = 20*samples
let last = 30*samples - 1

* SWING PER SIDE IN MV
foreach swing 350 700
  let a = $swing/1000
  alterparam amp = $&a
  reset

  * Saves are given after reset because reset clears the list.
  save time
  foreach unit plan fix
    save v(p_$unit) v(n_$unit) v(d_$unit) v(s_$unit) v(bias_$unit)
    save i(vp_$unit) i(vn_$unit) i(vbias_$unit)
  end
  save @n.xs_plan.nsg13_lv_nmos[ids] @n.xs_plan.nsg13_lv_nmos[ijd] @n.xs_plan.nsg13_lv_nmos[ijs]
  save @n.xs_fix.nsg13_lv_nmos[ids] @n.xs_fix.nsg13_lv_nmos[ijd] @n.xs_fix.nsg13_lv_nmos[ijs]
  tran $&tstep $&tstop 0 $&tstep
  linearize
  let t = time[first,last]
  let c = cos(omega*t)
  let s = sin(omega*t)

  * Device currents are copied to plain names because a substituted name cannot be followed by a dot.
  let ids_plan = @n.xs_plan.nsg13_lv_nmos[ids]
  let ijd_plan = @n.xs_plan.nsg13_lv_nmos[ijd]
  let ijs_plan = @n.xs_plan.nsg13_lv_nmos[ijs]
  let ids_fix = @n.xs_fix.nsg13_lv_nmos[ids]
  let ijd_fix = @n.xs_fix.nsg13_lv_nmos[ijd]
  let ijs_fix = @n.xs_fix.nsg13_lv_nmos[ijs]

  foreach unit plan fix
    let vp = v(p_$unit)[first,last]
    let vn = v(n_$unit)[first,last]
    let vd = v(d_$unit)[first,last]
    let vs = v(s_$unit)[first,last]
    let vb = v(bias_$unit)[first,last]
    let ip = -i(vp_$unit)[first,last]
    let in = -i(vn_$unit)[first,last]
    let ids = ids_$unit
    let ijd = ijd_$unit
    let ijs = ijs_$unit
    let ich = ids[first,last]
    let ij = abs(ijd[first,last]) + abs(ijs[first,last])

    * EXTREMES
    let vd_min = vecmin(vd)
    let vs_min = vecmin(vs)
    let vd_mean = mean(vd)
    let ich_peak = vecmax(abs(ich))*1e6
    let ij_peak = vecmax(ij)*1e12
    echo "vd_min_$unit$swing = $&vd_min"
    echo "vs_min_$unit$swing = $&vs_min"
    echo "vd_mean_$unit$swing = $&vd_mean"
    echo "ich_peak_uA_$unit$swing = $&ich_peak"
    echo "ijunction_peak_pA_$unit$swing = $&ij_peak"

    * LOSS
    let p_src = mean(vp*ip + vn*in)*1e6
    let p_res = mean((vd - vb)^2 + (vs - vb)^2)/rbias*1e6
    * The model swaps drain and source internally, so ids keeps one sign.
    let p_ch = mean(abs(ich*(vd - vs)))*1e6
    echo "p_source_uW_$unit$swing = $&p_src"
    echo "p_resistors_uW_$unit$swing = $&p_res"
    echo "p_channel_uW_$unit$swing = $&p_ch"

    * FUNDAMENTAL, DIFFERENTIAL
    let vdiff = 2*mean((vp - vn)*s)
    let g = 2*mean(ip*s)/vdiff
    let b = 2*mean(ip*c)/vdiff
    let ceq = b/omega*1e15
    let q_fund = b/g
    let q_energy = omega*0.5*(b/omega)*vdiff^2/(p_src*1e-6)
    let rp = vdiff^2/(2*p_src*1e-6)/1e3
    echo "ceq_fF_$unit$swing = $&ceq"
    echo "q_fund_$unit$swing = $&q_fund"
    echo "q_energy_$unit$swing = $&q_energy"
    echo "rp_kohm_$unit$swing = $&rp"
  end
  destroy all
end
.endc
.end
