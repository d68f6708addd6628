# Varactor and switch review studies

The tank is tuned by an array of LV PMOS inversion varactors and by a bank of switched-capacitor units. Review raised two doubts about this plan. The first is that a varactor with its n-well on VCTRL also accumulates at the top of the tank swing, which would make the tuning curve non-monotonic. The second is that the off switch of a capacitor unit conducts at the troughs of a large swing. We checked both with the PDK device models (IHP SG13G2, `cornerMOSlv.lib`) in ngspice.

All decks in this folder are rerun from the repository root with `make -C bench/review`. Each deck runs in its own folder `build/review/<deck>/` with one thread and leaves its `name = value` lines in `<deck>.log`. Every transient has its maximum step set to a 410th of the 2.44 GHz period (0.9996 ps) and is resampled onto that grid with `linearize`. The last 10 periods then hold exactly 4100 samples. Fundamental components are found by projecting currents and voltages onto the sine and cosine over those 10 periods. All post-processing is done in the control blocks and no Python script is needed.

## Varactor tuning slope (case A)

Every varactor is one `sg13_lv_pmos` with w = 10 um, l = 0.5 um and ng = 10. The gate is on the tank and the source and drain are on VCTRL. In the plan the n-well is also on VCTRL, and in the alternative it is on VDD. Note that the n-well to substrate junction is not part of the MOS model and is left out.

The small-signal C-V (`cv_tt.spice`, tt, 27 C, AC at 2.44 GHz with source, drain and well tied) confirms the mechanism. The gate capacitance is 61.2 fF in inversion (gate 1.1 V below the well) and falls to 17.6 fF at 0.15 V below the well. Above the well it rises again by accumulation, to 24.4 fF at +0.6 V, 42.5 fF at +0.9 V, 49.0 fF at +1.0 V and 58.0 fF at +1.2 V. Accumulation therefore sets in below the 0.9 to 1 V that the reviewer assumed, and the rise is steep from about +0.6 V.

For the large-signal capacitance the gate is driven by an ideal sine at 2.44 GHz, and the capacitance is the in-phase part of the fundamental charge over the fundamental voltage. At tt (`varactor_tt.spice`) the sine has a common mode of 0.6 V and an amplitude of 0.6 V, and VCTRL is stepped from 0 to 1.2 V in 25 steps of 50 mV. At ff (`varactor_ff.spice`, `mos_ff`, -40 C, VDD 1.32 V) the sine has a common mode of 0.66 V and an amplitude of 0.7 V, and VCTRL is stepped from 0 to 1.32 V in 25 steps of 55 mV.

| Well on | Deck | C at VCTRL = 0 (fF) | Minimum C (fF) | C at VCTRL = VDD (fF) | Smallest and largest step (fF) | One sign |
|---|---|---|---|---|---|---|
| VCTRL (plan) | `varactor_tt.spice` | 29.67 | 20.81 at 0.40 V | 47.96 | -1.70 and +2.22 | no |
| VDD | `varactor_tt.spice` | 15.16 | 15.16 at 0 V | 47.96 | +0.08 and +2.70 | yes |
| VCTRL (plan) | `varactor_ff.spice` | 32.21 | 22.59 at 0.385 V | 51.96 | -1.95 and +2.22 | no |
| VDD | `varactor_ff.spice` | 15.19 | 15.19 at 0 V | 51.96 | +0.10 and +2.69 | yes |

The claim holds. With the well on VCTRL the capacitance falls by 8.9 fF per device as VCTRL goes from 0 to 0.40 V and then rises by 27.2 fF up to VDD (tt). The tank frequency would then rise and fall again over the control range, and only VCTRL from about 0.4 V to VDD is usable. The ff corner behaves in the same way, with its minimum at 0.385 V.

With the well on VDD the gate never rises above the well, dC/dVCTRL keeps one sign at both corners, and the ratio between largest and smallest capacitance grows from 2.3 to 3.2 (tt). The slope is very small at the bottom of the range, though. At tt the capacitance changes only from 15.16 fF to 15.85 fF between VCTRL = 0 and 0.40 V, and the VCO gain would be low there.

## Off switch in the capacitor unit (case B)

The unit in `swcap_ff.spice` has two ideal 100 fF capacitors in place of the MIM capacitors. One runs from P to the drain and one from N to the source of an `sg13_lv_nmos` switch with W = 10 um, L = 0.13 um and ng = 5. The body is at VSS and the gate is held at 0 V by an ideal source. Two ideal 20 kOhm resistors stand in for the rppd resistors. They tie drain and source to VSS in the plan and to VDD/2 (0.66 V) in the fix. P and N are ideal sine sources at 2.44 GHz in antiphase around 0.66 V, with amplitudes of 0.35 V and 0.7 V per side. The corner is `mos_ff` at -40 C with VDD 1.32 V. Both units are simulated side by side with their own sources, over 30 periods, and the figures come from the last 10.

The equivalent capacitance, Q and parallel resistance are taken differentially from the fundamental of the current into P. Q from the fundamental phase and Q from stored energy over the loss per cycle agree to four digits and only one is listed. The small-signal columns come from an AC analysis at the off operating point in the same deck. The power from the P and N sources equals the channel loss plus the resistor loss within 0.01 uW in every run.

| Figure (`swcap_ff.spice`) | Plan, AC | Plan, 0.35 V | Plan, 0.7 V | Fix, AC | Fix, 0.35 V | Fix, 0.7 V |
|---|---|---|---|---|---|---|
| Lowest drain voltage (V) | | -0.326 | -0.577 | | +0.330 | +0.0015 |
| Lowest source voltage (V) | | -0.326 | -0.577 | | +0.331 | +0.0019 |
| Peak channel current | | 5.5 uA | 570 uA | | below 1 pA | 58 pA |
| Peak junction current (pA) | | 0.002 | 2.6 | | below 0.001 | below 0.001 |
| Power from P and N (uW) | | 6.15 | 216.9 | | 5.44 | 21.7 |
| Channel loss (uW) | | 0.81 | 199.4 | | below 0.001 | below 0.001 |
| Resistor loss (uW) | | 5.34 | 17.5 | | 5.44 | 21.7 |
| Equivalent capacitance (fF) | 3.31 | 3.33 | 10.43 | 2.90 | 2.90 | 2.91 |
| Q | 2.33 | 2.04 | 0.72 | 2.00 | 2.01 | 2.01 |
| Differential parallel resistance (kOhm) | 45.8 | 39.8 | 4.52 | 45.0 | 45.0 | 45.1 |

The claim holds for the channel but not for the body diode. With the plan's bias, drain and source swing around 0 V and reach -0.577 V at 0.7 V per side. The gate at 0 V then turns the switch on at every trough, with a peak channel current of 570 uA. The off unit draws 217 uW instead of 22 uW, its capacitance rises from 3.3 fF to 10.4 fF with amplitude, and its parallel resistance falls from 45 kOhm to 4.5 kOhm. At 0.35 V per side the effect is still small (0.81 uW in the channel and 3.33 fF against 3.31 fF). The drain and source junctions carry less than 3 pA at -40 C, and the body diode plays no part at this corner. Hot corners were not run.

With drain and source biased to VDD/2 the switch stays off at both amplitudes. The large-signal capacitance and Q then match the small-signal values, and all the loss is in the bias resistors. The margin is small, though. At 0.7 V per side the lowest drain voltage is only 1.5 mV above VSS, and swings above 0.7 V per side were not simulated.

The off unit has a Q of about 2 in every case because the 20 kOhm resistors load nodes with only a few femtofarads on them. The figure that matters for the tank is the parallel resistance, which is 45 kOhm per unit with the fix. Because ideal capacitors and resistors were used, the parasitics of the MIM bottom plate and of the rppd body are not included.
