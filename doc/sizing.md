# Sizing

sizing/size.tcl sizes the core from the chosen spiral, the kit's devices and the primitives as extracted. It checks start-up (Eq. 6), amplitude, forward bias, current, the detector hold nodes and the tank capacitance at the VCO's corners. When a size passes every check it writes sizing/sizes.tcl for the generators and sizing/sizes.spice for the schematics, both marked as generated. No pair size passes today, so the script stops and writes nothing. sizing/sizes.tcl is still the fixed pick of the feasibility sweep (pairs 4/8 µm), and the run below shows that this pick fails Eq. 6 and the low band edge at ff_cold. The rest of this note says what the checks read and why they fail, and which levers would close them.

Every figure below comes from `tclsh sizing/size.tcl` on commit 78d8256 (2026-12-23, 37 s on one core), unless its run is named beside it.

Commit 78d8256 sized against the first corebias, whose dividers took about 0.73 of the NMOS diode and 0.6 of the PMOS diode. The corebias that landed takes 0.8 and 2/3, which lifts the power-up bias at ss_cold from 0.298 and 0.299 V to 0.327 and 0.333 V. The same script on commit c96a1eb (2026-12-23) then finds 24/16 µm the narrowest core that starts (Eq. 6 1.559 at ss_hot and 1.309 at ss_cold, both at the case of most loss), and it still fails amplitude at ss_cold (0.401 against 0.6 Vpp), body_fwd_p at ss_hot (0.405 against 0.35 V) and budget_high (244.8 against 205.5 fF at ss_hot). 12/8 µm stays the widest that fits the tank and reads 1.001 and 0.746 on Eq. 6. The conclusion below stands. The tables keep the figures of 78d8256.

## What it reads

| Input | From | Used for |
|---|---|---|
| spiral L, R_p, g_L, C for the band edges, SRF at 0.9, 1.0 and 1.1 L and -40, 27, 125 °C | an AC run of build/extract/spiral.spice (layout/extract.tcl) with model/inductor.tcl's subcircuit written at each L | g_L in Eq. 6, the budget, the SRF rule (R14) |
| gm/Id table: I_D, gm, g_ds and the capacitances of one 1 µm finger of each pair device, V_GS = V_DS from 0 to 1.32 V, forward body bias 0 to 0.5 V | a DC sweep of the kit's sg13_lv_nmos and sg13_lv_pmos at each corner, with the extraction's per-finger diffusion (0.19 pm²) | the operating point, Eqs. 5 and 6, the pairs' capacitance |
| varactor finger in the kit's RF model (rfmode = 1) at the bench's 25 VCTRL points | an AC run at each corner | the channel and gate loss that the extraction lacks |
| head source: supply current, current into VT, VB1 and VB2 against VT, and R1 to R4 and R_B | a DC sweep of VT on build/netlist/corebias.spice with the sizes under trial, at each corner | the operating point, the current row, the power-up bias, the hold time constants |
| bank C and G at every code, varactor C at every VCTRL point and Q at 0, VDD/2 and VDD, wiring of pair_n_iso and pair_p | sizing/primitives.txt | g_v, the budget |
| limits of the rows startup, core_current, amplitude, body_fwd_n and body_fwd_p | signoff/vco.limits.toml | the bounds |

sizing/primitives.txt is written by sizing/collect.tcl from the bench logs of the last `signoff run signoff/primitives.toml`, after it has checked that every input hash in that run's report.json matches the build. The committed copy was written on commit bf3952e on 2026-12-23, from the run on the build of commit 4d628fc, which has the same layout, schematics and benches. The primitives were run at five corners only. For ss_cold, collect.tcl reruns the ss_hot bank and varactor decks at -40 °C on the same extracted netlists, rather than taking the worst of the five. The snapshot is committed so that the unit tests, which run before sign-off, can run the sizing. It must be written again (`make primitive-figures` after `signoff run`) whenever a primitive changes.

The corners are the VCO's six and FF, 1.32 V, 125 °C (ff_hot) for the current row. ff_cold and ff_hot take res bcs, so R_B sits at its low end.

## Start-up

The operating point is the balanced core at DC, OUTP = OUTN = cm. The NMOS pair runs from VSS with its well on VB2, and the PMOS pair from VT with its well on VB1. The pairs carry what the head source gives at VT, so the head source sits in triode wherever VT rises close to VDD. At ss_cold it has 17 to 30 mV across it and gives 16 to 29% of its saturated current. The thresholds set the current there, not the mirror, as design review R16 found. VB2 and VB1 are the power-up biases of corebias at that VT. The solver was checked once against an ngspice operating point of corebias with a 12/24 µm core at ss_cold (VT 1.0530 against 1.053 V, cm 0.5372 against 0.537 V, run on 2026-12-23, not kept).

Eq. 5 and Eq. 6 are taken differentially:

- |G_m| = (G_mN + G_mP)/2, with G_mN and G_mP the gm of one device of each pair
- g_L is the conductance of the extracted spiral at 2.44 GHz, at the corner's temperature, with L at 0.9 of the model (R16) at both corners, because an L below the model is not a matter of temperature
- g_v is the bank at its code of most loss plus the varactor at its VCTRL of most loss. The varactor's loss is its extracted capacitance at the loss tangent of the kit's RF model of one finger, plus the extraction's own loss at its lowest Q (plan:note:varactor_channel_loss). The RF card's own capacitance reads 1 to 3 fF a finger above the quasi-static one, so only its Q is taken.
- g_ds,n and g_ds,p are half the g_ds of one device of each pair, as a differential port sees them

Eq. 6 is checked at the case of most loss and at code 15 with the VCTRL of the lowest frequency (second review case 1). The margin is 1.25. The case is already the worst corner, code, VCTRL and L, and the margin covers what the corners do not move: the highest TopMetal sheet resistance of section 2.13 (R_p 11% lower at -40 °C) and the low end of the substrate resistivity (8% lower), 1/(0.89 × 0.92) = 1.22, rounded up. The start-up time itself asks for little. With 10% of excess conductance the envelope grows by e every 9 ns.

Eqs. 7 to 10 at the start-up corners with L at 0.9 of the model:

| Figure | ss_hot (125 °C) | ss_cold (-40 °C) |
|---|---|---|
| L_eff of the model at 2.44 GHz | 14.54 nH | 14.64 nH |
| R of its series equivalent | 26.84 Ω | 23.42 Ω |
| Q_L (Eq. 10) | 8.30 | 9.58 |
| R_p (Eq. 9) | 1851 Ω | 2151 Ω |
| g_L (Eq. 8), model | 540.4 µS | 464.9 µS |
| g_L, extracted spiral with the model | 532.5 µS | 459.3 µS |
| bank at its worst code (15) | 78.8 µS | 65.1 µS |
| varactor at its worst VCTRL | 30.76 fF at 0.990 V, Q 3.60 | 30.78 fF at 1.035 V, Q 3.40 |
| g_v of the varactor (Eq. 7) | 130.9 µS | 138.9 µS |

The varactor's worst point lies where its channel is half inverted, not at VCTRL = VDD. There the RF model reads Q = 3.4 to 3.6, and the varactor adds a quarter of the spiral's loss.

## Pair candidates

Pairs are drawn in 1 µm fingers of L 0.13 µm. pair_n keeps an odd number of fingers a unit, because its schematic holds the off dummies, and pair_p keeps an even number (plan:note:pair_n_dummies). Rows are 2, or 4 where 2 cannot give that parity. The candidates run from 4 to 40 fingers for pair_n and 8 to 48 for pair_p, and the smallest total width that passes every check is taken. The narrower NMOS pair is taken on a tie.

| Pairs (µm) | Eq. 6, ss_hot | Eq. 6, ss_cold | Fails |
|---|---|---|---|
| 4/8 (the fixed pick) | 0.654 | 0.441 | Eq. 6, budget_low |
| 8/8 | 0.852 | 0.598 | Eq. 6 |
| 12/8 | 0.979 | 0.706 | Eq. 6 |
| 8/16 | 1.111 | 0.814 | Eq. 6, budget_high |
| 12/16 | 1.265 | 0.961 | Eq. 6, budget_high |
| 12/24 | 1.440 | 1.133 | Eq. 6, budget_high |
| 24/16 | 1.534 | 1.248 | Eq. 6 at the case of most loss, budget_high |
| 12/32 | 1.564 | 1.264 | budget_high |
| 20/24 | 1.647 | 1.374 | budget_high |

The ratios are |G_m|/G_p at the case of most loss. No candidate does both: those that start overfill the tank, and those that fit do not start. The full list is printed by the script. The table leaves out amplitude, forward bias and the SRF, which the script evaluates only for a candidate that passes Eq. 6 and the budget, and for the two below.

## Checks of the two nearest

12/32 µm is the narrowest core that starts, and 12/8 µm the widest that fits the tank. Both fail.

| Check | Corner | 12/32 µm | 12/8 µm | Bound |
|---|---|---|---|---|
| Eq. 6, most loss | ss_hot | 1.564 (1273.8 over 814.6 µS) | 0.979 (773.1 over 789.9 µS) | ≥ 1.25 |
| Eq. 6, code 15 at the lowest frequency | ss_hot | 1.610 | 1.008 | ≥ 1.25 |
| Eq. 6, most loss | ss_cold | 1.264 (887.3 over 701.7 µS) | 0.706 (484.1 over 685.4 µS) | ≥ 1.25 |
| Eq. 6, code 15 at the lowest frequency | ss_cold | 1.293 | 0.722 | ≥ 1.25 |
| core current at power-up | ss_hot, ss_cold | 207.0, 83.1 µA | 136.1, 47.7 µA | |
| amplitude | ss_hot | 0.697 Vpp | 0.533 Vpp | ≥ 0.6 Vpp |
| amplitude | ss_cold | 0.403 Vpp | 0.269 Vpp | ≥ 0.6 Vpp |
| body_fwd_n | ss_hot | 0.348 V | 0.356 V | ≤ 0.35 V |
| body_fwd_p, with 50 mV of VT ripple | ss_hot | 0.352 V | 0.463 V | ≤ 0.35 V |
| fixed capacitance | ss_hot | 247.6 fF (pairs 86.5) | 203.1 fF (pairs 42.1) | ≤ 205.5 fF |
| fixed capacitance | ss_cold | 247.2 fF | 202.6 fF | ≤ 203.7 fF |
| fixed capacitance | ff_cold | 245.0 fF | 197.6 fF | ≤ 203.7 fF |
| top of the band | ff_cold | 377.4 fF | 330.0 fF | ≥ 316.7 fF |
| SRF at 1.1 L, extracted | -40 °C | 5.31297 GHz | 5.31297 GHz | ≥ 5.313 GHz |

The checks that do not depend on the pairs:

| Check | Corner | Value | Bound |
|---|---|---|---|
| supply current of the head source with its reference branch, R_B of 3 × 20.1 µm | ff_cold | 597.7 µA (33.7 µA in the reference branch) | ≤ 600 µA |
| the same | ff_hot | 599.5 µA (34.0 µA) | ≤ 600 µA |
| VB2 settles, 5 τ through R1 ∥ R2, C2 of 20.5 µm square | ss_cold | 448.2 ns (τ 89.6 ns) | ≤ 500 ns |
| VB1 settles, 5 τ through R3 ∥ R4, C1 of 20.5 µm square | ss_cold | 492.8 ns (τ 98.6 ns) | ≤ 500 ns |
| VB2 averages, τ | ff_cold | 44.1 ns | ≥ 21.4 ns |
| VB1 averages, τ | ff_cold | 48.5 ns | ≥ 21.4 ns |
| varactor span | ss_hot | 20.46 fF | ≥ 1.5 LSB, 13.86 fF |
| varactor span | ss_cold | 20.47 fF | ≥ 13.91 fF |

The fixed capacitance is the bank at code 0, the varactor at its least, both pairs (devices at the power-up operating point, with wiring at the per-finger figure of the extracted pair_n_iso and pair_p, 0.49 and 0.38 fF), the detectors (2 µm a device in 1 µm fingers, 7.7 to 8.0 fF with wiring), and allowances for the parts not built yet. Those allowances are 8 fF for two shielded tank routes of 100 µm of TopMetal1 over a grounded plane (about 160 aF/µm a node) and 4 fF for the div2 clock input behind its coupling MIM. The bound is the external capacitance that tunes the extracted spiral to 2.53 GHz with L at 1.1 of the model. The top of the band adds code 15 and the varactor at its most, against 2.34 GHz at 0.9 L. The pairs' differential capacitance is (C_gg + C_dd + C_gd + C_dg)/2 of one device, with the overlaps and the drain junction, so the gate-drain overlap counts four times. The budget and varactor rows of the other corners are in the script's output. They lie between these.

### How the other checks are taken

- Amplitude: the detectors hold VB2 at the lower peak of the outputs and VB1 at the upper one, cm ∓ Vpp/4 (R2), and the amplitude is 2 (4/π) I/G_p for the core current at that bias, no more than 2 VT. Both are solved together. The DC current lies below the mean current in oscillation, so the amplitude comes out low and the bias high. The margin of 1.5 is there because the estimate takes the whole current as switched.
- Forward bias at ss_hot: the larger of the detector level and the power-up bias, plus the 50 mV ripple of VT at 2f (R15) on the PMOS side.
- Current: the largest supply current over the whole VT sweep, which is its value at VT = 0. The current falls as VT rises, and the core in oscillation pulls VT below its DC point. size.tcl takes the shortest R_B on a 0.1 µm grid that keeps the row at ff_cold and ff_hot. The bars of 20.0 µm in sizing/sizes.tcl read 600.2 and 602.0 µA, so it lengthens them to 20.1 µm.
- Hold nodes: the time constant through the bias network alone bounds the settling from above, because the detectors only speed it up when they conduct. Each node must settle to 1% within a quarter of the start-up row, and must average over at least 50 periods at 2.34 GHz. size.tcl takes the largest square hold capacitor on a 0.5 µm grid that settles in time, with the kit's MIM density at the corner (1.5 fF/µm², wcs 1.1 ×, bcs 0.9 ×, plus 40 aF/µm of edge). C1 and C2 of 10 pF, as in the architecture's runs, would take 6.4 and 7.1 µs (5 τ) at ss_cold.
- SRF: the rule of the inductor study, SRF ≥ 2.1 × 2.53 GHz at 1.1 L, on the extracted spiral at -40, 27 and 125 °C. The study held it at 27 and 125 °C on the model, and doc/inductor.md notes that the margin is thinnest cold. On the netlist at -40 °C it misses by 33 kHz.

## What to move

The gap is a factor of 1.8 in G_m at the width the tank allows. At ss_cold the core that fits (12/8 µm) reaches 0.706 of G_p against the 1.25 asked. The core that starts (12/32 µm) holds 86.5 fF of pairs at ss_hot where the tank leaves about 44 fF. The levers, with what a one-off run gives, are as follows. That run sourced sizing/size.tcl in tclsh on commit 78d8256 on 2026-12-23, called `size::operating_point` with both forward biases fixed, and scaled the varactor's loss. It was not kept.

| Pairs | Forward bias at ss_cold | Eq. 6 at ss_cold | Eq. 6 with the varactor's loss × 0.36 |
|---|---|---|---|
| 12/8 µm | power-up, 0.298/0.299 V | 0.706 | 0.812 |
| 12/8 µm | 0.4 V on both | 0.837 | 0.961 |
| 12/8 µm | 0.5 V on both | 0.984 | 1.128 |
| 8/16 µm | 0.5 V on both | 1.130 | 1.296 |

- Detector bias in the cold. 0.5 V on both pairs at -40 °C buys 1.39 × in G_m. The power-up bias must still stay at or under 0.35 V at ss_hot (0.30 V on the PMOS side, with the ripple). The diodes of corebias give 0.298 and 0.299 V cold and 0.226 and 0.247 V hot, a ratio of 0.76 and 0.83, and 0.5 V cold would need 0.7 and 0.6. So the bias must fall faster with temperature than a divided weak-inversion diode does, with the diodes at a lower current density or a PTAT term. The junction current at 0.5 V is under 0.5 nA at 27 °C and less in the cold (doc/body-lever.md).
- Varactor L. At a fixed span its channel loss goes as L². Estimated from the bench's figures per finger, L of 0.3 µm with 16 fingers a side keeps a span of about 16 fF (13.9 fF needed) at about 0.36 of the loss (the × 0.36 column), and adds about 5 fF of overlap to C_min. This takes a redraw and a new sign-off of the varactor.
- Bank unit. The top of the band holds 13.3 fF of spare at ff_cold with 12/8 µm (330.0 against 316.7 fF), and whatever the core adds counts at both ends. Estimated from the run's figures, with the buses fixed at about 24 fF, a unit 15% smaller lets the core add about 16 fF before the top of the band at ff_cold and the fixed capacitance at ss_cold bind together. The switch's C_on/C_off, at 2.10 against its row of 2, is what ties code 0 to the range.
- Spiral pick. One d_out step smaller restores the SRF rule at -40 °C on the netlist. A different L does not change the ratio of pair capacitance to tank capacitance (architecture, Block).

Together they would bring 8/16 µm to about 1.3 at ss_cold, and 8/16 µm holds 6 fF more than 12/8 µm, which the budget takes once the bank unit has given back its 16 fF and the varactor has taken its 5 fF. At ss_hot the same core reads 1.24 with the varactor's loss × 0.36 and the power-up bias, which is why the hot bias must not fall further. None of these has been moved here. The only sizes that size.tcl moves itself are R_B (20.0 to 20.1 µm bars), the hold capacitors (20.5 µm square) and the detectors (2 µm a device), and it writes none of them while no pair size passes.

## Tests

| Test | Covers |
|---|---|
| tests/size.test | every check at and just past its bound, from tests/cases/size_checks.tcl: Eq. 6 at 1.2501 and 1.2499 of G_p, the head source current 1 µA under and over 600 µA at ff_cold, the fixed capacitance 1 fF under and over the budget and the top of the band 1 fF short, the varactor span, amplitude, forward bias, hold nodes and SRF; the choice of the smallest candidate in both orders, and of the worst code and VCTRL at the first and the last place; a gm/Id table that is missing, empty, garbled, short, off its grid or holds a NaN (tests/cases/size_gmid/), refused with its reason |
| tests/size_hand.test | Eq. 5 at ss_cold for the pairs in sizing/sizes.tcl against the EKV interpolation (0.768 of it, accepted from 0.6 to 1.1); the head source current at ff_cold against the mirror ratio from V(VG)/R_B (571.1 µA from the ratio, 600.2 µA swept, accepted from 1.0 to 1.15); VB2 and VT - VB1 at ss_cold against the dividers from V(NB) and V(PB) (0.2977 and 0.2994 V, within 1%) |
| tests/size_outputs.test | sizing/sizes.spice against what sizing/params.tcl writes from sizing/sizes.tcl; size.tcl run on the committed inputs must reproduce both files. The second stands in tests/misses while no pair size passes, and it names the checks that fail. |

The hand figures are the notes of `tclsh tests/size_hand.test` on commit 78d8256, on 2026-12-23.

## Running it

| Command | Does | Time |
|---|---|---|
| `make sizes` | `tclsh sizing/size.tcl`: the sweeps into build/sizing/, every check printed, sizing/sizes.tcl and sizing/sizes.spice written if a size passes | 30 to 40 s on one core |
| `make primitive-figures` | `tclsh sizing/collect.tcl`: sizing/primitives.txt from the last `signoff run signoff/primitives.toml` | 10 s |
| `tclsh sizing/params.tcl FILE` | the .param lines of sizing/sizes.tcl | under 1 s |

`tclsh sizing/size.tcl -out DIR -work DIR` writes elsewhere, as tests/size_outputs.test does.
