# Candidates for sweep::choose, each {name dict}; g_l,125 in S, srf in Hz.
set candidates {
    low_loss {name low_loss g_l,125 0.40e-3 srf 5.60e9 area_mm2 0.140 c_ext_high 0.236e-12}
    high_loss {name high_loss g_l,125 0.45e-3 srf 5.80e9 area_mm2 0.130 c_ext_high 0.250e-12}
    under_srf {name under_srf g_l,125 0.35e-3 srf 5.29e9 area_mm2 0.120 c_ext_high 0.240e-12}
    under_band {name under_band g_l,125 0.36e-3 srf 5.55e9 area_mm2 0.120 c_ext_high 0.240e-12}
    over_area {name over_area g_l,125 0.30e-3 srf 5.90e9 area_mm2 0.151 c_ext_high 0.240e-12}
    no_tuning {name no_tuning g_l,125 0.32e-3 srf 5.90e9 area_mm2 0.120 c_ext_high 0.185e-12}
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
}
