# Body lever

The VCO core is a complementary cross-coupled pair whose body-bias loop raises VB2 on the isolated p-well of the NMOS pair and lowers VB1 on the n-well of the PMOS pair when the swing falls. Ghorbel et al. run this core at 0.6 V in subthreshold, where the current depends exponentially on the threshold, and their Fig. 2 shows VB2 and VB1 restoring Gm across ±10% of supply. We run it at 1.2 V, where the pairs sit in moderate inversion. Before the core was sized we measured how far the body still moves Gm and current of the core without a tail or head source, and what the forward bias costs in junction current at 125 °C, where it is limited by the rows body_fwd_n and body_fwd_p. The head source that the core has since gained (architecture, Block) is not in this study.

The lever is weak at 1.2 V, but it matches the supply tolerance. With 0.35 V of forward bias on both pairs, Gm rises by 1.52× (NMOS) and 1.47× (PMOS) at ss_hot and 1.31× and 1.28× at ff_cold. At 1.08 V this brings Gm to within 5% of its zero-bias value at 1.2 V, at every corner. The same devices at 0.6 V gain 4.4 to 4.5× in Gm for the same bias. The junction current at 0.35 V and 125 °C is 4 nA into the p-well and 25 nA out of the n-well, which is negligible next to the core current, but that figure leaves out the parasitic vertical bipolar.

## Bench and definitions

The core is built from the kit's devices with the sizes of sizing/sizes.tcl, which the driver reads. When the study was run and committed (94e6d92, 2026-12-23) that file held pairs of 4/8 µm, and every figure below is for them. The present pairs are 12/24 µm, and the study has not been run again at that size.

| Pair | Device | W per device | Fingers | L | Source | Body |
|---|---|---|---|---|---|---|
| pair_p (M1, M2) | sg13_lv_pmos | 8 µm | 8 × 1 µm | 0.13 µm | VDD | n-well on VB1 |
| pair_n (M7, M8) | sg13_lv_nmos | 4 µm | 4 × 1 µm | 0.13 µm | VSS | isolated p-well on VB2 |

We take the operating point as the paper does for the core at DC. OUTP and OUTN of both pairs are tied to one node, so every device is diode-connected, and ngspice solves for the common mode V_cm at which the NMOS and PMOS currents are equal. There is no tank and no swing.

- Gm_NMOS is the gm of one NMOS device at that point, the PSP operating-point value `@n.xn1.nsg13_lv_nmos[gm]`, that is dI_D/dV_G with drain, source and body held. Gm_PMOS is the same for one PMOS device. Eq. 5 then gives G_m,CMOS = -(Gm_NMOS + Gm_PMOS)/2.
- Current is the core current from VDD through both branches, 2 I_D of one NMOS device (channel current). The body junction currents are listed on their own.
- Forward bias is VB2 on the p-well with VB1 at VDD (NMOS), VDD - VB1 on the n-well with VB2 at 0 (PMOS), or both together with VB2 = VDD - VB1 (both, as the loop does it).

Every run checks the model's gm against a ±1 mV step of the gate on copies of each device whose terminals are driven from the core nodes, and checks that the NMOS and PMOS currents agree within 0.1%. The worst disagreement of gm over all 1474 core sweep points is 0.01%. The post-processing refuses a run whose output is missing, empty, garbled or short of its sweep points.

| Corner | Models | Temperature | Use |
|---|---|---|---|
| tt | mos_tt | 27 °C | Gm, current, junction current at 27 °C |
| ss_hot | mos_ss | 125 °C | Gm, current, junction current |
| ff_cold | mos_ff | -40 °C | Gm, current |
| fs, sf | mos_fs, mos_sf | 27 °C | Gm, current |
| tt at 125 °C | mos_tt | 125 °C | junction current only, not a corner of the specification |
| tt at 0.6 V | mos_tt | 27 °C | the paper's supply, 0.54 to 0.66 V, for comparison |

Each corner sweeps VDD from 1.08 to 1.32 V in 0.04 V steps and the forward bias from 0 to 0.5 V in 0.05 V steps. The corner fixes process and temperature only.

The isolated p-well carries the kit's isolbox diode (`isolbox isosub NWell bn`, cornerDIO.lib) with w = 14.82 µm and l = 17.06 µm, the drawn nBuLay of pair_n_iso, which the model turns into a p-well area of 12.72 × 14.96 µm² = 190 µm². The n-well ring is on VDD and the substrate on VSS, as pair_n_iso is used. The isolbox model is fitted for the reverse direction only and has no bipolar, and here the p-well to n-well junction is indeed reversed by VDD - VB2, at least 0.58 V. The source and drain junctions are those inside the PSP models.

## Gm and current

The table holds the zero-bias point and 0.35 V of forward bias on both pairs. The full sweep, one pair at a time as in the paper's Fig. 2, is in the plot.

| Corner | VDD | Gm_NMOS 0 V | Gm_NMOS 0.35 V | Gm_PMOS 0 V | Gm_PMOS 0.35 V | Current 0 V | Current 0.35 V | V_cm 0 V |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 0.527 mS | 0.829 mS | 0.549 mS | 0.818 mS | 86.2 µA | 161.5 µA | 0.555 V |
| tt | 1.20 V | 0.853 mS | 1.206 mS | 0.855 mS | 1.164 mS | 174.0 µA | 288.0 µA | 0.616 V |
| tt | 1.32 V | 1.226 mS | 1.603 mS | 1.192 mS | 1.523 mS | 304.5 µA | 461.6 µA | 0.676 V |
| ss_hot | 1.08 V | 0.444 mS | 0.677 mS | 0.452 mS | 0.665 mS | 79.1 µA | 144.5 µA | 0.553 V |
| ss_hot | 1.20 V | 0.688 mS | 0.947 mS | 0.689 mS | 0.927 mS | 151.1 µA | 246.2 µA | 0.613 V |
| ss_hot | 1.32 V | 0.958 mS | 1.217 mS | 0.948 mS | 1.196 mS | 255.5 µA | 382.1 µA | 0.673 V |
| ff_cold | 1.08 V | 0.714 mS | 1.100 mS | 0.759 mS | 1.116 mS | 121.3 µA | 223.3 µA | 0.560 V |
| ff_cold | 1.20 V | 1.124 mS | 1.575 mS | 1.150 mS | 1.562 mS | 239.3 µA | 391.9 µA | 0.622 V |
| ff_cold | 1.32 V | 1.585 mS | 2.076 mS | 1.578 mS | 2.027 mS | 411.1 µA | 620.5 µA | 0.683 V |
| fs | 1.08 V | 0.512 mS | 0.808 mS | 0.536 mS | 0.797 mS | 82.3 µA | 154.7 µA | 0.523 V |
| fs | 1.20 V | 0.838 mS | 1.188 mS | 0.838 mS | 1.135 mS | 168.3 µA | 278.5 µA | 0.584 V |
| fs | 1.32 V | 1.214 mS | 1.592 mS | 1.169 mS | 1.486 mS | 296.8 µA | 449.0 µA | 0.643 V |
| sf | 1.08 V | 0.544 mS | 0.851 mS | 0.559 mS | 0.838 mS | 88.8 µA | 166.4 µA | 0.586 V |
| sf | 1.20 V | 0.873 mS | 1.226 mS | 0.874 mS | 1.198 mS | 178.6 µA | 296.0 µA | 0.646 V |
| sf | 1.32 V | 1.241 mS | 1.610 mS | 1.223 mS | 1.574 mS | 311.8 µA | 473.2 µA | 0.706 V |

Gm rises with VDD at every corner and bias, because without a tail the supply sets the overdrive of both pairs. From 1.08 to 1.32 V at zero bias it grows by 2.1 to 2.4× at every corner, far more than 0.35 V of body bias buys. The paper's Fig. 2(a) shows Gm_NMOS falling with VDD at VB2 = 0. We do not see that in our core and did not look into it. Note that these are DC points of a core with no tank, and they are not the oscillator's figures, which the sizing script and the osc bench give.

## What 0.35 V buys

The ratio is the value at 0.35 V of forward bias over the value at zero bias, at the corner's own supply. The tt rows at 1.2 V and 0.6 V are added for comparison.

| Corner | VDD | Bias on | Current | Gm_NMOS | Gm_PMOS |
|---|---|---|---|---|---|
| ss_hot | 1.08 V | NMOS | 1.322 | 1.226 | 1.204 |
| ss_hot | 1.08 V | PMOS | 1.424 | 1.274 | 1.252 |
| ss_hot | 1.08 V | both | 1.826 | 1.523 | 1.473 |
| ff_cold | 1.32 V | NMOS | 1.213 | 1.152 | 1.116 |
| ff_cold | 1.32 V | PMOS | 1.261 | 1.152 | 1.162 |
| ff_cold | 1.32 V | both | 1.509 | 1.310 | 1.285 |
| tt | 1.20 V | both | 1.656 | 1.414 | 1.361 |
| tt | 0.60 V | NMOS | 2.018 | 1.902 | 2.004 |
| tt | 0.60 V | PMOS | 2.545 | 2.494 | 2.383 |
| tt | 0.60 V | both | 4.850 | 4.425 | 4.470 |

Because the pairs are stacked and carry one current, biasing one pair moves the common mode and raises the Gm of both pairs by about the same factor. The loop biases both pairs at once, so the "both" rows are the ones that matter for the design.

The weak lever at 1.2 V follows from the inversion level. gm/Id of the NMOS device at zero bias is 11.2 V⁻¹ at ss_hot (1.08 V), 9.8 V⁻¹ at tt (1.2 V) and 7.7 V⁻¹ at ff_cold (1.32 V), against 27.2 V⁻¹ at tt and 0.6 V, which is close to weak inversion. At 0.6 V the same 0.35 V on both pairs buys 4.85× in current, against 1.66× at 1.2 V.

For the design this means the following:

- The body can make up the -10% supply tolerance and little more. 0.35 V of forward bias on both pairs at 1.08 V brings Gm_NMOS and Gm_PMOS to 1.7 to 4.9% short of their zero-bias values at 1.2 V, at every corner.
- Within the forward-bias limit at ss_hot the loop adds at most 1.52× in Gm_NMOS there. Start-up is now judged with the power-up forward bias that corebias gives (architecture, Block, and Sizing, section Start-up).
- At ff_cold the loop can only remove gain by returning to zero bias, so it cannot bring the current below the zero-bias figure (411 µA at 1.32 V in this DC point).

## Junction current at 125 °C

The current is through the body terminal, positive in the forward direction, in nA. The p-well column holds the PSP source and drain junctions of both NMOS devices, and the isolbox column holds the p-well to n-well junction on its own (negative, so it is reverse leakage that flows the other way). The n-well column holds the PSP junctions of both PMOS devices. Supplies are 1.08 V for ss and 1.2 V for tt. The drains sit at V_cm, which is reversed against the body up to 0.35 V and within about 20 mV of it at 0.5 V, so nearly all of the forward current is through the sources.

| Forward bias | ss 125 °C p-well | ss 125 °C isolbox | ss 125 °C n-well | tt 125 °C p-well | tt 125 °C n-well | tt 27 °C p-well | tt 27 °C n-well |
|---|---|---|---|---|---|---|---|
| 0 V | -0.00205 | -0.0111 | -0.81 | -0.00243 | -0.957 | -4.95e-06 | -0.000188 |
| 0.1 V | 0.00238 | -0.0105 | -0.195 | 0.00214 | -0.292 | -4.31e-07 | -2.83e-05 |
| 0.2 V | 0.056 | -0.00991 | 1.87 | 0.0564 | 1.94 | 2.65e-05 | 0.00086 |
| 0.3 V | 0.946 | -0.00929 | 11 | 0.949 | 11.7 | 0.000252 | 0.00703 |
| 0.35 V | 3.98 | -0.00899 | 25.0 | 3.99 | 26.7 | 0.000868 | 0.0192 |
| 0.4 V | 16.9 | -0.00868 | 58.8 | 16.9 | 62.5 | 0.00362 | 0.0525 |
| 0.5 V | 309 | -0.00806 | 412 | 309 | 429 | 0.111 | 0.443 |

At 0.35 V and 125 °C the detectors must supply 3.97 nA into the p-well (junctions and isolbox together, ss) and sink 25.0 nA (ss) to 26.7 nA (tt) from the n-well. The ss and tt models give nearly the same junction current, within 0.3% in the p-well and 7% in the n-well, where the supplies differ. From 27 to 125 °C the current at 0.35 V grows 4600× in the p-well junctions and 1400× in the n-well.

The drawn pair read higher. The iso bench on the C-only extraction of the first pair_n_iso gave 26.6 nA into the body at 0.35 V, 125 °C and 1.32 V (run on commit 5665e22, Primitives datasheet, section Extraction), because that layout held more n+ diffusion on S than the two schematic devices (four dummies and unshared unit sources), all of it forward biased. The present figure is the row iso_body_current (Primitives datasheet, section Isolated NMOS pair), and the sizing should take the extracted figure.

The parasitic vertical NPN (n+ source, p-well, nBuLay) is not in any model. The PSP models hold only the junctions, and the isolbox model states that it leaves the bipolar out. Its collector current would be drawn from VDD through nBuLay, outside both the body terminal and the core current above. The current shown is therefore a lower bound. The same holds for the vertical PNP of the PMOS pair (p+ source, n-well, substrate). The n-well to substrate junction of the PMOS pair is reversed by VB1 and is not modelled either.

## Eq. 3 at one point

The check uses one pair_n device at tt and 27 °C with drain and gate at 0.6 V, about the tt common mode, and its body swept from 1 V reverse to 0.3 V forward. We took γ and 2φ_F from the model's own threshold at zero bias and two reverse biases, because two unknowns need two shifts, and then predicted the forward shift with Eq. 3.

| V_sb | V_th (`@n.xm1.nsg13_lv_nmos[vth]`) | Shift |
|---|---|---|
| 0 V | 456.21 mV | |
| +0.5 V | 506.60 mV | +50.39 mV |
| +1.0 V | 548.81 mV | +92.60 mV |
| -0.3 V | 419.24 mV | -36.97 mV |

The ratio of the two reverse shifts, 92.60 / 50.39 = 1.8377, fixes 2φ_F alone, because by Eq. 3 it equals (√(2φ_F + 1) - √(2φ_F)) / (√(2φ_F + 0.5) - √(2φ_F)). Solving by bisection gives 2φ_F = 0.9486 V. Then γ = 50.39 mV / (√1.4486 - √0.9486) = 50.39 mV / (1.20360 - 0.97399) = 0.2195 V^0.5. At V_sb = -0.3 V, Eq. 3 gives

ΔV_th = 0.2195 × (√0.6486 - √0.9486) = 0.2195 × (0.80539 - 0.97399) = -37.00 mV,

against -36.97 mV from the model, a difference of 0.1%. tests/body_lever.test runs this comparison on every test run and fails if the two shifts differ by more than 10%, so a factor of 2 fails. It also shows that the band fails a threshold file whose forward shift was doubled. The notes of tests/run on commit 4b9a4e3 (2026-12-24) give the same figures.

## Plot

The top rows are the paper's Fig. 2 on SG13G2, Gm_NMOS against VDD for VB2 from 0 to 0.5 V (VB1 at VDD) and Gm_PMOS for VB1 from VDD - 0.5 V to VDD (VB2 at 0), at the five corners. Below them are the magnitude of the body current at 125 °C (the dip is where the current changes sign) and the core current ratio with both pairs biased. It was drawn by `make -f bench/body_lever/Makefile plot` from the run of 2026-12-23 below.

![Body lever](body-lever.png)

## Running it

Every figure above comes from `make -f bench/body_lever/Makefile`, run from the repository root on 2026-12-23 and committed with the study in 94e6d92. It runs `tclsh bench/body_lever/run.tcl`, which writes 21 decks, each into its own folder under build/study/body_lever/ and run by ngspice in one thread, and then `python3 bench/body_lever/post.py tables build/study/body_lever`, which writes tables.md and figures.txt (`name = value`) there. The whole study is 1488 sweep points and takes 3 to 4 s on one core. The plot is made by `make -f bench/body_lever/Makefile plot` and needs matplotlib (3.9.2 here), which CI does not install.
