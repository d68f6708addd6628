# Inductor

The tank inductor is a symmetric octagonal spiral on TopMetal2 with TopMetal1 cross-unders and a centre tap, drawn from four numbers: the number of turns N, the turn width W, the spacing S and the outer diameter d_out across the flats. We chose it from a model rather than a field solver, since none is installed. The pick is N = 6, W = 10 µm, S = 5 µm and d_out = 360 µm. That is 13.45 nH with R_p = 2.24 kΩ at 2.44 GHz and 125 °C, and 2.47 kΩ at −40 °C. Its SRF is 5.60 GHz, so it meets the SRF rule at 1.1 L (5.34 GHz) inside 0.144 mm² of bounding box.

## Geometry

layout/spiral_geometry.tcl holds the geometry as pure Tcl, so that the spiral generator can source it in Magic and the model in tclsh. `spiral::geometry N W S d_out` returns the polygons (TopMetal2 and TopMetal1), the TopVia2 cuts, the IND octagon, the pin boxes, the centreline path from LA to LB and the sizes that the kit's LVS deck measures.

The innermost turn carries LA and LB, and the outermost carries LC, as in the kit's own inductor3. LA and LB leave the inner turn at the bottom on TopMetal1, under the outer turns and clear of the bottom cross-overs. LC leaves the outer turn on TopMetal2, at the bottom for even N and at the top for odd N. Each turn swaps sides with the next at a cross-over, and the cross-overs alternate between the top and the bottom, starting at the top between the two innermost turns. The TopMetal2 bridge runs from the inner turn on the left to the outer turn on the right. The TopMetal1 cross-under takes the other path, with a TopVia2 array at each landing. The two TopMetal2 corners facing each bridge are chamfered by s(√2 − 1), so that the facing space is S and not S/√2.

Every vertex is an integer number of nm on the 5 nm grid, and every diagonal has |dx| = |dy|. Each octagon edge is the flat |x| = H and the diagonal |x| + |y| = K. K is rounded inward on the outer edge of metal and outward on its inner edge, so that no diagonal width or space falls below its drawn value. The procedure checks every polygon before it returns and refuses, with a message that names the value, each of the following:

- N that is not a whole number of at least 2
- W or S that is not a number, is 0 or less, or is below 2.0 µm (TM2.a, TM2.b)
- W, S or d_out/2 off the 5 nm grid
- a d_out too small for N turns, where a landing or cross-over would run past the straight side of its turn

The wide landings and the leads that must clear the bottom cross-overs set the smallest d_out. Six turns of 15 µm at S = 4 µm need at least 453 µm.

| Pin | Layer at the IND edge | Turn |
|---|---|---|
| LA | TopMetal1 | innermost, left lead |
| LC | TopMetal2 | outermost, centre tap |
| LB | TopMetal1 | innermost, right lead |

The deck reads nr_r as the number of separate TopMetal2 pieces inside IND, which is N for this topology, and d as d_out − 2NW − 2(N − 1)S. The IND octagon is 10 µm outside the outer turn. The area figures below are its bounding box, (d_out + 20 µm)². The pick's S = 5 µm meets the 5 µm of TM2.bR for lines over 5 µm wide. The sweep also takes S of 2 to 4 µm, because that rule is not checked inside IND (SG13G2 Layout Rules, sections 5.25 and 6.12).

## Model

model/inductor.tcl builds the model of one spiral from the same geometry. It contains:

- L by the current-sheet expression for octagons (Mohan et al., *Simple Accurate Expressions for Planar Spiral Inductances*, c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19). A Greenhouse sum over the centreline segments gives a second, independent value. Parallel segments use the closed form with the geometric mean distance, segments at 45 degrees use Neumann's integral, and those at 90 degrees have no mutual. Greenhouse also gives the coupling k of the two halves.
- R_s of each metal with skin effect after Yue and Wong (*Physical Modeling of Spiral Inductors on Silicon*), where the current fills δ(1 − e^(−t/δ)), plus the TopVia2 arrays. Every part carries its own TC1 from tnom = 27 °C, so δ moves with temperature as well.
- The voltage along the winding, taken as proportional to path length (−1 at LA, 0 at LC, +1 at LB). It weights every capacitance in differential mode.
- The capacitance between turns, from the TopMetal2 sidewall rule over every pair of parallel segments one pitch apart. The cross-unders and leads add TopMetal2 over TopMetal1 at each crossing.
- The oxide capacitance to substrate, with the area term from the layer heights and the perimeter term from Magic's rules. Magic keeps (2/π) atan(s/15.5 µm) of the perimeter term on a horizontal or vertical edge facing other metal at s, and all of it on a 45-degree edge. The model follows that, because the extraction holds Magic's figure.
- The substrate, as the spreading resistance ρ/(4a) of a disc with the area of the outer octagon, with C_sub = ε_Si ρ / R_sub from the same field. It sits in series with the oxide capacitance, from the spiral to B.

Q_L, R_p and g_L come from the series equivalent Z = R + jωL_eff of the complete differential network (LA to LB, LC open, B grounded): Q_L = ωL_eff/R (Eq. 10), R_p = Q_L² R (Eq. 9) and g_L = 1/R_p (Eq. 8). Once R_p is defined by Eq. 9, the second term of Eq. 8, R_s/(ωL)², equals 1/R_p, so the paper's sum would count the series loss twice. We take g_L as the whole parallel loss, which is what the tank sees. Note that Q_L includes the rise of L_eff towards self-resonance. In the architecture's terms (R_p = Q ωL at 13.45 nH) the pick has a tank Q of 10.8 at 125 °C. The SRF is the first frequency where the differential reactance changes sign, and the sweep takes the lower of its values at 27 and 125 °C.

Published EM figures often give the single-ended SRF instead, with the coil driven at LA, LB grounded and LC open. The model gives it from the same network. Only the share of the shunt path changes, because the voltage then falls linearly from LA to LB. The LA share of the oxide capacitance sees the full voltage, the LC share half of it and the LB share none, so the shunt counts 1/4 + split/2 of the whole instead of the split/2 of the differential mode. For the pick the single-ended SRF is 4.93 GHz against 5.60 GHz differential (`srf_se_ghz` and `srf_ghz` of build/study/inductor/figures.txt, from the sweep run named under The choice).

`tclsh model/inductor.tcl -n N -w W -s S -d_out D [-f Hz] [-temp C] [-leads drawn|none] [-spice FILE]` prints the figures at any frequency and temperature as `name = value` lines (`srf_ghz` differential, `srf_se_ghz` single-ended), and writes the subcircuit if asked.

### Winding without leads

By default (`-leads drawn`) the model builds the generator's geometry and refuses every coil that the generator refuses, odd N included. `-leads none` evaluates the winding alone, so that the model can be compared with published EM figures of coils that this generator cannot draw, such as odd N or turns too wide for the lead landing at that d_out. It takes any N, W, S and d_out whose inner turn holds a crossing one pitch wide. The turns and the sides of the crossings are those of the generator, but each crossing is two 45-degree diagonals one pitch long, with a W × W TopVia2 array at each end of the cross-under. LA and LB are the ends of the inner turn, S apart, and LC is the middle of the outer turn. The following are left out:

- the TopMetal1 leads from the inner turn to LA and LB, their TopVia2 landings and their crossings under the outer turns
- the TopMetal2 lead to LC
- the TopMetal1 runs out to the generator's wide cross-under landings

The current-sheet L does not depend on these parts. On the pick at 2.44 GHz and 27 °C the winding alone has 4.2% less R_s (12.77 against 13.32 Ω), 6.9% less oxide capacitance (425.8 against 457.2 fF), 6.2% more Q_L (10.32 against 9.71) and an SRF 3.8% higher (5.81 against 5.60 GHz), or 3.0% higher single-ended (5.08 against 4.93 GHz). These come from `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360`, with and without `-leads none`, run on 2026-12-23. The width, spacing and grid checks still apply. The generator itself (layout/spiral.tcl and `spiral::geometry`) is unchanged and keeps every refusal.

### Process figures

| Figure | Value | Source |
|---|---|---|
| TopMetal2 sheet resistance | 11 mΩ/sq (7.5 to 14.5) | SG13G2 Process Specification, section 2.13 (RSTM2) |
| TopMetal1 sheet resistance | 18 mΩ/sq (15 to 21) | same, section 2.13 (RSTM1) |
| TopMetal2, TopMetal1 TC1 | 3800, 3700 ppm/K | same, section 2.13, which gives no TC2 (taken as 0) |
| TopMetal2, TopMetal1 thickness | 3.0, 2.0 µm | same, section 2.16 (TTM2, TTM1) |
| TopVia2 | 1.1 Ω per cut | same, section 2.14 (RTV2) |
| TopVia2 TC1 | 3700 ppm/K | not in the kit, the TopMetal1 figure is taken |
| substrate resistivity | 50 Ω cm (37.5 to 62.5) | same, section 2.13 (RSBLK) |
| substrate resistivity against temperature | ∝ T^2.2 | not in the kit, lattice-limited hole mobility of silicon (Sze, *Physics of Semiconductor Devices*) |
| silicon permittivity | 11.9 | not in the kit, common value |
| bottom of TopMetal1, TopMetal2 above silicon | 6.43, 11.23 µm | the kit's KLayout cross-section script for EM, the same thicknesses as section 2.16 |
| oxide permittivity | 4.1 | implied by section 2.17 (CATOPMET2, 13 aF/µm² over the 2.8 µm of TILTM2) |
| oxide capacitance to substrate | 3.232 (TopMetal2), 5.646 (TopMetal1) aF/µm² | from the two lines above (the kit's Magic rules give 3.233 and 5.649) |
| perimeter capacitance to substrate | 31.175 (TopMetal2), 37.383 (TopMetal1) aF/µm | the kit's Magic extraction rules |
| TopMetal2 sidewall coupling | 227.323 aF/µm / (s + 1.893 µm) | the kit's Magic extraction rules |
| TopMetal2 over TopMetal1 | 13 aF/µm², fringe 44.735 + 33.071 aF/µm | section 2.17 (CATOPMET2), fringe from the Magic rules |
| width, space, via rules | TM2.a and TM2.b 2.0 µm, TM1.b 1.64 µm, TV2.a to TV2.d 0.9, 1.06, 0.5 and 0.5 µm, 5 nm grid | SG13G2 Layout Rules, sections 3.1, 5.22, 5.24 and 5.25 |

The kit's figures agree with the published ones for TopMetal2 (3.0 µm, about 11 mΩ/sq) and TopMetal1 (2.0 µm, about 18 mΩ/sq). Sheet resistance is held at its typical value at every corner, as the kit's own parasitic resistor does (res_rpara is 1 in every corner library). The highest sheet resistance of section 2.13 is shown under Uncertainty.

## The [N, W] study

We repeated the study of Ghorbel et al., section 3.2.1, over L from 1 to 16 nH at 2.44 GHz with four sets: [N_min, W_max], [N_max, W_max], [N_min, W_min] and [N_max, W_min]. The paper lists its second set twice, so the fourth is taken as [N_max, W_min]. For TopMetal2 we use N_min = 2, N_max = 5, W_min = 5 µm (the paper's lower bound) and W_max = 15 µm, at S = 4 µm, one step under the pick's 5 µm. N_max = 5 is odd, so the generator cannot draw the second and fourth sets, and they stand for comparison only. Each L is reached by the d_out on the 10 nm grid whose current-sheet L meets it. A set that cannot draw a spiral that small says so.

The plot below shows g_L and the SRF of the four sets against L (`gnuplot -e "dir='build/study/inductor'" model/sweep_plot.gp`, gnuplot 6.0.2; the dashed line is the 5.3 GHz of spiral_srf), from `tclsh model/sweep.tcl` run on 2026-12-23. The table of each set (L, Greenhouse L, Q_L, g_L, R_p, SRF, area and the tank capacitance at 2.53 GHz, for every L) is written by the same script to build/study/inductor/study.md on every `make`, and is not repeated here.

![g_L and SRF of the four sets](inductor-sweep.png)

## The choice

The choice scans 5758 candidates: N from 2 to 7, W from 5 to 15 µm in 1 µm steps, S from 2 to 5 µm and d_out on a 5 µm grid, from the smallest drawable up to the area limit. A candidate passes only if:

- its SRF is at least 5.3 GHz × √1.1 = 5.56 GHz, so that spiral_srf (2.1 × 2.53 GHz = 5.3 GHz) still holds at 1.1 L
- its bounding box is under 0.15 mm²
- the external tank capacitance at 2.53 GHz is at least 0.19 pF (the bank at code 0, about 130 fF, with about 60 fF of core, varactor and wiring)

Among those we take the least g_L at 2.44 GHz and 125 °C, of even N only. The spiral generator refuses odd N, because the kit's LVS deck cannot measure d when the centre tap leaves on the far side (Primitives datasheet, section Spiral). The sweep still evaluates odd N, and the best of each odd N is marked as not drawn in the table below, for comparison only. Figures are from `tclsh model/sweep.tcl`, run on 2026-12-23 (build/study/inductor/figures.txt).

| Best with | N | W (µm) | S (µm) | d_out (µm) | L (nH) | Q_L 125 °C | g_L 125 °C (mS) | R_p −40 °C (Ω) | SRF (GHz) | area (mm²) | C tank 2.53 GHz (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| N = 2 | 2 | 15 | 2 | 365 | 2.84 | 9.62 | 2.350 | 628 | 19.45 | 0.148 | 1360 |
| N = 3, not drawn | 3 | 15 | 2 | 365 | 5.16 | 11.46 | 1.044 | 1300 | 10.48 | 0.148 | 719 |
| N = 4 | 4 | 12 | 2 | 365 | 8.65 | 10.40 | 0.633 | 1955 | 6.80 | 0.148 | 392 |
| N = 5, not drawn | 5 | 14 | 2 | 360 | 10.09 | 11.06 | 0.474 | 2372 | 5.58 | 0.144 | 310 |
| N = 6 | 6 | 10 | 5 | 360 | 13.45 | 8.83 | 0.447 | 2471 | 5.60 | 0.144 | 232 |
| N = 7, not drawn | 7 | 7 | 5 | 305 | 14.17 | 6.70 | 0.564 | 2181 | 5.67 | 0.106 | 221 |
| S = 2 | 6 | 10 | 2 | 290 | 10.61 | 9.01 | 0.556 | 2221 | 5.64 | 0.096 | 296 |
| S = 3 | 6 | 10 | 3 | 315 | 11.68 | 9.00 | 0.506 | 2343 | 5.64 | 0.112 | 269 |
| S = 4 | 6 | 10 | 4 | 340 | 12.74 | 8.91 | 0.466 | 2440 | 5.57 | 0.130 | 245 |
| SRF 5.3 GHz at nominal L | 6 | 11 | 4 | 355 | 12.95 | 9.27 | 0.433 | 2528 | 5.38 | 0.141 | 236 |

The S rows are the best drawable spirals of each S, and the best of S = 5 µm is the pick. The last row is the pick under the bare rule, SRF ≥ 5.3 GHz at the model's L, for comparison. It is N = 6, W = 11 µm, S = 4 µm, d_out = 355 µm, our first pick (see Uncertainty). The optimum is fairly flat. The best at S = 4 µm loses 4% in g_L, but at S = 3 and 2 µm the turn capacitance holds six turns to a smaller d_out, and they lose 13% and 24%. Five turns would lose only 6% but cannot be drawn, and seven turns lose 26%. Up to four turns the area binds, and from five the SRF rule binds first.

The pick is N = 6, W = 10 µm, S = 5 µm, d_out = 360 µm (d_in = 190 µm). Its figures at 2.44 GHz:

| Figure | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| L, current sheet | 13.45 nH | 13.45 nH | 13.45 nH |
| L_eff of the complete network | 16.66 nH | 16.56 nH | 16.53 nH |
| R_s of the winding | 10.84 Ω | 13.32 Ω | 16.79 Ω |
| R of the series equivalent | 26.41 Ω | 26.15 Ω | 28.71 Ω |
| Q_L | 9.67 | 9.71 | 8.83 |
| R_p | 2471 Ω | 2466 Ω | 2237 Ω |
| g_L | 0.405 mS | 0.405 mS | 0.447 mS |

| Figure | Value |
|---|---|
| L by Greenhouse | 13.11 nH (2.6% under the current sheet) |
| coupling of the two halves | 0.776 |
| SRF | 5.60 GHz |
| SRF, single-ended (LB grounded, LC open) | 4.93 GHz |
| bounding box | 380 × 380 µm, 0.144 mm² |
| own capacitance at 27 °C | 60.9 fF, of which 54.1 fF is between turns and at cross-unders |
| oxide capacitance | 457.2 fF |
| external tank capacitance at 2.34 and 2.53 GHz | 281 fF and 232 fF |
| R_s(125 °C) / R_s(27 °C) | 1.261 at 2.44 GHz, 1.371 at DC |

The R of the series equivalent comes from `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360 -temp T` at T = −40, 27 and 125, run on 2026-12-23. The R_s ratio and the winding-alone R_p below come from `inductor::winding` and `inductor::figures` on the same geometry, sourced in tclsh on the same date.

R_p at ff_cold (−40 °C) is 2.47 kΩ, so the pick reaches the R3 aim of 1.7 kΩ or more. It still does so at the highest sheet resistance and at 0.9 L (below). The feasibility sweep assumed Q = 10 at 12 nH, that is R_p = 1.84 kΩ at 27 °C, and the pick is 34% better. Note that at −40 °C the substrate takes back most of what the metal gains. Without the substrate the winding alone would give R_p = 3.92 kΩ there, because the cold substrate conducts better.

## Uncertainty

Published comparisons of these formulas with EM solvers on SG13G2 coils differ by up to 15% in L. Greenhouse and the current sheet differ by 2 to 9% here (tests below). The skin model leaves out current crowding in the inner turns, which makes R_s a low estimate for wide turns. The substrate rests on a textbook temperature exponent and a spreading estimate. With L at ±10% of the model (same run):

| Figure | 0.9 L | L | 1.1 L |
|---|---|---|---|
| SRF | 5.90 GHz | 5.60 GHz | 5.34 GHz |
| external tank capacitance at 2.53 GHz | 265 fF | 232 fF | 206 fF |
| external tank capacitance at 2.34 GHz | 319 fF | 281 fF | 251 fF |
| R_p at −40 °C | 2151 Ω | 2471 Ω | 2776 Ω |
| R_p at 125 °C | 1851 Ω | 2237 Ω | 2646 Ω |

The SRF rule is held at 1.1 L, the top of this band, because the formulas can be up to 15% off EM in L on SG13G2 coils (above) and SRF goes as 1/√L. The sweep therefore asks for 5.3 GHz × √1.1 = 5.56 GHz at the model's L. The pick has 5.60 GHz and keeps 5.34 GHz at 1.1 L, while the tuning range and R_p still hold across the band. Under the bare rule (5.3 GHz at the model's L) the sweep would take the first pick, the last row of the table above. It would have bought 3% less g_L (0.433 against 0.447 mS at 125 °C), but its SRF of 5.38 GHz falls to 5.13 GHz at 1.1 L, under spiral_srf. We ran that figure on 2026-12-23 in tclsh with model/sweep.tcl sourced, scaling L in the model by 1.1 and calling `inductor::srf` at 27 °C, as the sweep does for the pick. Note that the rule covers 10% of L and not the whole 15% of the published spread: at 1.15 L the pick's SRF is 5.22 GHz, and at −40 °C its SRF is 5.58 GHz at L and 5.32 GHz at 1.1 L (same kind of run), so the margin is thinnest cold.

The other sensitivities, at L:

| Case | R_p −40 °C | R_p 125 °C |
|---|---|---|
| highest sheet resistance of section 2.13 (14.5 and 21 mΩ/sq) | 2196 Ω | 1879 Ω |
| substrate resistivity held at 50 Ω cm | 2889 Ω | 2045 Ω |
| substrate at 37.5 Ω cm | 2262 Ω | 2157 Ω |
| substrate at 62.5 Ω cm | 2641 Ω | 2289 Ω |

The sheet resistance row is from the sweep. The command line of model/inductor.tcl has no option for the substrate, so those rows were run on 2026-12-23 by sourcing model/inductor.tcl in tclsh and setting `inductor::rho_sub_exponent` to 0, or `inductor::rho_sub` to 0.375 and 0.625 Ω m, before `inductor::build` and `inductor::figures`.

## Subcircuit

`inductor::subcircuit` writes `.subckt inductor3 LA LC LB B w= s= d= nr_r=`. It has the kit symbol's pins in its order and the four parameters declared with the drawn values. The element values belong to the spiral that they were written for. The sweep writes the pick's subcircuit to build/study/inductor/inductor3.spice.

The shunt path of the spiral is the oxide capacitance in series with the substrate, from the metal to B. Magic already reports the oxide capacitance to substrate, and no passive branch beside a grounded capacitor can stand for a network in series with it. We therefore split the model at that capacitance. The subcircuit holds the winding and the capacitance between turns, and nothing inside it connects to B. Our extraction (layout/extract.tcl) holds the whole shunt path.

| Part | Written by | Contents |
|---|---|---|
| winding | `inductor::subcircuit` | LA to LC and LC to LB, each L/(2(1 + k)) coupled by k, then a three-section skin ladder per metal (corners 0.8, 2.5 and 8 GHz) and the TopVia2 resistance |
| turns and cross-unders | `inductor::subcircuit` | one capacitor from LA to LB |
| oxide capacitance | layout/extract.tcl | Magic's capacitance of the spiral to substrate, split over LA, LC and LB, each share from its lead to a node of its own |
| substrate | layout/extract.tcl, lines from `inductor::substrate_spice` | R_sub/share in parallel with C_sub × share, from each of those nodes to the substrate |

Every resistor of the winding uses a resistor model with tnom = 27 and the TC1 of its metal. Each ladder is matched at 2.44 GHz divided by its resistance change at −40, 27 and 125 °C. Since all its resistors share one coefficient, that makes it exact at 2.44 GHz at all three. The main inductors carry a small coefficient that cancels the ladders' own reactance change, so the 2.44 GHz inductance stays at L.

The shares 0.171, 0.659 and 0.171 are the differential shares for a voltage linear along the winding. With R_sub divided and C_sub multiplied by the same share, each share is the complete shunt path scaled, so the split reproduces the model's network at every frequency. `inductor::substrate` returns the network of a spiral, and the subcircuit's header states the shares and the network for the spiral that it was written for. The substrate resistors carry tc1 and tc2, fitted to the T^2.2 resistivity at −40, 27 and 125 °C, as instance parameters. They take effect from the circuit's TNOM, which is 27 °C because neither the kit nor signoff sets it. For the pick (build/extract/spiral.spice, from `make all` on 2026-12-23):

| Lead | Share | Oxide, Magic (fF) | R_sub/share at 27 °C (Ω) | C_sub × share (fF) |
|---|---|---|---|---|
| LA | 0.1706 | 77.27 | 3963 | 13.29 |
| LC | 0.6587 | 298.30 | 1026 | 51.32 |
| LB | 0.1706 | 77.27 | 3963 | 13.29 |

The substrate coefficients are tc1 = 7.351e-3 and tc2 = 1.474e-5. Magic gives the spiral 452.8 fF of its own, against 457.2 fF in the model, and the leads outside IND add 3.9 fF straight to substrate. signoff counts every capacitor between two different nodes, so its wiring figure for the spiral (534.7 fF) includes the 77.9 fF of C_sub as well. It also treats the substrate resistors as shorts when it compares with the schematic, so the new nodes read as the substrate.

Against the complete network, the subcircuit with the split oxide capacitance and the substrate network differs only through the skin ladders. `inductor::branch_error` evaluates it with every coefficient as ngspice applies it (same sweep run):

| Temperature | 2.00 GHz Q, L | 2.34 GHz Q, L | 2.53 GHz Q, L | 3.00 GHz Q, L |
|---|---|---|---|---|
| −40 °C | +0.12%, +0.38% | +0.02%, +0.08% | −0.02%, −0.07% | −0.08%, −0.44% |
| 27 °C | +0.16%, +0.47% | +0.01%, +0.10% | −0.01%, −0.08% | +0.02%, −0.51% |
| 125 °C | +0.77%, +0.63% | +0.11%, +0.13% | −0.07%, −0.11% | −0.18%, −0.66% |

At 2.44 GHz the error is zero at all three temperatures. We also ran this network once in ngspice on 2026-12-23, as a scratch deck of the pick's subcircuit with the model's oxide capacitance and substrate network. Its SRF is 5.635 GHz against the model's 5.598 GHz (+0.65%), also from the ladders.

The spiral bench runs on our extraction with the subcircuit attached. From `signoff run signoff/primitives.toml --only pex,spec`, run on 2026-12-23 (build/signoff/primitives/spec/values.csv):

| Corner | Temperature | SRF | L error | Q error | SRF error |
|---|---|---|---|---|---|
| tt, fs, sf | 27 °C | 5.602 GHz | +0.27% | −0.20% | +0.07% |
| ss_hot | 125 °C | 5.614 GHz | +0.27% | −0.25% | +0.19% |
| ff_cold | −40 °C | 5.581 GHz | +0.28% | −0.12% | +0.02% |

The errors are against the model's own figures for the complete network. spiral_srf (at least 5.3 GHz) holds at every corner. The L and Q errors come from the 3.9 fF of the leads outside IND, which the model does not hold. In the scratch deck above at 27 °C, Magic's 452.8 fF in place of the model's oxide capacitance gives the model's L and Q_L at 2.44 GHz within 0.1%, and adding the lead capacitors gives the bench's figures. The lead capacitance lowers the SRF by 0.6%, about as much as the ladders raise it.

## Checks run once

These were run once on 2026-12-23 and are not kept in the repository.

- Magic (`extract all`, `ext2spice`) on the polygons of five spirals, the first pick among them, gave an oxide capacitance within 3.2% of the model (461.8 fF against 463.7 fF for the first pick). Before the model followed Magic's unshielded 45-degree edges, N = 6, W = 10 µm, S = 5 µm, d_out = 365 µm read 355 fF in the model against Magic's 464 fF.
- The kit's KLayout DRC (`run_drc.py`, tables topmetal1, topvia2 and topmetal2, with the grid and angle checks) on five geometries, the first pick among them, found no violation. With the chamfers removed it failed on TopMetal2.

Both checks were run before the SRF rule moved to 1.1 L. The present pick is drawn by layout/spiral.tcl on every CI run, where `signoff run signoff/primitives.toml` finds it clean in the kit's DRC and LVS, and our extraction gives 452.8 fF of oxide capacitance inside IND against the model's 457.2 fF (commit bfdb608, doc/primitives.md).

## Tests

tests/inductor.test runs in under a second and covers the following:

- the current-sheet L of N = 3, W = 10 µm, S = 2 µm, d_out = 300 µm against a worked hand value of 4.6495 nH, within 1%
- Greenhouse against the current sheet for a small (0.94 against 1.03 nH), the first pick (12.64 against 12.95 nH) and a large spiral (10.32 against 10.84 nH), within 10%, and a doubled value of either failing
- R_s(125 °C)/R_s(27 °C) at DC against the coefficients, and of TopMetal2 at 2.44 GHz against a worked skin-depth value of 1.25428
- Eqs. 7 to 10 at one point against hand values, and the figures of the first pick against the same equations
- the subcircuit written for the first pick, in ngspice (build/tests/inductor_spice), with the split oxide capacitance and the substrate network under each share as the extraction writes them, against the model's L_eff and Q_L at 2.44 GHz and its SRF, at 27 and 125 °C, within 2%. A subcircuit with a matched substrate branch beside oxide capacitance straight to ground, as we had before, reads an SRF 14% low there (run once on 2026-12-23).
- the differential and single-ended SRF of the pick against hand values of 5.612 and 4.963 GHz (model 5.598 and 4.926 GHz), within 10%, with the capacitance built from the model's parts: the turns and cross-unders, plus the oxide share in series with the substrate share (C_sub, with R_sub and R_s left out). A factor of 2 in C moves the SRF by 41%, and the same model with every capacitance doubled fails.
- the choice between two passing candidates in both orders, and against one just under the SRF rule, one just under the SRF rule at 1.1 L (5.55 GHz, which passes the bare rule), one over the area and one short of the tuning range, with nothing passing, and with an odd N of less g_L before and after the even ones, which must not be taken. A candidate with no N, an N that is not a whole number or a g_L or SRF that is missing or not a number must be refused (tests/cases/inductor_choice.tcl).
- the geometry refusals in tests/cases/inductor_bad_geometry.tcl, and the grid, angle and LVS sizes of the first pick
- the command line with and without `-leads none` on the coils of tests/cases/inductor_leads.tcl: an odd N and a turn too wide for the lead landing are refused by default and evaluated without leads, a crossing just past the inner turn is refused by both, and a garbled `-leads` is refused. The pick without leads keeps its L and lies within 10% of the full model in R_s, Q_L, oxide capacitance and both SRFs.

## Running it

| Command | Output | Time |
|---|---|---|
| `tclsh model/sweep.tcl` | build/study/inductor/study.md, figures.txt (`name = value`) and inductor3.spice | 52 s on one core |
| `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360 -temp 125` | the figures of one spiral | under 0.1 s |
| `tclsh tests/inductor.test` | pass and fail lines | under 1 s |

Every figure above comes from the first command, run from the repository root on 2026-12-23, except those whose run is named beside them and those marked as run once.
