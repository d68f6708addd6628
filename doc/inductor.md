# Inductor

The tank inductor is a symmetric octagonal spiral on TopMetal2 with TopMetal1 cross-unders and a centre tap, drawn from four numbers: the number of turns N, the turn width W, the spacing S and the outer diameter d_out across the flats. We chose it from a model rather than a field solver, since none is installed. The layout draws N = 6, W = 10 µm, S = 5 µm and d_out = 360 µm (sizing/sizes.tcl), the study's first choice. That is 13.45 nH with R_p = 2.24 kΩ at 2.44 GHz and 125 °C, and 2.47 kΩ at −40 °C, inside 0.144 mm² of bounding box.

A segmented netlist of the drawn winding holds 5.8 fF more capacitance than the model did, so the model's inter-turn term now carries it (section Segmented netlist). With it the drawn spiral's SRF is 5.35 GHz, and 5.10 GHz at 1.1 L, so it no longer meets the SRF rule of the study. The study now chooses d_out = 350 µm (12.73 nH, SRF 5.58 GHz). The layout keeps 360 µm until the tank is planned again on the larger capacitance (Sizing, section Levers).

## Geometry

layout/spiral_geometry.tcl holds the geometry as pure Tcl, so that the spiral generator can source it in Magic and the model in tclsh. `spiral::geometry N W S d_out` returns the polygons (TopMetal2 and TopMetal1), the TopVia2 cuts, the IND octagon, the pin boxes, the centreline path from LA to LB and the sizes that the kit's LVS deck measures.

The innermost turn carries LA and LB, and the outermost carries LC, as in the kit's own inductor3. LA and LB leave the inner turn at the bottom on TopMetal1, under the outer turns and clear of the bottom cross-overs. LC leaves the outer turn on TopMetal2, at the bottom for even N and at the top for odd N. Each turn swaps sides with the next at a cross-over, and the cross-overs alternate between the top and the bottom, starting at the top between the two innermost turns. The TopMetal2 bridge runs from the inner turn on the left to the outer turn on the right, and the TopMetal1 cross-under takes the other path, with a TopVia2 array at each landing. The two TopMetal2 corners facing each bridge are chamfered by s(√2 − 1), so that the facing space is S and not S/√2.

Every vertex is an integer number of nm on the 5 nm grid, and every diagonal has |dx| = |dy|. Each octagon edge is the flat |x| = H and the diagonal |x| + |y| = K. K is rounded inward on the outer edge of metal and outward on its inner edge, so that no diagonal width or space falls below its drawn value. The procedure checks every polygon before it returns, and it refuses a turn count, width, spacing or grid that the kit's rules or the landings cannot take, with a message that names the value. The wide landings and the leads that must clear the bottom cross-overs set the smallest d_out.

| Pin | Layer at the IND edge | Turn |
|---|---|---|
| LA | TopMetal1 | innermost, left lead |
| LC | TopMetal2 | outermost, centre tap |
| LB | TopMetal1 | innermost, right lead |

The deck reads nr_r as the number of separate TopMetal2 pieces inside IND, which is N for this topology, and d as d_out − 2NW − 2(N − 1)S. The IND octagon is 10 µm outside the outer turn, and the area figures below are its bounding box, (d_out + 20 µm)². The S = 5 µm of the drawn spiral and of the choice meets the 5 µm of TM2.bR for lines over 5 µm wide. The sweep also takes S of 2 to 4 µm, because that rule is not checked inside IND (SG13G2 Layout Rules, sections 5.25 and 6.12).

## Model

model/inductor.tcl builds the model of one spiral from the same geometry. It contains:

- L by the current-sheet expression for octagons (Mohan et al., *Simple Accurate Expressions for Planar Spiral Inductances*, c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19). A Greenhouse sum over the centreline segments gives a second, independent value. Parallel segments use the closed form with the geometric mean distance, segments at 45 degrees use Neumann's integral, and those at 90 degrees have no mutual. Greenhouse also gives the coupling k of the two halves.
- R_s of each metal with skin effect after Yue and Wong (*Physical Modeling of Spiral Inductors on Silicon*), where the current fills δ(1 − e^(−t/δ)), plus the TopVia2 arrays. Every part carries its own TC1 from tnom = 27 °C, so δ moves with temperature as well.
- The voltage along the winding, taken as proportional to path length (−1 at LA, 0 at LC, +1 at LB). It weights every capacitance in differential mode.
- The capacitance between turns, from the TopMetal2 sidewall rule over every pair of parallel segments one pitch apart. The cross-unders and leads add TopMetal2 over TopMetal1 at each crossing. The sum of the two is raised by 10.65%, the share that the segmented netlist of the drawn winding holds above it (section Segmented netlist).
- The oxide capacitance to substrate, with the area term from the layer heights and the perimeter term from Magic's rules. Magic keeps (2/π) atan(s/15.5 µm) of the perimeter term on a horizontal or vertical edge facing other metal at s, and all of it on a 45-degree edge. The model follows that, because the extraction holds Magic's figure.
- The substrate, as the spreading resistance ρ/(4a) of a disc with the area of the outer octagon, with C_sub = ε_Si ρ / R_sub from the same field. It sits in series with the oxide capacitance, from the spiral to B.

Q_L, R_p and g_L come from the series equivalent Z = R + jωL_eff of the complete differential network (LA to LB, LC open, B grounded): Q_L = ωL_eff/R (Eq. 10), R_p = Q_L² R (Eq. 9) and g_L = 1/R_p (Eq. 8). Once R_p is defined by Eq. 9, the second term of Eq. 8, R_s/(ωL)², equals 1/R_p, so the paper's sum would count the series loss twice. We take g_L as the whole parallel loss, which is what the tank sees. Note that Q_L includes the rise of L_eff towards self-resonance. In the architecture's terms (R_p = Q ωL at 13.45 nH) the drawn spiral has a tank Q of 10.8 at 125 °C. The SRF is the first frequency where the differential reactance changes sign, and the sweep takes the lower of its values at 27 and 125 °C.

Published EM figures often give the single-ended SRF instead, with the coil driven at LA, LB grounded and LC open. The model gives it from the same network, in which only the share of the shunt path changes. For the drawn spiral the single-ended SRF is 4.75 GHz against 5.35 GHz differential. With `-leads none` the model evaluates the winding alone, without the leads to LA, LB and LC and with short crossings, so that it can be set against published coils that our generator cannot draw. On the drawn spiral the winding alone reads 6.4% more Q_L and a 3.8% higher SRF than the full model (notes of tests/inductor.test, tests/run on commit cb38c80).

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

The plot shows g_L and the SRF of the four sets against L, with the dashed line at spiral_srf. It was drawn by `gnuplot -e "dir='build/study/inductor'" model/sweep_plot.gp` (gnuplot 6.0.2) from `tclsh model/sweep.tcl` run by `make` on commit cb38c80.

![g_L and SRF of the four sets](inductor-sweep.png)

## The choice

The choice scans 5758 candidates: N from 2 to 7, W from 5 to 15 µm in 1 µm steps, S from 2 to 5 µm and d_out on a 5 µm grid, from the smallest drawable up to the area limit. A candidate passes only if:

- its SRF is at least 5.3 GHz × √1.1 = 5.56 GHz, so that spiral_srf still holds at 1.1 L
- its bounding box is under 0.15 mm²
- the external tank capacitance at 2.53 GHz is at least 0.19 pF (the bank at code 0, about 130 fF, with about 60 fF of core, varactor and wiring)

Among those we take the least g_L at 2.44 GHz and 125 °C, of even N only. The spiral generator refuses odd N, because the kit's LVS deck cannot measure d when the centre tap leaves on the far side (Primitives datasheet, section Spiral). The sweep still evaluates odd N, and the best of each odd N is marked as not drawn below, for comparison only. The figures are from `tclsh model/sweep.tcl` run by `make` on commit cb38c80 (build/study/inductor/study.md and figures.txt).

| Best with | N | W (µm) | S (µm) | d_out (µm) | L (nH) | Q_L 125 °C | g_L 125 °C (mS) | R_p −40 °C (Ω) | SRF (GHz) | area (mm²) | C tank 2.53 GHz (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| N = 2 | 2 | 15 | 2 | 365 | 2.84 | 9.61 | 2.350 | 628 | 18.68 | 0.148 | 1358 |
| N = 3, not drawn | 3 | 15 | 2 | 365 | 5.16 | 11.40 | 1.044 | 1300 | 10.02 | 0.148 | 715 |
| N = 4 | 4 | 12 | 2 | 365 | 8.65 | 10.25 | 0.634 | 1955 | 6.50 | 0.148 | 386 |
| N = 5, not drawn | 5 | 13 | 3 | 365 | 10.46 | 10.48 | 0.486 | 2329 | 5.68 | 0.148 | 301 |
| N = 6 | 6 | 10 | 5 | 350 | 12.73 | 8.73 | 0.477 | 2378 | 5.58 | 0.137 | 245 |
| N = 7, not drawn | 7 | 7 | 5 | 300 | 13.70 | 6.57 | 0.589 | 2115 | 5.56 | 0.102 | 226 |
| S = 2 | 6 | 9 | 2 | 275 | 10.41 | 8.17 | 0.623 | 2062 | 5.58 | 0.087 | 300 |
| S = 3 | 6 | 9 | 3 | 300 | 11.48 | 8.18 | 0.564 | 2192 | 5.58 | 0.102 | 272 |
| S = 4 | 6 | 10 | 4 | 330 | 12.03 | 8.81 | 0.500 | 2336 | 5.57 | 0.123 | 259 |
| SRF 5.3 GHz at nominal L | 6 | 10 | 5 | 360 | 13.45 | 8.63 | 0.447 | 2470 | 5.35 | 0.144 | 227 |

The S rows are the best drawable spirals of each S, and the best of S = 5 µm is the choice, N = 6, W = 10 µm, S = 5 µm, d_out = 350 µm. The last row is the choice under the bare rule, SRF ≥ 5.3 GHz at the model's L, and it is the drawn spiral. The optimum is fairly flat. Against the choice, the drawn spiral would have bought 6% less g_L (0.447 against 0.477 mS at 125 °C) and leaves the tank 18 fF less at 2.53 GHz. The best at S = 4 µm loses 5% in g_L, and at S = 3 and 2 µm the turn capacitance holds six turns to a smaller d_out, so they lose 18% and 31%. Five turns would lose only 2% but cannot be drawn, and seven turns lose 23%. Up to four turns the area binds, and from five the SRF rule binds first.

The sweep writes figures.txt and the subcircuit inductor3.spice for the spiral that sizing/sizes.tcl draws, because sign-off attaches that subcircuit to the drawn spiral. Its own choice stands in study.md and in the `choice_` lines of figures.txt, so that a choice that moves stands beside the drawn spiral until the tank is planned again, and sign-off keeps simulating what is drawn.

The drawn spiral is N = 6, W = 10 µm, S = 5 µm, d_out = 360 µm (d_in = 190 µm). Its figures at 2.44 GHz:

| Figure | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| L, current sheet | 13.45 nH | 13.45 nH | 13.45 nH |
| L_eff of the complete network | 17.04 nH | 16.94 nH | 16.90 nH |
| R_s of the winding | 10.84 Ω | 13.32 Ω | 16.79 Ω |
| R of the series equivalent | 27.64 Ω | 27.36 Ω | 30.04 Ω |
| Q_L | 9.45 | 9.49 | 8.63 |
| R_p | 2470 Ω | 2465 Ω | 2236 Ω |
| g_L | 0.405 mS | 0.406 mS | 0.447 mS |

| Figure | Value |
|---|---|
| L by Greenhouse | 13.11 nH (2.6% under the current sheet) |
| coupling of the two halves | 0.776 |
| SRF | 5.35 GHz |
| SRF, single-ended (LB grounded, LC open) | 4.75 GHz |
| bounding box | 380 × 380 µm, 0.144 mm² |
| own capacitance at 27 °C | 66.6 fF, of which 59.9 fF is between turns and at cross-unders (54.1 fF by formula) |
| oxide capacitance | 457.2 fF |
| external tank capacitance at 2.34 and 2.53 GHz | 276 fF and 227 fF |
| R_s(125 °C) / R_s(27 °C) | 1.261 at 2.44 GHz, 1.371 at DC |

The R of the series equivalent comes from `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360 -temp T` at T = −40, 27 and 125, run on commit cb38c80. The R_s ratio and the winding-alone R_p below come from `inductor::winding` and `inductor::figures` on the same geometry, sourced in tclsh on 2026-12-23. They hold no capacitance, so the raised inter-turn term leaves them as they were.

R_p at ff_cold (−40 °C) is 2.47 kΩ, so the drawn spiral reaches the R3 aim of 1.7 kΩ or more, and it still does so at the highest sheet resistance and at 0.9 L (below). The feasibility sweep assumed Q = 10 at 12 nH, that is R_p = 1.84 kΩ at 27 °C, and the drawn spiral is 34% better. The choice gives 2.38 kΩ at −40 °C. Note that at −40 °C the substrate takes back most of what the metal gains. Without the substrate the winding alone would give R_p = 3.92 kΩ there, because the cold substrate conducts better.

## Uncertainty

Published comparisons of these formulas with EM solvers on SG13G2 coils differ by up to 15% in L. Greenhouse and the current sheet differ by 2 to 9% here (tests/inductor.test). The skin model leaves out current crowding in the inner turns, which makes R_s a low estimate for wide turns. The substrate rests on a textbook temperature exponent and a spreading estimate. With L at ±10% of the model, for the drawn spiral (same run as The choice):

| Figure | 0.9 L | L | 1.1 L |
|---|---|---|---|
| SRF | 5.64 GHz | 5.35 GHz | 5.10 GHz |
| external tank capacitance at 2.53 GHz | 259 fF | 227 fF | 200 fF |
| external tank capacitance at 2.34 GHz | 313 fF | 276 fF | 245 fF |
| R_p at −40 °C | 2150 Ω | 2470 Ω | 2774 Ω |
| R_p at 125 °C | 1850 Ω | 2236 Ω | 2644 Ω |

The SRF rule is held at 1.1 L, the top of this band, because the formulas can be up to 15% off EM in L and SRF goes as 1/√L. The sweep therefore asks for 5.3 GHz × √1.1 = 5.56 GHz at the model's L. With the raised inter-turn term the drawn spiral has 5.35 GHz, and 5.10 GHz at 1.1 L, under spiral_srf, so it fails the rule and the sweep moves to d_out = 350 µm. Under the bare rule, SRF ≥ 5.3 GHz at the model's L, the sweep would keep the drawn spiral.

Sign-off's spiral_srf row takes the extracted drawn spiral with its subcircuit at L, and it now reads 5.330 GHz at ff_cold and 5.349 GHz at tt against its 5.3 GHz, down from 5.58 and 5.60 GHz in the Primitives datasheet, section Spiral (`signoff run signoff/primitives.toml` on commit cb38c80, spec/values.csv).

Note that the rule covers 10% of L and not the whole 15% of the published spread. At 1.15 L the drawn spiral's SRF is 4.98 GHz. The sweep holds the rule at 27 and 125 °C, and the margin is thinnest cold. The choice has 5.57 GHz at −40 °C, and 5.30 GHz at 1.1 L, 9 MHz under 2.1 × 2.53 GHz. We ran these figures on commit cb38c80 in tclsh with model/inductor.tcl sourced, scaling L in the model and calling `inductor::srf`, as the sweep does. On the extracted drawn spiral at −40 °C the rule misses at 1.1 L by 238 MHz (Sizing, section How the other checks are taken).

The other sensitivities, at L:

| Case | R_p −40 °C | R_p 125 °C |
|---|---|---|
| highest sheet resistance of section 2.13 (14.5 and 21 mΩ/sq) | 2194 Ω | 1878 Ω |
| substrate resistivity held at 50 Ω cm | 2888 Ω | 2044 Ω |
| substrate at 37.5 Ω cm | 2261 Ω | 2156 Ω |
| substrate at 62.5 Ω cm | 2640 Ω | 2287 Ω |

The sheet resistance row is from the sweep. The command line of model/inductor.tcl has no option for the substrate, so those rows were run on commit cb38c80 by sourcing model/inductor.tcl in tclsh and setting `inductor::rho_sub_exponent` to 0, or `inductor::rho_sub` to 0.375 and 0.625 Ω m, before `inductor::build` and `inductor::figures`.


## Segmented netlist

The model's capacitance comes from formulas, and the band top rests on it (design review R21). model/segments.tcl therefore makes a second calculation, a segmented netlist of the drawn winding in the manner of ASITIC, and runs it beside the model's own subcircuit. `make segments` runs it for the drawn spiral, for one more spiral of the sweep (N = 4, W = 12 µm, S = 2 µm, d_out = 365 µm, the best of four turns) and for the present choice, in about 17 s. It is not part of `make all`, and tests/segments.test runs the comparison of the drawn spiral on every test run.

### Winding and inductance

Every straight segment of the centreline path from LA to LB is a branch of its own, leads and cross-unders included, and so is the LC lead from the tap vertex to the IND edge. The drawn spiral has 83. Each branch is an inductor, the model's skin ladder of its metal scaled to its squares (the sheet resistance and skin depth of the model), and, where the winding changes layer, the TopVia2 cuts of that landing.

The partial self inductance of a segment is Grover's bar, and every pair of segments has its mutual. Parallel pairs take Grover's closed form, with the geometric mean distance of two strips side by side on one layer, and pairs at 45 degrees take Neumann's integral numerically (analytic along one segment, Gauss-Legendre along the other). Pairs on the two metals take their difference in height. We leave out the pairs at 90 degrees and no others, because dl1 · dl2 is zero along both, so their mutual is exactly zero. That leaves 2604 of the 3403 pairs of the drawn spiral coupled. The matrix must factor by Cholesky, as a partial inductance matrix stores energy for every set of currents, and its sum over the path is the model's Greenhouse value, 13.11 nH.

Each coupled inductor gives back the ladder's reactance at 125 °C and has no temperature coefficient, because ngspice scales every mutual with the inductors it couples. A small uncoupled inductor per segment gives back the rest of the ladder's reactance at −40 and 27 °C. So the 2.44 GHz inductance is the partial inductance at all three temperatures, as the model's halves keep L.

### Capacitance from Magic

Magic gives coupling capacitance only between different nets, so the winding is split into one net per segment for its extraction. model/split.tcl runs in Magic on the spiral's GDS, flattens it and takes out the fill obstructions as layout/extract.tcl does, and extracts it whole. It then splits it:

- Every TopVia2 cut is taken out and both metals are painted back over it, so that each TopMetal1 cross-under and lead is a net of its own.
- Every joint of two segments on one layer is cut by a slit one grid step (5 nm) wide, perpendicular to the segment that runs flat there, from where that line enters the metal to where it leaves.
- The LC lead is cut where it leaves the outer turn, and all three leads are cut at the IND edge, so that their stubs outside IND are pieces of their own.
- Every piece takes its segment's name as a label. Magic attaches no label to some points of its split 45-degree tiles, so a label is tried at points along its piece until getnode finds it there.

A second extraction with coupling (ext2spice with cthresh 0) then gives each piece's capacitance to the substrate and to every other piece. A piece without a label, or two labels on one net, fails the run. The split must leave Magic's total to the substrate as it was, within 0.2%, and on the drawn spiral it holds 457.43 fF against 456.99 fF whole (+0.10%). What Magic gives between two pieces that share a node, the slit faces and the overlap of each landing (176.2 fF), is dropped, because the drawn winding is one piece of metal there. The stubs' own 3.0 fF to the substrate are dropped too, because the extraction of the layout around the spiral holds them, and their coupling to the winding stays on the port's node.

Magic's extraction gives no sidewall coupling between 45-degree edges (the test structures below), and it keeps their whole fringe to the substrate (section Model). Half of an octagon's edge between turns is at 45 degrees, so the netlist applies Magic's own rules for horizontal and vertical edges there by hand. Every pair of parallel diagonal TopMetal2 pieces facing each other within the kit's sidehalo (8 µm) gains 227.323 aF/µm / (s + 1.893 µm) over the length that they overlap, and each gives up the share of its fringe that the neighbour shields, 1 − (2/π) atan(s/15.5 µm) of 31.175 aF/µm. On the drawn spiral that adds 71.0 fF of coupling and takes 107.6 fF from the substrate.

Half of each segment's capacitance to the substrate goes to either end node, and each node reaches B through its own share of the model's substrate network (R_sub divided and C_sub multiplied by the node's share of the oxide capacitance), as the extraction does with its three shares. A coupling between parallel pieces goes half to each pair of nearer ends, and one between crossing pieces a quarter to each pair of ends.

### AC runs

Each network runs three ngspice decks, one thread each and each in its own folder. The differential deck (LC open, B grounded) sweeps 0.5 to 8 GHz in 50 MHz steps, reads the SRF again on 5 MHz steps round it, and takes L_eff and Q at 1, 2.44 and 5 GHz and at 2.44 GHz at −40, 27 and 125 °C. The single-ended deck grounds LB and B for its SRF. The third deck runs the differential network without any capacitance at 2.44 GHz, and the effective capacitance is the difference of the two susceptances over ω, which is how the model states its own capacitance. The lumped model runs the same three decks with its subcircuit, the model's oxide capacitance split over LA, LC and LB and its substrate network, as sign-off simulates it.

### Comparison

Before the correction the segmented netlist held 5.76 fF more than the model on the drawn spiral and 5.05 fF more on the second spiral, past the 3 fF bound, while L_eff at 2.44 GHz and both SRFs stayed inside 10%. The model column is the lumped model with its raised inter-turn term, and the last column the segmented netlist against it.

Drawn spiral, N = 6, W = 10 µm, S = 5 µm, d_out = 360 µm, at 27 °C:

| Figure | Model before the correction | Model | Segmented | Segmented against model |
|---|---|---|---|---|
| L_eff at 1 GHz | 14.26 nH | 14.31 nH | 13.94 nH | −2.6% |
| L_eff at 2.44 GHz | 16.56 nH | 16.94 nH | 16.40 nH | −3.2% |
| L_eff at 5 GHz | 55.6 nH | 73.8 nH | 70.9 nH | −3.9% |
| Q at 1 GHz | 7.56 | 7.54 | 7.43 | −1.5% |
| Q at 2.44 GHz | 9.71 | 9.49 | 9.44 | −0.6% |
| Q at 5 GHz | 2.67 | 1.71 | 1.32 | −23% |
| SRF, differential | 5.635 GHz | 5.379 GHz | 5.300 GHz | −1.5% |
| SRF, single-ended | 4.950 GHz | 4.773 GHz | 4.784 GHz | +0.2% |
| effective capacitance at 2.44 GHz | 60.85 fF | 66.61 fF | 66.61 fF | 0.00 fF |

Second spiral, N = 4, W = 12 µm, S = 2 µm, d_out = 365 µm, at 27 °C:

| Figure | Model before the correction | Model | Segmented | Segmented against model |
|---|---|---|---|---|
| L_eff at 1 GHz | 9.07 nH | 9.09 nH | 8.69 nH | −4.3% |
| L_eff at 2.44 GHz | 9.92 nH | 10.06 nH | 9.54 nH | −5.2% |
| L_eff at 5 GHz | 18.1 nH | 20.3 nH | 18.6 nH | −8.6% |
| Q at 1 GHz | 8.23 | 8.21 | 7.94 | −3.3% |
| Q at 2.44 GHz | 11.98 | 11.80 | 11.62 | −1.6% |
| Q at 5 GHz | 7.54 | 6.70 | 6.58 | −1.8% |
| SRF, differential | 6.855 GHz | 6.542 GHz | 6.557 GHz | +0.2% |
| SRF, single-ended | 6.081 GHz | 5.858 GHz | 5.966 GHz | +1.8% |
| effective capacitance at 2.44 GHz | 64.24 fF | 70.36 fF | 69.29 fF | −1.07 fF |

The choice, N = 6, W = 10 µm, S = 5 µm, d_out = 350 µm, reads 64.58 fF in the model and 64.68 fF segmented (+0.10 fF), 5.618 and 5.523 GHz differential (−1.7%) and 4.985 and 4.988 GHz single-ended.

Drawn spiral at 2.44 GHz over temperature:

| Figure | −40 °C model | −40 °C segmented | 27 °C model | 27 °C segmented | 125 °C model | 125 °C segmented |
|---|---|---|---|---|---|---|
| L_eff | 17.04 nH | 16.52 nH | 16.94 nH | 16.40 nH | 16.90 nH | 16.35 nH |
| Q | 9.45 | 9.55 | 9.49 | 9.44 | 8.63 | 8.53 |
| R_p | 2470 Ω | 2420 Ω | 2465 Ω | 2372 Ω | 2236 Ω | 2138 Ω |

The column before the correction is `make segments` on commit 6dc129f, and every other figure of this section is `make segments` on commit cb38c80 (build/study/segments/*/figures.txt). The segmented netlist reads L_eff 3 to 5% under the model, mostly because its inductance is the partial inductance sum, 2.6% under the current sheet on the drawn spiral and 4.3% on the second, and R_p follows L_eff (R_p = Q ωL_eff), 4.4% low at 125 °C on the drawn spiral. Its differential SRF lies 1.5% under the model's on the drawn spiral and 1.7% on the choice, because the capacitance of a winding grows towards resonance faster than one lumped capacitor. Q at 5 GHz is taken close to the SRF, where both networks fall steeply.

![L_eff and Q of the model and the segmented netlist](inductor-segments.png)

The plot shows L_eff and Q of the model (dashed) and the segmented netlist (solid), LA to LB with LC open, for the drawn and the second spiral. It was drawn by `make segments-plot` (gnuplot 6.0.2) from `make segments` on commit cb38c80.

### Where the capacitance differs

The parts of the difference on the drawn spiral (same run):

| Capacitance across the winding | Value |
|---|---|
| the model's inter-turn term by formula, turns 40.00 fF and cross-unders 14.12 fF | 54.12 fF |
| Magic's couplings of the pieces, weighted by the model's voltage, linear in path length | 56.77 fF |
| the same couplings, weighted by the flux that the path up to each point links | 58.40 fF |
| the model's effective capacitance before the correction | 60.85 fF |
| the segmented netlist's effective capacitance | 66.61 fF |

At the model's own weighting Magic's couplings hold 2.6 fF more than the formula. Its sidewall and crossing terms agree within 0.2 fF (a one-off tally of the same couplings by kind, in tclsh, not kept), and the rest are couplings that the formula does not count, at the corners, between each bridge and the chamfered ends beside it, and between TopMetal1 pieces. Weighting by the linked flux rather than the length adds 1.6 fF, because the voltage along the winding follows the flux and not the length. The last 1.5 fF come from the winding's own inductance between the turns and from the oxide capacitance spread along the winding, which one capacitor across LA and LB and one shunt network cannot hold.

Most of the difference therefore lies in the inter-turn term, and we corrected the model there. The sum of turns and cross-unders is raised by 10.65% (`inductor::turn_excess`), which is what the drawn spiral needs (`turn_excess_needed` in figures.txt, 0.1065). The raised term is the capacitor of the subcircuit, so sign-off simulates the larger capacitance, and it enters every figure of the sweep. We did not carry a separate stated capacitance in the subcircuit, because the cause lies in the term itself, and a capacitance stated for one spiral would leave the other candidates of the sweep at the smaller figure. On the second spiral the raised term puts the model 1.07 fF above the segmented netlist (that spiral needs 8.8%), and on the choice 0.10 fF under it (10.8%), both inside the 3 fF bound.

### Magic's TopMetal2 capacitance by hand

Both calculations share Magic's TopMetal2 area and fringe values and the substrate network (design review R24), so Magic's values are set against the layer stack by hand. model/split.tcl draws test structures on TopMetal2 in Magic: wires 1000 µm long of 10 and 20 µm, for the area and fringe terms, a pair of 10 µm wires 5 µm apart, and the same pair at 45 degrees. By hand, TopMetal2 is 3 µm thick and lies 11.23 µm above the silicon on the layers of section 2.16 of the SG13G2 Process Specification, in oxide of ε_r = 4.111 (CATOPMET2, 13 aF/µm² over the 2.8 µm of TILTM2, section 2.17). The fringe of a 10 µm line is bounded by two closed forms. The thin strip with air right above it (Hammerstad and Jensen's microstrip capacitance with its effective permittivity) gives the least, and the 3 µm line in oxide all round (Yuan and Trick) the most, since the stack has 1.9 µm of passivation (TPASS1 and TPASS2) and then air above TopMetal2.

| Figure | Magic | By hand | Check |
|---|---|---|---|
| area | 3.2333 aF/µm² | 3.2413 aF/µm² | within 1% (−0.25%) |
| fringe of each edge | 31.17 aF/µm | 20.91 to 38.00 aF/µm | inside |
| sidewall, 5 µm apart | 32.99 aF/µm | at least 21.84 aF/µm, the facing walls alone | above |
| sidewall at 45 degrees, 5 µm apart | 0 | as the line above | none, completed by hand in the netlist |

The figures are `make segments` on commit cb38c80 (build/study/segments/stack.txt), and tests/segments.test checks the same on every run. The area term agrees, so what the hand check leaves open is the fringe, which may lie 33% under Magic's value or 22% over it. Sizing runs the band-top budget over that bracket and over the substrate's resistivity and temperature law (Sizing, section Band edges over the substrate figures).

## Subcircuit

`inductor::subcircuit` writes `.subckt inductor3 LA LC LB B w= s= d= nr_r=`, with the kit symbol's pins in its order and the four parameters declared with the drawn values. The sweep writes the drawn spiral's subcircuit to build/study/inductor/inductor3.spice.

The shunt path of the spiral is the oxide capacitance in series with the substrate, from the metal to B. Magic already reports the oxide capacitance to substrate, and no passive branch beside a grounded capacitor can stand for a network in series with it. We therefore split the model at that capacitance. The subcircuit holds the winding and the capacitance between turns, and nothing inside it connects to B. Our extraction (layout/extract.tcl) holds the whole shunt path.

| Part | Written by | Contents |
|---|---|---|
| winding | `inductor::subcircuit` | LA to LC and LC to LB, each L/(2(1 + k)) coupled by k, then a three-section skin ladder per metal (corners 0.8, 2.5 and 8 GHz) and the TopVia2 resistance |
| turns and cross-unders | `inductor::subcircuit` | one capacitor from LA to LB, the formula's figure raised by 10.65% and stated beside it |
| oxide capacitance | layout/extract.tcl | Magic's capacitance of the spiral to substrate, split over LA, LC and LB, each share from its lead to a node of its own |
| substrate | layout/extract.tcl, lines from `inductor::substrate_spice` | R_sub/share in parallel with C_sub × share, from each of those nodes to the substrate |

Every resistor of the winding uses a resistor model with tnom = 27 and the TC1 of its metal. Each ladder is matched at 2.44 GHz divided by its resistance change at −40, 27 and 125 °C, which makes it exact at 2.44 GHz at all three, because all its resistors share one coefficient. The main inductors carry a small coefficient that cancels the ladders' own reactance change, so the 2.44 GHz inductance stays at L. The substrate resistors carry tc1 and tc2 fitted to the T^2.2 resistivity, and they take effect from the circuit's TNOM, which is 27 °C because neither the kit nor signoff sets it.

The shares 0.171, 0.659 and 0.171 are the differential shares for a voltage linear along the winding. With R_sub divided and C_sub multiplied by the same share, each share is the complete shunt path scaled, so the split reproduces the model's network at every frequency. Against the complete network, the subcircuit differs only through the skin ladders. `inductor::branch_error` puts that at under 0.8% in Q and L from 2.0 to 3.0 GHz at −40, 27 and 125 °C, and at zero at 2.44 GHz (sweep run on commit cb38c80). The lumped decks of `make segments` on the same commit run the drawn spiral's subcircuit with the model's shunt network and give an SRF of 5.379 GHz against the model's 5.346 GHz (+0.62%), also from the ladders.

The spiral bench runs on our extraction with the subcircuit attached, and its figures against the model stand in the Primitives datasheet, section Spiral. They differ from the model through the capacitance of the leads outside IND, which the model does not hold.

## Checks

tests/inductor.test runs in under a second on every test run. It holds the current-sheet L against a worked hand value, Greenhouse against the current sheet, the skin and temperature terms, Eqs. 7 to 10, the subcircuit in ngspice against the model's L_eff, Q_L and SRF at 27 and 125 °C, the SRF of the drawn spiral against a hand value, the choice and the geometry refusals on the cases in tests/cases/inductor_*.tcl, and the reading of the drawn spiral from sizing/sizes.tcl. The bands are tight enough that a doubled L, capacitance or noise term fails them.

tests/segments.test takes about 8 s on one core on every test run:

| Case | Bound |
|---|---|
| one straight segment, 200 µm, against Grover's bar | 1% |
| two parallel segments 15 µm apart against Grover's filaments at the geometric mean distance, and the pair at 90 degrees | 1%, exactly zero |
| a two-turn square winding (tests/cases/segments_square.tcl) against the current sheet with Mohan's square coefficients | 15% |
| the same winding with every capacitance doubled lowers the SRF by √2 | 5% |
| a broken segment, a winding apart, a missing, a garbled and an untitled extraction, a piece without a label and a segment off 45 degrees | refused with a message |
| the split against the whole, L_eff and both SRFs, the effective capacitance, the hand bracket of the layer stack, the diagonal completion at 5 and 8.01 µm | a case on each side of each limit |
| the drawn spiral split in Magic, every piece labelled and every TopVia2 at a joint | the split within 0.2% of the whole |
| the segmented netlist of the drawn spiral against the model | the bounds above |
| Magic's TopMetal2 test structures against the layer stack, no coupling at 45 degrees | the bracket above |
| the band edges over the substrate figures | the nominal inside its spread, the model as it was afterwards |

Two checks were run once on 2026-12-23 and are not kept. Magic (`extract all`, `ext2spice`) on the polygons of five spirals, the first pick among them, gave an oxide capacitance within 3.2% of the model. The kit's KLayout DRC (`run_drc.py`, tables topmetal1, topvia2 and topmetal2, with the grid and angle checks) on five geometries found no violation, and with the chamfers removed it failed on TopMetal2. Both ran before the SRF rule moved to 1.1 L. The drawn spiral comes from layout/spiral.tcl on every CI run, where `signoff run signoff/primitives.toml` finds it clean in the kit's DRC and LVS.

To rerun the study, `tclsh model/sweep.tcl` from the repository root writes build/study/inductor/study.md, figures.txt (`name = value`) and inductor3.spice in about 60 s on one core. `tclsh model/inductor.tcl -n 6 -w 10 -s 5 -d_out 360 -temp 125` prints the figures of one spiral, and `-leads none` and `-spice FILE` evaluate the winding alone and write the subcircuit. `make segments` writes the segmented netlists, their decks and figures.txt into build/study/segments/, with stack.txt and spread.txt, and `make segments-plot` draws the plot above. Every figure above comes from the sweep run by `make` on commit cb38c80, except those whose run is named beside them.
