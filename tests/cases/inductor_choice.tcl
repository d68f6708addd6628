# Candidates for sweep::choose, each {name dict}; g_l,125 in S, srf in Hz.
set candidates {
    low_loss {name low_loss n 6 g_l,125 0.40e-3 srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12}
    high_loss {name high_loss n 4 g_l,125 0.45e-3 srf 5.80e9 area_mm2 0.130 c_ext_high 0.250e-12}
    under_srf {name under_srf n 6 g_l,125 0.35e-3 srf 5.29e9 area_mm2 0.120 c_ext_high 0.240e-12}
    under_band {name under_band n 6 g_l,125 0.36e-3 srf 5.55e9 area_mm2 0.120 c_ext_high 0.240e-12}
    over_area {name over_area n 6 g_l,125 0.30e-3 srf 5.90e9 area_mm2 0.151 c_ext_high 0.240e-12}
    no_tuning {name no_tuning n 6 g_l,125 0.32e-3 srf 5.90e9 area_mm2 0.120 c_ext_high 0.185e-12}
    odd_five {name odd_five n 5 g_l,125 0.33e-3 srf 5.70e9 area_mm2 0.140 c_ext_high 0.240e-12}
    odd_seven {name odd_seven n 7 g_l,125 0.38e-3 srf 5.65e9 area_mm2 0.120 c_ext_high 0.240e-12}
}

# {case candidates-in-order expected-pick}
set choice_cases {
    {"smaller g_L first" {low_loss high_loss} low_loss}
    {"smaller g_L second" {high_loss low_loss} low_loss}
    {"just under the SRF rule" {under_srf high_loss} high_loss}
    {"just under the SRF rule at 1.1 L" {under_band high_loss} high_loss}
    {"over the area" {over_area low_loss} low_loss}
    {"short of the tuning range" {low_loss no_tuning} low_loss}
    {"nothing passes" {under_srf over_area no_tuning} {}}
    {"odd N with the least g_L first" {odd_five high_loss low_loss} low_loss}
    {"odd N with the least g_L last" {high_loss low_loss odd_seven odd_five} low_loss}
    {"odd N only" {odd_seven odd_five} {}}
}

# Candidates that sweep::choose must refuse: {case dict words-of-the-error}
set choice_refusals {
    {"no N" {name no_n g_l,125 0.40e-3 srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12} "candidate without N"}
    {"N as text" {name text_n n six g_l,125 0.40e-3 srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12} "N 'six' is not a whole number"}
    {"N not whole" {name half_n n 5.5 g_l,125 0.40e-3 srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12} "N '5.5' is not a whole number"}
    {"g_L as text" {name text_g n 6 g_l,125 low srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12} "g_l,125 'low' is not a number"}
    {"g_L as text with odd N" {name text_g_odd n 5 g_l,125 low srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12} "g_l,125 'low' is not a number"}
    {"no SRF" {name no_srf n 6 g_l,125 0.40e-3 area_mm2 0.140 c_ext_high 0.236e-12} "candidate without srf"}
}
