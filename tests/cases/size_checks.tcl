# Inputs of the sizing checks at and just past their bounds. Units as
# size.tcl keeps them: S, F, A, V, ohm.

# EQ. 6
# G_p of 1 mS in parts; |Gm| = (G_mN + G_mP)/2 with both devices alike, so
# the margin is each device's gm over 1 mS.
set eq6_tank {g_l 0.7e-3 g_bank 0.1e-3 code 15 g_var 0.2e-3 vctrl 1.0 vdd 1.08}
proc eq6_op {gm} {
    set device [dict create gm $gm gds 0.0]
    return [dict create nmos $device pmos $device vt 1.05 cm 0.53 fwd_n 0.3 fwd_p 0.3 \
        core 100e-6 head 100e-6 head_open 300e-6]
}
# {case gm-of-each-device expected-ok}
set eq6_cases {
    {"Eq. 6 just over the design's margin" 1.2501e-3 1}
    {"Eq. 6 just under the design's margin" 1.2499e-3 0}
}

# HEAD SOURCE CURRENT AT FF_COLD
# supply over a VT sweep of three points, largest first or last
set current_cases {
    {"1 uA under the limit, at VT = 0" {599e-6 560e-6 20e-6} 1}
    {"1 uA over the limit, at VT = 0" {601e-6 560e-6 20e-6} 0}
    {"1 uA over the limit, at the last point" {500e-6 560e-6 601e-6} 0}
}

# TANK BUDGET
# bank 120 fF at code 0 and 240 fF at code 15 (LSB 8 fF), varactor 14 to
# 35 fF, pairs 30 fF, detectors 8 fF, with the 12 fF of routes and
# prescaler of size.tcl: 184 fF fixed and 325 fF at the top of the band.
set budget_primitive [dict create bank_c [concat 120e-15 [lrepeat 14 180e-15] 240e-15] c_min 14e-15 c_max 35e-15]
set budget_core {30e-15 8e-15}
# {case c_high c_low expected {check ok ...}}
set budget_cases {
    {"fixed 1 fF under the budget" 185e-15 324e-15 {budget_high 1 budget_low 1 varactor_span 1}}
    {"fixed 1 fF over the budget" 183e-15 324e-15 {budget_high 0 budget_low 1 varactor_span 1}}
    {"top of the band 1 fF short" 185e-15 326e-15 {budget_high 1 budget_low 0 varactor_span 1}}
}
# span of 1.5 LSB (12 fF) and just under
set span_cases {
    {"varactor span just over 1.5 LSB" 22.99e-15 35e-15 1}
    {"varactor span just under 1.5 LSB" 23.01e-15 35e-15 0}
}

# STEADY STATE AT SS_HOT
set steady_op {core 200e-6 vt 0.98}
# {case vpp fwd_n fwd_p powerup_n powerup_p expected {check ok ...}}
set steady_cases {
    {"amplitude and bias inside" 0.6001 0.34 0.29 0.22 0.25 {amplitude 1 body_fwd_n 1 body_fwd_p 1}}
    {"amplitude just under 1.5 x 0.4 Vpp" 0.5999 0.34 0.29 0.22 0.25 {amplitude 0 body_fwd_n 1 body_fwd_p 1}}
    {"detector bias of the NMOS pair past 0.35 V" 0.6001 0.351 0.29 0.22 0.25 {amplitude 1 body_fwd_n 0 body_fwd_p 1}}
    {"power-up bias of the PMOS pair past 0.35 V with the ripple" 0.6001 0.34 0.29 0.22 0.301 {amplitude 1 body_fwd_n 1 body_fwd_p 0}}
}

# HOLD NODES
# R1 = R2 = R3 = R4 = 2 R at every corner, so tau = C R with the corner's MIM
# density; the settle bound is 500 ns (5 tau), the ripple bound 21.37 ns.
# {case R side expected {check ok ...}}
set hold_cases {
    {"hold capacitors inside both bounds" 100e3 20.0 {settle_VB2 1 ripple_VB2 1 settle_VB1 1 ripple_VB1 1}}
    {"hold nodes too slow" 100e3 25.0 {settle_VB2 0 ripple_VB2 1 settle_VB1 0 ripple_VB1 1}}
    {"hold nodes too fast" 100e3 2.0 {settle_VB2 1 ripple_VB2 0 settle_VB1 1 ripple_VB1 0}}
}

# SRF AT 1.1 L
set srf_cases {
    {"SRF at 2.1 x 2.53 GHz" {27 {srf 5.40e9} -40 {srf 5.3131e9}} 1}
    {"SRF just under at -40 C" {27 {srf 5.40e9} -40 {srf 5.3129e9}} 0}
}

# CHOICE
# {case candidates-in-order passing expected-pick}, each candidate
# {nf_n rows_n nf_p rows_p}
set choice_cases {
    {"smaller first" {{4 2 8 2} {12 2 16 2}} {{4 2 8 2} {12 2 16 2}} {4 2 8 2}}
    {"smaller last" {{12 2 16 2} {4 2 8 2}} {{4 2 8 2} {12 2 16 2}} {4 2 8 2}}
    {"smaller fails" {{4 2 8 2} {12 2 16 2}} {{12 2 16 2}} {12 2 16 2}}
    {"equal width, narrower NMOS last" {{12 2 8 2} {4 2 16 2}} {{12 2 8 2} {4 2 16 2}} {4 2 16 2}}
    {"nothing passes" {{4 2 8 2} {12 2 16 2}} {} {}}
}
# worst code and VCTRL: {case bank_g varactor-loss worst-code worst-point}
set worst_cases {
    {"most loss at the last code and point" {30e-6 31e-6 32e-6 79e-6} {5e-6 6e-6 140e-6} 3 2}
    {"most loss at the first code and point" {79e-6 32e-6 31e-6 30e-6} {140e-6 6e-6 5e-6} 0 0}
}
