# Sizing

sizing/size.tcl sizes the core from the chosen spiral, the kit's devices and the primitives as extracted. It checks start-up (Eq. 6), amplitude, forward bias, current, the detector hold nodes and the tank capacitance at the VCO's corners. When a size passes every check it writes sizing/sizes.tcl for the generators and sizing/sizes.spice for the schematics, both marked as generated. No pair size passes yet, so the script stops and writes nothing, and sizing/sizes.tcl holds a fixed pick.

Two sizes in sizing/sizes.tcl were changed outside size.tcl, and the primitives were drawn and signed off again at them (`signoff run signoff/primitives.toml` on commit d55c9d6, SIGNOFF PASS):

| Size | Before | Now | Why |
|---|---|---|---|
| varactor | L 0.5 µm, 12 fingers a side | L 0.3 µm, 20 fingers a side | the channel loss, see Levers |
| pairs | 4/8 µm, the feasibility sweep's pick | 12/24 µm | the narrowest core that passes Eq. 6 at both start-up corners, which overfills the tank by 33 fF (27 fF before the spiral's inter-turn term was raised) |

The pairs are a fixed pick and not the script's output. We take a core that starts at every corner, with a low band edge that misses at 1.1 L, into the VCO benches rather than one that fits the tank and does not start, and sizing/sizes.tcl says so.

Every figure below comes from `tclsh sizing/size.tcl` on commit 6dfd197 (2026-12-23, 23 s on one core, sizing/primitives.txt from the sign-off on d55c9d6), unless its run is named beside it. The spiral's inter-turn term was raised by 10.65% to the segmented netlist of the drawn winding since (Inductor, section Segmented netlist), and the figures that it moves come from the same script on commit cb38c80 (31 s on one core, `-out` and `-work` in a scratch folder). Run there with the term at its formula value, the script reproduces the figures of 6dfd197, so nothing else moved.

## What it reads

| Input | From | Used for |
|---|---|---|
| spiral L, R_p, g_L, C for the band edges, SRF at 0.9, 1.0 and 1.1 L and -40, 27, 125 °C | an AC run of build/extract/spiral.spice (layout/extract.tcl) with model/inductor.tcl's subcircuit written at each L, whose capacitor across the winding holds the raised inter-turn term | g_L in Eq. 6, the budget, the SRF rule (R14) |
| gm/Id table (I_D, gm, g_ds and the capacitances of one 1 µm finger of each pair device, V_GS = V_DS from 0 to 1.32 V, forward body bias 0 to 0.5 V) | a DC sweep of the kit's sg13_lv_nmos and sg13_lv_pmos at each corner, with the extraction's per-finger diffusion (0.19 pm²) | the operating point, Eqs. 5 and 6, the pairs' capacitance |
| varactor finger in the kit's RF model (rfmode = 1) at the bench's 25 VCTRL points | an AC run at each corner | the channel and gate loss that the extraction lacks |
| head source (supply current, current into VT, VB1 and VB2 against VT, and R1 to R4 and R_B) | a DC sweep of VT on build/netlist/corebias.spice with the sizes under trial, at each corner | the operating point, the current row, the power-up bias, the hold time constants |
| bank C and G at every code, varactor C at every VCTRL point and Q at 0, VDD/2 and VDD, wiring of pair_n_iso and pair_p | sizing/primitives.txt | g_v, the budget |
| limits of the rows startup, core_current, amplitude, body_fwd_n and body_fwd_p | signoff/vco.limits.toml | the bounds |

sizing/primitives.txt is written by sizing/collect.tcl from the bench logs of the last `signoff run signoff/primitives.toml`, after it has checked that every input hash in that run's report.json matches the build. The committed copy was written by `make primitive-figures` on commit d55c9d6 (2026-12-23) from the sign-off run on that build, and committed with 6dfd197. It predates the 4 µm bias drivers of bank4, which leave the bank's capacitance and loss as they were (Primitives datasheet, section 4-bit bank). The primitives were run at five corners only. For ss_cold, collect.tcl reruns the ss_hot bank and varactor decks at -40 °C on the same extracted netlists, rather than taking the worst of the five. The snapshot is committed so that the unit tests, which run before sign-off, can run the sizing. It must be written again (`make primitive-figures` after `signoff run`) whenever a primitive changes.

The corners are the VCO's six and FF, 1.32 V, 125 °C (ff_hot) for the current row. ff_cold and ff_hot take res bcs, so R_B sits at its low end.

## Start-up

The operating point is the balanced core at DC, OUTP = OUTN = cm. The NMOS pair runs from VSS with its well on VB2, and the PMOS pair from VT with its well on VB1. The pairs carry what the head source gives at VT, so the head source sits in triode wherever VT rises close to VDD. At ss_cold it has 17 to 30 mV across it and gives 16 to 29% of its saturated current. The thresholds set the current there, not the mirror, as design review R16 found. VB2 and VB1 are the power-up biases of corebias at that VT. The solver was checked once against an ngspice operating point of corebias with a 12/24 µm core at ss_cold (VT 1.0530 against 1.053 V, cm 0.5372 against 0.537 V, run on 2026-12-23, not kept).

Eq. 5 and Eq. 6 are taken differentially:

- |G_m| = (G_mN + G_mP)/2, with G_mN and G_mP the gm of one device of each pair
- g_L is the conductance of the extracted spiral at 2.44 GHz, at the corner's temperature, with L at 0.9 of the model (R16) at both corners, because an L below the model is not a matter of temperature
- g_v is the bank at its code of most loss plus the varactor at its VCTRL of most loss. The varactor's loss is its extracted capacitance at the loss tangent of the kit's RF model of one finger, plus the extraction's own loss at its lowest Q (plan:note:varactor_channel_loss). The RF card's own capacitance reads 1 to 3 fF a finger above the quasi-static one, so only its Q is taken.
- g_ds,n and g_ds,p are half the g_ds of one device of each pair, as a differential port sees them

Eq. 6 is checked at the case of most loss and at code 15 with the VCTRL of the lowest frequency (second review case 1). The margin is 1.25. The case is already the worst corner, code, VCTRL and L, and the margin covers what the corners do not move. These are the highest TopMetal sheet resistance of section 2.13 (R_p 11% lower at -40 °C) and the low end of the substrate resistivity (8% lower), which give 1/(0.89 × 0.92) = 1.22, rounded up. The start-up time itself asks for little. With 10% of excess conductance the envelope grows by e every 9 ns.

Eqs. 7 to 10 at the start-up corners with L at 0.9 of the model (the spiral's rows from the run on cb38c80):

| Figure | ss_hot (125 °C) | ss_cold (-40 °C) |
|---|---|---|
| L_eff of the model at 2.44 GHz | 14.82 nH | 14.93 nH |
| R of its series equivalent | 27.93 Ω | 24.38 Ω |
| Q_L (Eq. 10) | 8.14 | 9.39 |
| R_p (Eq. 9) | 1850 Ω | 2150 Ω |
| g_L (Eq. 8), model | 540.7 µS | 465.1 µS |
| g_L, extracted spiral with the model | 532.5 µS | 459.3 µS |
| bank at its worst code (15) | 78.8 µS | 65.1 µS |
| varactor at its worst VCTRL | 25.34 fF at 0.945 V, Q 8.00 | 27.63 fF at 1.035 V, Q 7.78 |
| g_v of the varactor (Eq. 7) | 48.6 µS | 54.5 µS |

The varactor's worst point lies where its channel is half inverted, not at VCTRL = VDD. At L 0.5 µm the RF model read Q = 3.4 to 3.6 there, and g_v was 130.9 and 138.9 µS, a quarter of the spiral's loss (run on commit 78d8256). At L 0.3 µm it is about a ninth.

## Pair candidates

Pairs are drawn in 1 µm fingers of L 0.13 µm. pair_n keeps an odd number of fingers a unit, because its schematic holds the off dummies, and pair_p keeps an even number (plan:note:pair_n_dummies). Rows are 2, or 4 where 2 cannot give that parity. The candidates run from 4 to 40 fingers for pair_n and 8 to 48 for pair_p, and the smallest total width that passes every check is taken. The narrower NMOS pair is taken on a tie.

| Pairs (µm) | Eq. 6, ss_hot | Eq. 6, ss_cold | Fails |
|---|---|---|---|
| 4/8 (the earlier pick) | 0.751 | 0.534 | Eq. 6, budget_low |
| 8/8 | 0.975 | 0.722 | Eq. 6 |
| 12/8 | 1.118 | 0.850 | Eq. 6, budget_high |
| 8/16 | 1.266 | 0.979 | Eq. 6, budget_high |
| 12/16 | 1.438 | 1.153 | Eq. 6, budget_high |
| 12/24 (the pick) | 1.631 | 1.356 | budget_high |
| 20/16 | 1.656 | 1.395 | budget_high |
| 8/32 | 1.578 | 1.285 | budget_high |

The ratios are |G_m|/G_p at the case of most loss, and the failures are those of the run on cb38c80. At the spiral's smaller capacitance 8/8 µm failed budget_low as well and 12/8 µm fitted the tank. No candidate does both. Those that start overfill the tank, and those that fit do not start. The full list is printed by the script. The table leaves out amplitude, forward bias and the SRF, which the script evaluates only for a candidate that passes Eq. 6 and the budget, and for the two below.

## Checks of the two nearest

12/24 µm is the narrowest core that starts, and 8/8 µm the widest that fits the tank, both from the run on cb38c80. At the spiral's smaller capacitance the widest that fitted was 12/8 µm. Both fail.

| Check | Corner | 12/24 µm | 8/8 µm | Bound |
|---|---|---|---|---|
| Eq. 6, most loss | ss_hot | 1.631 (1187.5 over 728.0 µS) | 0.975 (683.1 over 700.6 µS) | ≥ 1.25 |
| Eq. 6, code 15 at the lowest frequency | ss_hot | 1.661 | 0.994 | ≥ 1.25 |
| Eq. 6, most loss | ss_cold | 1.356 (834.3 over 615.3 µS) | 0.722 (432.0 over 598.3 µS) | ≥ 1.25 |
| Eq. 6, code 15 at the lowest frequency | ss_cold | 1.376 | 0.733 | ≥ 1.25 |
| core current at power-up | ss_hot, ss_cold | 199.2, 81.2 µA | 124.9, 44.2 µA | |
| amplitude | ss_hot | 0.735 Vpp | 0.538 Vpp | ≥ 0.6 Vpp |
| amplitude | ss_cold | 0.418 Vpp | 0.266 Vpp | ≥ 0.6 Vpp |
| body_fwd_n | ss_hot | 0.333 V | 0.373 V | ≤ 0.35 V |
| body_fwd_p, with 50 mV of VT ripple | ss_hot | 0.357 V | 0.450 V | ≤ 0.35 V |
| fixed capacitance | ss_hot | 231.0 fF (pairs 69.6) | 193.4 fF (pairs 32.0) | ≤ 199.7 fF |
| fixed capacitance | ss_cold | 230.8 fF | 192.9 fF | ≤ 197.9 fF |
| fixed capacitance | ff_cold | 227.5 fF | 187.2 fF | ≤ 197.9 fF |
| top of the band | ff_cold | 356.0 fF | 315.6 fF | ≥ 311.0 fF |
| SRF at 1.1 L, extracted | -40 °C | 5.0752 GHz | 5.0752 GHz | ≥ 5.313 GHz |

The raised inter-turn term lowers the budget bounds by 5.8 fF (205.5, 203.7 and 203.7 fF before) and the top of the band's bound by 5.7 fF (316.7 fF before), and it takes the SRF at 1.1 L from 5.313 to 5.075 GHz.

The amplitude and forward-bias figures of 12/24 µm are estimates from the DC current (below), which lies under the mean current in oscillation. The osc bench measures both on the VCO.

The checks that do not depend on the pairs:

| Check | Corner | Value | Bound |
|---|---|---|---|
| supply current of the head source with its reference branch, R_B of 3 × 20.1 µm | ff_cold | 597.7 µA (33.7 µA in the reference branch) | ≤ 600 µA |
| the same | ff_hot | 599.5 µA (34.0 µA) | ≤ 600 µA |
| VB2 settles, 5 τ through R1 ∥ R2, C2 of 19.5 µm square | ss_cold | 297.7 ns (τ 59.5 ns) | ≤ 500 ns |
| VB1 settles, 5 τ through R3 ∥ R4, C1 of 19.5 µm square | ss_cold | 495.6 ns (τ 99.1 ns) | ≤ 500 ns |
| VB2 averages, τ | ff_cold | 29.3 ns | ≥ 21.4 ns |
| VB1 averages, τ | ff_cold | 48.8 ns | ≥ 21.4 ns |
| varactor span | ss_hot | 17.17 fF | ≥ 1.5 LSB, 13.86 fF |
| varactor span | ss_cold | 16.75 fF | ≥ 13.91 fF |

The fixed capacitance is the bank at code 0, the varactor at its least, both pairs (devices at the power-up operating point, with wiring at the per-finger figure of the extracted pair_n_iso and pair_p, 0.49 and 0.38 fF), the detectors (2 µm a device in 1 µm fingers, 7.7 to 8.0 fF with wiring), and allowances for the parts not built yet. Those allowances are 8 fF for two shielded tank routes of 100 µm of TopMetal1 over a grounded plane (about 160 aF/µm a node) and 4 fF for the div2 clock input behind its coupling MIM. The bound is the external capacitance that tunes the extracted spiral to 2.53 GHz with L at 1.1 of the model. The top of the band adds code 15 and the varactor at its most, against 2.34 GHz at 0.9 L. The pairs' differential capacitance is (C_gg + C_dd + C_gd + C_dg)/2 of one device, with the overlaps and the drain junction, so the gate-drain overlap counts four times. The budget and varactor rows of the other corners are in the script's output. They lie between these.

### How the other checks are taken

- For the amplitude, the detectors hold VB2 at the lower peak of the outputs and VB1 at the upper one, cm ∓ Vpp/4 (R2), and the amplitude is 2 (4/π) I/G_p for the core current at that bias, no more than 2 VT. Both are solved together. The DC current lies below the mean current in oscillation, so the amplitude comes out low and the bias high. The margin of 1.5 is there because the estimate takes the whole current as switched.
- The forward bias at ss_hot is the larger of the detector level and the power-up bias, plus the 50 mV ripple of VT at 2f (R15) on the PMOS side.
- The current is the largest supply current over the whole VT sweep, which is its value at VT = 0. The current falls as VT rises, and the core in oscillation pulls VT below its DC point. size.tcl takes the shortest R_B on a 0.1 µm grid that keeps the row at ff_cold and ff_hot. The bars of 20.0 µm in sizing/sizes.tcl read 600.2 and 602.0 µA, so it lengthens them to 20.1 µm.
- For the hold nodes, the time constant through the bias network alone bounds the settling from above, because the detectors only speed it up when they conduct. Each node must settle to 1% within a quarter of the start-up row, and must average over at least 50 periods at 2.34 GHz. size.tcl takes the largest square hold capacitor on a 0.5 µm grid that settles in time, with the kit's MIM density at the corner (1.5 fF/µm², wcs 1.1 ×, bcs 0.9 ×, plus 40 aF/µm of edge). C1 and C2 of 10 pF, as in the architecture's runs, would take 6.4 and 7.1 µs (5 τ) at ss_cold.
- The SRF is held to the rule of the inductor study, SRF ≥ 2.1 × 2.53 GHz at 1.1 L, on the extracted spiral at -40, 27 and 125 °C. The study held it at 27 and 125 °C on the model and found the margin thinnest cold (Inductor, section Uncertainty). On the netlist at -40 °C it misses by 238 MHz, where it missed by 33 kHz at the smaller capacitance.
- The SRF rule and the band edges take the spiral's capacitance with the inter-turn term raised to the segmented netlist. The model was corrected at the cause, so its subcircuit carries no separate stated capacitance, and the same capacitor reaches sign-off.

## Levers

At ss_cold the core that fits (8/8 µm) reaches 0.722 of G_p against the 1.25 asked, a factor of 1.73 in G_m. The core that starts (12/24 µm) holds 37.9 fF more of pairs than 8/8 µm where the tank leaves 5.0 fF at ss_cold. Four levers stand open.

| Lever | Moved | Gain | Why it stops there |
|---|---|---|---|
| varactor L | yes, 0.5 to 0.3 µm, 20 fingers a side | g_v from 138.9 to 54.5 µS at ss_cold, and Eq. 6 of 12/8 µm from 0.746 to 0.850 (runs on c96a1eb and 6dfd197) | the span must stay over 1.5 LSB, and 16 fingers at 0.3 µm gave 13.40 fF against 13.91 fF at ss_cold |
| detector bias in the cold | no | 0.5 V on both pairs bought 1.39 × in G_m of 12/8 µm (one-off run on 78d8256, not kept) | our rows corebias_fwd_n_cold and corebias_fwd_p_cold hold the power-up bias to 0.25 to 0.35 V at -40 °C, the architecture's "about 0.3 V", and they read at most 0.330 and 0.334 V over the five corners (sign-off on d55c9d6) |
| bank unit | no | at most about 9 fF of code-0 capacitance | the top of the band at ff_cold holds 4.7 fF of spare with 8/8 µm, and a smaller unit takes from the range 1.1 times what it gives back at code 0 (C_on/C_off 2.10), while 12/24 µm needs 33 fF |
| spiral pick | no | the inductor study now chooses d_out = 350 µm (12.73 nH), which gives the tank 18 fF more at 2.53 GHz and meets the SRF rule at 27 and 125 °C | at -40 °C its SRF at 1.1 L is 5.30 GHz, 9 MHz under the rule, and it does not change the ratio of pair capacitance to tank capacitance (architecture, Block); sizing/sizes.tcl keeps 360 µm until the tank is planned again |

The levers left cannot close the budget. The bank gives about a quarter of the 33 fF, and the cold bias is held by our own rows. What is left is the pairs' capacitance per unit of G_m, that is the wiring per finger of the extracted pairs (0.49 fF for pair_n_iso and 0.38 fF for pair_p, about 15 fF of the 70 fF at 12/24 µm) and the detectors (7.4 fF). Those are left to the layout work on the pairs and detectors.

We recorded these attempts, each a run of `tclsh sizing/size.tcl`:

| Run | Change | Narrowest that starts | Its fixed capacitance at ss_cold |
|---|---|---|---|
| 78d8256 | first corebias | 12/32 µm | 247.2 fF |
| c96a1eb | landed corebias, power-up bias 0.327/0.333 V at ss_cold | 24/16 µm | 244.8 fF at ss_hot |
| a scratch branch, not kept | varactor L 0.3 µm, 16 fingers | 12/24 µm | 230.6 fF, and the varactor span misses |
| 6dfd197 | varactor L 0.3 µm, 20 fingers | 12/24 µm | 230.8 fF |

## Band edges over the substrate figures

The spiral's capacitance reaches the band edges through Magic's TopMetal2 values and the substrate network, which both calculations of the spiral share (design review R24). We therefore run the band edges over a stated spread of those figures: the substrate resistivity of section 2.13 of the SG13G2 Process Specification (37.5, 50 and 62.5 Ω cm), its temperature law (T^2.2 or none), and TopMetal2's fringe at both ends of the hand bracket (20.91 and 38.00 aF/µm against Magic's 31.175, Inductor, section Magic's TopMetal2 capacitance by hand). The figures are the model's external capacitance for the drawn spiral, for 2.53 GHz at 1.1 L and for 2.34 GHz at 0.9 L, from `make segments` on commit cb38c80 (build/study/segments/spread.txt):

| Band edge | Temperature | Nominal | Least | Most |
|---|---|---|---|---|
| top, 2.53 GHz at 1.1 L | -40 °C | 198.52 fF | 196.36 fF (37.5 Ω cm, T^2.2, low fringe) | 200.71 fF (62.5 Ω cm, no law, high fringe) |
| top, 2.53 GHz at 1.1 L | 27 °C | 200.06 fF | 199.20 fF (37.5 Ω cm, low fringe) | 200.42 fF (62.5 Ω cm, high fringe) |
| top, 2.53 GHz at 1.1 L | 125 °C | 200.24 fF | 198.69 fF (37.5 Ω cm, no law, low fringe) | 200.36 fF (62.5 Ω cm, T^2.2, low fringe) |
| bottom, 2.34 GHz at 0.9 L | -40 °C | 311.98 fF | 309.57 fF (37.5 Ω cm, T^2.2, low fringe) | 314.50 fF (62.5 Ω cm, no law, high fringe) |
| bottom, 2.34 GHz at 0.9 L | 27 °C | 313.37 fF | 312.38 fF | 313.80 fF |
| bottom, 2.34 GHz at 0.9 L | 125 °C | 312.95 fF | 311.16 fF | 313.09 fF |

The script's bounds come from the extracted spiral and lie within 0.6 fF of the model's (197.9 against 198.5 fF at -40 °C). Over the spread the budget at ss_cold and ff_cold lies between 195.8 and 200.1 fF, so the 33 fF by which 12/24 µm overfills the tank stands, and 8/8 µm still fits with 2.9 fF to spare at the least. The top of the band's bound at ff_cold moves by -2.4 to +2.5 fF, inside the 4.7 fF that 8/8 µm leaves. The resistivity moves the band edges most, the least always at 37.5 Ω cm and the most at 62.5 Ω cm. The fringe alone moves the top's bound by under 0.3 fF (the same model in tclsh on cb38c80, at 50 Ω cm), because the oxide capacitance reaches the tank only through the substrate network in series with it.

## Tests

| Test | Covers |
|---|---|
| tests/size.test | Every check at and just past its bound, from tests/cases/size_checks.tcl. Eq. 6 is tried at 1.2501 and 1.2499 of G_p, the head source current 1 µA under and over 600 µA at ff_cold, the fixed capacitance 1 fF under and over the budget and the top of the band 1 fF short, and so are the varactor span, amplitude, forward bias, hold nodes and SRF. The choice of the smallest candidate is tried in both orders, and the worst code and VCTRL at the first and the last place. A gm/Id table that is missing, empty, garbled, short, off its grid or holds a NaN (tests/cases/size_gmid/) is refused with its reason. |
| tests/size_hand.test | Eq. 5 at ss_cold for the pairs in sizing/sizes.tcl against the EKV interpolation (834.9 against 1121.4 µS at 12/24 µm, 0.745 of it), the head source current at ff_cold against the mirror ratio from V(VG)/R_B (571.1 µA from the ratio, 600.2 µA swept), and VB2 and VT - VB1 at ss_cold against the dividers from V(NB) and V(PB) (0.3267 and 0.3330 V at VT 1.051 V, both as the dividers give them). |
| tests/size_outputs.test | sizing/sizes.spice against what sizing/params.tcl writes from sizing/sizes.tcl, and size.tcl run on the committed inputs, which must reproduce both files. The second stands in tests/misses while no pair size passes, and it names the checks that fail. |

The hand figures are the notes of tests/run on commit 4b9a4e3 (2026-12-24).

## Running it

`make sizes` runs `tclsh sizing/size.tcl`, which writes its sweeps into build/sizing/, prints every check and writes sizing/sizes.tcl and sizing/sizes.spice if a size passes. It takes 30 to 40 s on one core. `tclsh sizing/size.tcl -out DIR -work DIR` writes elsewhere, as tests/size_outputs.test does. `make primitive-figures` runs `tclsh sizing/collect.tcl`, which writes sizing/primitives.txt from the last `signoff run signoff/primitives.toml` in about 10 s. `tclsh sizing/params.tcl FILE` prints the .param lines of sizing/sizes.tcl.
