# Inductor

The tank inductor is a symmetric octagonal spiral on TopMetal2 with TopMetal1 cross-unders and a centre tap, drawn from four numbers: the number of turns N, the turn width W, the spacing S and the outer diameter d_out across the flats. We chose it from a model rather than a field solver, since none is installed. The pick is N = 6, W = 10 µm, S = 5 µm and d_out = 360 µm. That is 13.45 nH with R_p = 2.24 kΩ at 2.44 GHz and 125 °C, and 2.47 kΩ at −40 °C. Its SRF is 5.60 GHz, so it meets the SRF rule at 1.1 L (5.34 GHz) inside 0.144 mm² of bounding box.

## Geometry

layout/spiral_geometry.tcl holds the geometry as pure Tcl, so that the spiral generator can source it in Magic and the model in tclsh. `spiral::geometry N W S d_out` returns the polygons (TopMetal2 and TopMetal1), the TopVia2 cuts, the IND octagon, the pin boxes, the centreline path from LA to LB and the sizes that the kit's LVS deck measures.

The innermost turn carries LA and LB, and the outermost carries LC, as in the kit's own inductor3. LA and LB leave the inner turn at the bottom on TopMetal1, under the outer turns and clear of the bottom cross-overs. LC leaves the outer turn on TopMetal2, at the bottom for even N and at the top for odd N. Each turn swaps sides with the next at a cross-over, and the cross-overs alternate between the top and the bottom, starting at the top between the two innermost turns. The TopMetal2 bridge runs from the inner turn on the left to the outer turn on the right, and the TopMetal1 cross-under takes the other path, with a TopVia2 array at each landing. The two TopMetal2 corners facing each bridge are chamfered by s(√2 − 1), so that the facing space is S and not S/√2.

Every vertex is an integer number of nm on the 5 nm grid, and every diagonal has |dx| = |dy|. Each octagon edge is the flat |x| = H and the diagonal |x| + |y| = K. K is rounded inward on the outer edge of metal and outward on its inner edge, so that no diagonal width or space falls below its drawn value. The procedure checks every polygon before it returns, and it refuses a turn count, width, spacing or grid that the kit's rules or the landings cannot take, with a message that names the value. The wide landings and the leads that must clear the bottom cross-overs set the smallest d_out.

| Pin | Layer at the IND edge | Turn |
|---|---|---|
| LA | TopMetal1 | innermost, left lead |
| LC | TopMetal2 | outermost, centre tap |
| LB | TopMetal1 | innermost, right lead |

The deck reads nr_r as the number of separate TopMetal2 pieces inside IND, which is N for this topology, and d as d_out − 2NW − 2(N − 1)S. The IND octagon is 10 µm outside the outer turn, and the area figures below are its bounding box, (d_out + 20 µm)². The pick's S = 5 µm meets the 5 µm of TM2.bR for lines over 5 µm wide. The sweep also takes S of 2 to 4 µm, because that rule is not checked inside IND (SG13G2 Layout Rules, sections 5.25 and 6.12).

## Model

model/inductor.tcl builds the model of one spiral from the same geometry. It contains:

- L by the current-sheet expression for octagons (Mohan et al., *Simple Accurate Expressions for Planar Spiral Inductances*, c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19). A Greenhouse sum over the centreline segments gives a second, independent value. Parallel segments use the closed form with the geometric mean distance, segments at 45 degrees use Neumann's integral, and those at 90 degrees have no mutual. Greenhouse also gives the coupling k of the two halves.
- R_s of each metal with skin effect after Yue and Wong (*Physical Modeling of Spiral Inductors on Silicon*), where the current fills δ(1 − e^(−t/δ)), plus the TopVia2 arrays. Every part carries its own TC1 from tnom = 27 °C, so δ moves with temperature as well.
- The voltage along the winding, taken as proportional to path length (−1 at LA, 0 at LC, +1 at LB). It weights every capacitance in differential mode.
- The capacitance between turns, from the TopMetal2 sidewall rule over every pair of parallel segments one pitch apart. The cross-unders and leads add TopMetal2 over TopMetal1 at each crossing.
- The oxide capacitance to substrate, with the area term from the layer heights and the perimeter term from Magic's rules. Magic keeps (2/π) atan(s/15.5 µm) of the perimeter term on a horizontal or vertical edge facing other metal at s, and all of it on a 45-degree edge. The model follows that, because the extraction holds Magic's figure.
- The substrate, as the spreading resistance ρ/(4a) of a disc with the area of the outer octagon, with C_sub = ε_Si ρ / R_sub from the same field. It sits in series with the oxide capacitance, from the spiral to B.

Q_L, R_p and g_L come from the series equivalent Z = R + jωL_eff of the complete differential network (LA to LB, LC open, B grounded): Q_L = ωL_eff/R (Eq. 10), R_p = Q_L² R (Eq. 9) and g_L = 1/R_p (Eq. 8). Once R_p is defined by Eq. 9, the second term of Eq. 8, R_s/(ωL)², equals 1/R_p, so the paper's sum would count the series loss twice. We take g_L as the whole parallel loss, which is what the tank sees. Note that Q_L includes the rise of L_eff towards self-resonance. In the architecture's terms (R_p = Q ωL at 13.45 nH) the pick has a tank Q of 10.8 at 125 °C. The SRF is the first frequency where the differential reactance changes sign, and the sweep takes the lower of its values at 27 and 125 °C.

Published EM figures often give the single-ended SRF instead, with the coil driven at LA, LB grounded and LC open. The model gives it from the same network, in which only the share of the shunt path changes. For the pick the single-ended SRF is 4.93 GHz against 5.60 GHz differential. With `-leads none` the model evaluates the winding alone, without the leads to LA, LB and LC and with short crossings, so that it can be set against published coils that our generator cannot draw. On the pick the winding alone reads 6.2% more Q_L and a 3.8% higher SRF than the full model (notes of tests/inductor.test, tests/run on commit 4b9a4e3).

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

Sheet resistance is held at its typical value at every corner, as the kit's own parasitic resistor does (res_rpara is 1 in every corner library). The highest sheet resistance of section 2.13 is shown under Uncertainty.

## The [N, W] study

We repeated the study of Ghorbel et al., section 3.2.1, over L from 1 to 16 nH at 2.44 GHz with four sets: [N_min, W_max], [N_max, W_max], [N_min, W_min] and [N_max, W_min]. The paper lists its second set twice, so the fourth is taken as [N_max, W_min]. For TopMetal2 we use N_min = 2, N_max = 5, W_min = 5 µm (the paper's lower bound) and W_max = 15 µm, at S = 4 µm. N_max = 5 is odd, so the generator cannot draw the second and fourth sets, and they stand for comparison only. The tables of each set are written by `tclsh model/sweep.tcl` to build/study/inductor/study.md on every `make`.

The plot shows g_L and the SRF of the four sets against L, with the dashed line at spiral_srf. It was drawn by `gnuplot -e "dir='build/study/inductor'" model/sweep_plot.gp` (gnuplot 6.0.2) from `tclsh model/sweep.tcl` run on 2026-12-23.

![g_L and SRF of the four sets](inductor-sweep.png)

## The choice

The choice scans 5758 candidates: N from 2 to 7, W from 5 to 15 µm in 1 µm steps, S from 2 to 5 µm and d_out on a 5 µm grid, from the smallest drawable up to the area limit. A candidate passes only if:

- its SRF is at least 5.3 GHz × √1.1 = 5.56 GHz, so that spiral_srf still holds at 1.1 L
- its bounding box is under 0.15 mm²
- the external tank capacitance at 2.53 GHz is at least 0.19 pF (the bank at code 0, about 130 fF, with about 60 fF of core, varactor and wiring)

Among those we take the least g_L at 2.44 GHz and 125 °C, of even N only. The spiral generator refuses odd N, because the kit's LVS deck cannot measure d when the centre tap leaves on the far side (Primitives datasheet, section Spiral). The sweep still evaluates odd N, and the best of each odd N is marked as not drawn below, for comparison only. The figures are from `tclsh model/sweep.tcl` run on 2026-12-23 (build/study/inductor/figures.txt).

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

The S rows are the best drawable spirals of each S, and the best of S = 5 µm is the pick. The last row is the pick under the bare rule, SRF ≥ 5.3 GHz at the model's L. It is N = 6, W = 11 µm, S = 4 µm, d_out = 355 µm, our first pick (see Uncertainty). The optimum is fairly flat. The best at S = 4 µm loses 4% in g_L, but at S = 3 and 2 µm the turn capacitance holds six turns to a smaller d_out, and they lose 13% and 24%. Five turns would lose only 6% but cannot be drawn, and seven turns lose 26%. Up to four turns the area binds, and from five the SRF rule binds first.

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

R_p at ff_cold (−40 °C) is 2.47 kΩ, so the pick reaches the R3 aim of 1.7 kΩ or more, and it still does so at the highest sheet resistance and at 0.9 L (below). The feasibility sweep assumed Q = 10 at 12 nH, that is R_p = 1.84 kΩ at 27 °C, and the pick is 34% better. Note that at −40 °C the substrate takes back most of what the metal gains. Without the substrate the winding alone would give R_p = 3.92 kΩ there, because the cold substrate conducts better.

## Uncertainty

Published comparisons of these formulas with EM solvers on SG13G2 coils differ by up to 15% in L. Greenhouse and the current sheet differ by 2 to 9% here (tests/inductor.test). The skin model leaves out current crowding in the inner turns, which makes R_s a low estimate for wide turns. The substrate rests on a textbook temperature exponent and a spreading estimate. With L at ±10% of the model (same run as The choice):

| Figure | 0.9 L | L | 1.1 L |
|---|---|---|---|
| SRF | 5.90 GHz | 5.60 GHz | 5.34 GHz |
| external tank capacitance at 2.53 GHz | 265 fF | 232 fF | 206 fF |
| external tank capacitance at 2.34 GHz | 319 fF | 281 fF | 251 fF |
| R_p at −40 °C | 2151 Ω | 2471 Ω | 2776 Ω |
| R_p at 125 °C | 1851 Ω | 2237 Ω | 2646 Ω |

The SRF rule is held at 1.1 L, the top of this band, because the formulas can be up to 15% off EM in L and SRF goes as 1/√L. The sweep therefore asks for 5.3 GHz × √1.1 = 5.56 GHz at the model's L. The pick has 5.60 GHz and keeps 5.34 GHz at 1.1 L, while the tuning range and R_p still hold across the band. Under the bare rule the sweep would take the first pick, the last row of the table above. It would have bought 3% less g_L (0.433 against 0.447 mS at 125 °C), but its SRF of 5.38 GHz falls to 5.13 GHz at 1.1 L, under spiral_srf. We ran that figure on 2026-12-23 in tclsh with model/sweep.tcl sourced, scaling L in the model by 1.1 and calling `inductor::srf` at 27 °C, as the sweep does for the pick.

Note that the rule covers 10% of L and not the whole 15% of the published spread. At 1.15 L the pick's SRF is 5.22 GHz, and at −40 °C its SRF is 5.58 GHz at L and 5.32 GHz at 1.1 L (same kind of run), so the margin is thinnest cold. On the extracted spiral at −40 °C the rule misses at 1.1 L by 33 kHz (Sizing, section How the other checks are taken).

The other sensitivities, at L:

| Case | R_p −40 °C | R_p 125 °C |
|---|---|---|
| highest sheet resistance of section 2.13 (14.5 and 21 mΩ/sq) | 2196 Ω | 1879 Ω |
| substrate resistivity held at 50 Ω cm | 2889 Ω | 2045 Ω |
| substrate at 37.5 Ω cm | 2262 Ω | 2157 Ω |
| substrate at 62.5 Ω cm | 2641 Ω | 2289 Ω |

The sheet resistance row is from the sweep. The command line of model/inductor.tcl has no option for the substrate, so those rows were run on 2026-12-23 by sourcing model/inductor.tcl in tclsh and setting `inductor::rho_sub_exponent` to 0, or `inductor::rho_sub` to 0.375 and 0.625 Ω m, before `inductor::build` and `inductor::figures`.

The lumped model's capacitance comes from formulas alone, and the second calculation from a segmented netlist of the drawn winding has not been built yet (signoff/pending, plan:study:spiral_segmented).

## Subcircuit

`inductor::subcircuit` writes `.subckt inductor3 LA LC LB B w= s= d= nr_r=`, with the kit symbol's pins in its order and the four parameters declared with the drawn values. The sweep writes the pick's subcircuit to build/study/inductor/inductor3.spice.

The shunt path of the spiral is the oxide capacitance in series with the substrate, from the metal to B. Magic already reports the oxide capacitance to substrate, and no passive branch beside a grounded capacitor can stand for a network in series with it. We therefore split the model at that capacitance. The subcircuit holds the winding and the capacitance between turns, and nothing inside it connects to B. Our extraction (layout/extract.tcl) holds the whole shunt path.

| Part | Written by | Contents |
|---|---|---|
| winding | `inductor::subcircuit` | LA to LC and LC to LB, each L/(2(1 + k)) coupled by k, then a three-section skin ladder per metal (corners 0.8, 2.5 and 8 GHz) and the TopVia2 resistance |
| turns and cross-unders | `inductor::subcircuit` | one capacitor from LA to LB |
| oxide capacitance | layout/extract.tcl | Magic's capacitance of the spiral to substrate, split over LA, LC and LB, each share from its lead to a node of its own |
| substrate | layout/extract.tcl, lines from `inductor::substrate_spice` | R_sub/share in parallel with C_sub × share, from each of those nodes to the substrate |

Every resistor of the winding uses a resistor model with tnom = 27 and the TC1 of its metal. Each ladder is matched at 2.44 GHz divided by its resistance change at −40, 27 and 125 °C, which makes it exact at 2.44 GHz at all three, because all its resistors share one coefficient. The main inductors carry a small coefficient that cancels the ladders' own reactance change, so the 2.44 GHz inductance stays at L. The substrate resistors carry tc1 and tc2 fitted to the T^2.2 resistivity, and they take effect from the circuit's TNOM, which is 27 °C because neither the kit nor signoff sets it.

The shares 0.171, 0.659 and 0.171 are the differential shares for a voltage linear along the winding. With R_sub divided and C_sub multiplied by the same share, each share is the complete shunt path scaled, so the split reproduces the model's network at every frequency. Against the complete network, the subcircuit differs only through the skin ladders. `inductor::branch_error` puts that at under 0.8% in Q and L from 2.0 to 3.0 GHz at −40, 27 and 125 °C, and at zero at 2.44 GHz (sweep run of 2026-12-23). A scratch deck of the pick's subcircuit with the model's shunt network ran once in ngspice on 2026-12-23 and gave an SRF of 5.635 GHz against the model's 5.598 GHz (+0.65%), also from the ladders.

The spiral bench runs on our extraction with the subcircuit attached, and its figures against the model stand in the Primitives datasheet, section Spiral. They differ from the model through the capacitance of the leads outside IND, which the model does not hold.

## Checks

tests/inductor.test runs in under a second on every test run. It holds the current-sheet L against a worked hand value, Greenhouse against the current sheet, the skin and temperature terms, Eqs. 7 to 10, the subcircuit in ngspice against the model's L_eff, Q_L and SRF at 27 and 125 °C, the SRF of the pick against a hand value, and the choice and the geometry refusals on the cases in tests/cases/inductor_*.tcl. The bands are tight enough that a doubled L, capacitance or noise term fails them.

Two checks were run once on 2026-12-23 and are not kept. Magic (`extract all`, `ext2spice`) on the polygons of five spirals, the first pick among them, gave an oxide capacitance within 3.2% of the model. The kit's KLayout DRC (`run_drc.py`, tables topmetal1, topvia2 and topmetal2, with the grid and angle checks) on five geometries found no violation, and with the chamfers removed it failed on TopMetal2. Both ran before the SRF rule moved to 1.1 L. The present pick is drawn by layout/spiral.tcl on every CI run, where `signoff run signoff/primitives.toml` finds it clean in the kit's DRC and LVS.

To rerun the study, `tclsh model/sweep.tcl` from the repository root writes build/study/inductor/study.md, figures.txt (`name = value`) and inductor3.spice in about 52 s on one core. `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360 -temp 125` prints the figures of one spiral, and `-leads none` and `-spice FILE` evaluate the winding alone and write the subcircuit. Every figure above comes from the sweep run of 2026-12-23, except those whose run is named beside them.
