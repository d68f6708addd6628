# Primitives datasheet

The primitives of the VCO are drawn by our own Magic Tcl generators in layout/, one cell a file, at the sizes of sizing/sizes.tcl. They are signed off together by `signoff run signoff/primitives.toml`, which runs the kit's DRC and LVS, Magic's R+C extraction of each built GDS and every bench of the configuration on the extracted netlist at the five corners of the specification (tt, ss_hot, ff_cold, fs and sf). The spiral alone is simulated on our own extraction with the inductor model attached (see Spiral). ss_cold is a corner of the VCO only, and the primitives are not run there.

| Cell | Generator | Contents | Area (µm²) | Wiring capacitance (fF) |
|---|---|---|---|---|
| pair_n | layout/pair.tcl | NMOS cross-coupled pair | 58.0 | 14.6 |
| pair_p | layout/pair.tcl | PMOS cross-coupled pair | 110.5 | 26.8 |
| pair_n_iso | layout/isoring.tcl | pair_n inside an isolated p-well | 190.2 | 18.4 |
| swcap | layout/swcap.tcl | switched MIM unit of the bank | 571.2 | 33.3 |
| bank4 | layout/bank.tcl | 4-bit binary bank of swcap units with their bias drivers | 11082 | 760.4 |
| corebias | layout/corebias.tcl | head source of the core and power-up bias of its wells | 1631.7 | 120.5 |
| varactor | layout/varactor.tcl | LV PMOS inversion varactor array | 121.7 | 17.8 |
| spiral | layout/spiral.tcl | octagonal TopMetal2 spiral with a centre tap | 149803 | 534.9 |

Area and wiring capacitance are the figures of report.json of `signoff run signoff/primitives.toml` on commit 4b9a4e3 (2026-12-24). The wiring capacitance counts every extracted capacitor between two different nets, so for the spiral it includes the capacitance of the substrate network (see Spiral).

Each cell's section holds a table of its rows at every corner, with the limit from the configuration and the verdict. bench/datasheet.py writes these tables from the record of one sign-off run (doc/runs/primitives.csv), and each table names its run and commit. They are redrawn with `python3 bench/datasheet.py write doc/primitives.md` and are never edited by hand, and tests/datasheet.test fails where one differs from its record. The limits are given once, in signoff/primitives.toml and the locked limits that it includes, together with their reasons. Every other table in this note holds sizes, hand checks, one-off runs or earlier layouts, and names its run or source.

Every generator takes its sizes as arguments and refuses a missing or bad one with a message that names it. tests/args.test tries every argument of every generator just inside and just outside its bounds. tests/floor.test draws each generator at its least finger width and runs the kit's DRC decks on the result. The shape of every cell (bounding box, area, and the layer and place of each pin) is kept in tests/cases/CELL.shape, and tests/shape.test compares the build with it. All three run on every test run. A generator change that moves a pin or the box therefore fails until the records are written again with `make shape-records`.

## Extraction

Magic's R+C extraction holds the resistance of every metal layer, via and contact at the values of the kit's Magic extraction rules (for example 9 Ω a cut for Via1 to Via4, 17 Ω a diffusion contact and 15 Ω a poly contact). Those rules give no sheet resistance for GatPoly or diffusion, so gate poly and source and drain diffusion carry none. The quasi-static device models hold no channel resistance either. The move from a C to an R+C extraction changed these figures most (C only on commit 5665e22, R+C on commit fe2f756, both with the first pairs and varactor):

| Figure | C only | R+C |
|---|---|---|
| pair_n gm at tt | 0.762 mS | 0.747 mS |
| pair_p gm at tt | 0.942 mS | 0.919 mS |
| swcap Q_on at ss_hot | 42.9 | 38.2 (28.1 before the via arrays of the switch path) |
| varactor Q at VCTRL = VDD, ff_cold | 8856 | 85.5 |
| varactor Q at VCTRL = 0, ss_hot | 63290 | 234 |
| pair_n_iso body current at 0.35 V, 125 °C | 26.6 nA | 11.0 nA |

The last line is an artefact of the extraction, not of the layout. With resistance extraction Magic gave each dummy of that pair_n (drain and source both on S) a source area of zero, so a quarter of the S diffusion left the junction count. The C-only netlist instead lumped the whole S area onto one device and counted more diffusion than was drawn. Since the redraw the dummies of pair_n are off devices between a drain and S, and none has both ends on S.

## Cross-coupled pairs

pair_n and pair_p are the core pairs of the VCO. Each holds two devices, A (drain OUTP, gate OUTN) and B (drain OUTN, gate OUTP), split into units placed ABBA in each row between two dummies. The second row is mirrored (BAAB), so that both devices share one centroid. Each row is one continuous diffusion, in which neighbouring fingers share their source or drain and the dummies sit on the same diffusion, with their gates and outer ends on S. With an even number of fingers a unit (pair_p) every unit ends on S and the dummies are shorted. With an odd number (pair_n) a row must end on a drain, so each dummy is an off device between that drain and S. The schematic holds these dummies too (M3 and M4, sized by sizing/params.tcl).

The lower row is the upper one turned by 180 degrees, with A and B exchanged, so that OUTP and OUTN see the same neighbours and wiring. The gates are contacted on the edge where their own net runs. In the upper row OUTP joins its drains and the gates of B on a short Metal2 track along the outer edge, and OUTN joins its drains and the gates of A on a Metal1 track along the inner edge. The source columns cross that track to one Metal2 source track between the rows, so S lies between every OUTP and OUTN track. OUTP rises on Metal2 at the left end and OUTN at the right. A body tie ring (p+ for pair_n, n+ in the n-well for pair_p) closes around the cell.

| Port | Direction | Range | Function |
|---|---|---|---|
| OUTP | inout | 0 to VDD | drain of A and gate of B, a tank node |
| OUTN | inout | 0 to VDD | drain of B and gate of A, a tank node |
| S | supply | VSS (pair_n), VT (pair_p) | sources and dummies |
| B | supply (pair_n), bias (pair_p) | VSS (pair_n), VB1 (pair_p) | body tie ring, on the substrate for pair_n and on the n-well for pair_p |

| Cell | Device | Finger W | L | Fingers per device | Rows | Fingers per unit |
|---|---|---|---|---|---|---|
| pair_n | sg13_lv_nmos | 1 µm | 0.13 µm | 12 | 2 | 3 |
| pair_p | sg13_lv_pmos | 1 µm | 0.13 µm | 24 | 2 | 6 |

The sizes stand in sizing/sizes.tcl. They are a fixed pick, the narrowest core that passes Eq. 6 at both start-up corners, and not yet the output of the sizing script, which finds no size that passes every check (Sizing, section Pair candidates).

The generators refuse a finger narrower than the floor in layout/draw.tcl (finger_floor). A one-off sweep of the earlier pair generator, which drew every unit as its own island, through `signoff run --only drc` on 2026-12-23 found Metal1 area (M1.d) and Metal2 space (M2.b) broken at 0.3, 0.4 and 0.5 µm and the floor clean for both device types. That sweep is not kept. The rows with shared diffusion have not been swept below the floor, and tests/floor.test checks the floor itself in the kit's DRC on every run.

### Figures

The pair bench (bench/pair_tb.sch) holds both drains at VDD/2, steps each gate by ±1 mV and prints gm of each side, the drain current and the input-referred offset, (I_A - I_B) / gm. The offset row is the sigma over 30 fixed-seed mismatch samples at tt. In the bench log of the run on commit 4b9a4e3 the drain currents at VDD/2 and tt are 217.0 µA (pair_n) and 300.9 µA (pair_p). These are bias points of the bench, not of the oscillator, whose common mode settles where the two pairs carry equal current. Start-up margin is judged by the sizing script and the start-up bench, not here.

<!-- figures primitives pair_n -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| pair_n_gm_a | none | mS | 2.245 | 1.182 | 4.097 | 2.747 | 1.819 | measured (stretch) |
| pair_n_gm_b | none | mS | 2.245 | 1.182 | 4.097 | 2.747 | 1.819 | measured (stretch) |
| pair_n_offset (sigma of 30 samples) | ≤ 10 | mV | 3.41 |  |  |  |  | met (stretch) |
| pair_n_balance | ≤ 3 | % | 0.05625 | 0.03186 | 0.09852 | 0.06864 | 0.04575 | met (stretch) |
<!-- end figures -->

<!-- figures primitives pair_p -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| pair_p_gm_a | none | mS | 2.779 | 1.486 | 5.081 | 2.23 | 3.36 | measured (stretch) |
| pair_p_gm_b | none | mS | 2.779 | 1.486 | 5.081 | 2.23 | 3.36 | measured (stretch) |
| pair_p_offset (sigma of 30 samples) | ≤ 10 | mV | 1.697 |  |  |  |  | met (stretch) |
| pair_p_balance | ≤ 3 | % | 0.06877 | 0.03676 | 0.1276 | 0.05504 | 0.08372 | met (stretch) |
<!-- end figures -->

The extracted coupling of the tank nodes, from the netlists of the run on commit 4b9a4e3:

| Coupling | pair_n | pair_p |
|---|---|---|
| OUTP to S, OUTN to S | 4.25, 4.25 fF | 7.33, 7.33 fF |
| OUTP to B, OUTN to B | 1.75, 1.75 fF | 2.73, 2.73 fF |
| OUTP to OUTN | 1.54 fF | 2.99 fF |

The gm of pair_n side A at tt is compared with the square law, 2 I_D / (V_GS - V_TH), with I_D and V_TH from an operating point of the same device (tests/gm_hand.test). In the notes of tests/run on commit 4b9a4e3 the law gives 3.066 mS against the bench's 2.285 mS on the schematic netlist (I_D 220.4 µA, V_TH 0.456 V), a ratio of 0.745. That is the overestimate expected in moderate inversion at V_GS - V_TH = 0.14 V. The test's band is narrow enough that a factor of 2 either way fails.

The offset sigma also moves with the order of the devices in the extracted netlist, because that order decides which mismatch draw each device takes. In one-off runs outside the configuration (not kept), the netlist of the first 4/8 µm pair_n gave 6.8 to 9.0 mV over 30 samples with its devices shuffled and 6.8 to 8.1 mV over 200, against 8.1 mV over 200 samples for its redraw. pair_p read 3.22 mV before the redraw and 2.98 mV after it over 200 samples. We read such changes as sampling spread, not as a layout effect.

### Earlier layouts

The first pairs were 4/8 µm with every unit drawn as its own island. Commit 9255aac redrew them with one continuous diffusion a row at the same size. Before is the run on commit fe2f756 and after the run on commit 2bea575:

| Figure | pair_n before | pair_n after | pair_p before | pair_p after |
|---|---|---|---|---|
| area | 146.1 µm² | 34.1 µm² | 249.8 µm² | 56.7 µm² |
| wiring capacitance | 25.0 fF | 7.1 fF | 38.3 fF | 11.2 fF |
| extracted coupling OUTP to S, OUTN to S | 5.15, 6.42 fF | 2.01, 2.01 fF | 7.02, 8.32 fF | 2.83, 2.83 fF |
| extracted coupling OUTP to B, OUTN to B | 2.32, 1.88 fF | 0.80, 0.80 fF | 2.89, 2.74 fF | 1.03, 1.03 fF |
| extracted coupling OUTP to OUTN | 7.01 fF | 0.56 fF | 11.37 fF | 1.03 fF |
| gm of A = gm of B at tt | 0.747 mS | 0.754 mS | 0.919 mS | 0.934 mS |
| offset sigma at tt, 30 samples | 6.78 mV | 7.89 mV | 2.85 mV | 3.51 mV |

The shorter source and drain paths gave back part of the gm that the wiring resistance took (about 1% of gm against the C-only netlist, where it had been 2%). Commit d55c9d6 then took the pairs to 12/24 µm. Against the run on commit 2bea575, the run on commit d55c9d6 read:

| Figure | 4/8 µm (2bea575) | 12/24 µm (d55c9d6) |
|---|---|---|
| pair_n gm of one side over the five corners | 0.396 to 1.383 mS | 1.18 to 4.10 mS |
| pair_p gm of one side over the five corners | 0.498 to 1.720 mS | 1.49 to 5.08 mS |
| offset sigma at tt, pair_n and pair_p | 7.89, 3.51 mV | 3.41, 1.70 mV |
| area, pair_n and pair_p | 34.1, 56.7 µm² | 58.0, 110.5 µm² |

## Tank-node balance

The balance bench (bench/balance_tb.sch) holds OUTP and OUTN of each pair at VDD/2 through voltage sources and drives first OUTP and then OUTN with 1 V AC at 2.44 GHz, every other net at AC ground. The current of the driven source gives the capacitance of that node to all other nets, devices included. For the varactor it holds P and N at VDD/2 and drives CTRL at five VCTRL points from 0 to VDD, and the currents of the P and N sources give their capacitance to CTRL. bench/imbalance.py takes |C_A - C_B| over their mean at the worst point. Our stretch rows pair_n_balance, pair_p_balance, pair_n_iso_balance and varactor_balance hold it at every corner, and each stands in the table of its cell.

tests/balance_bench.test runs the bench on pair_n's R+C extraction with its transistors taken out, and compares the capacitance of OUTP and of OUTN with the sum of the extracted capacitors from that node to every other net. In the notes of tests/run on commit 4b9a4e3 both read 7.545 fF on each node. The bench takes the sign of each current as it comes, and the script refuses a capacitance that is not positive.

Before the redraw of commit 9255aac (run on commit fe2f756) and after it (run on commit 2bea575), both at 4/8 µm, with the capacitances at tt:

| Cell | Before: C_A, C_B | Before: imbalance | After: C_A, C_B | After: imbalance, worst corner |
|---|---|---|---|---|
| pair_n, OUTP and OUTN | 22.65, 23.47 fF | 3.56% | 12.27, 12.28 fF | 0.055% |
| pair_p, OUTP and OUTN | 34.48, 35.33 fF | 2.42% | 16.44, 16.44 fF | 0.005% |
| pair_n_iso, OUTP and OUTN | 22.66, 23.49 fF | 3.59% | 12.29, 12.29 fF | 0.019% |
| varactor, P and N to CTRL | 10.76, 9.77 fF at VCTRL = 0 | 9.63% | 65.67, 65.67 fF at VCTRL = VDD | 0.001% |

Before the redraw the rows missed their limit at every corner but for pair_p, and the worst corner read 3.62% (pair_n), 3.65% (pair_n_iso) and 9.73% (varactor), all at ss_hot. The wiring of each pair_n node was 14.47 and 15.31 fF then, and 3.37 fF after the redraw.

## Isolated NMOS pair

pair_n_iso is pair_n inside an isolated p-well, so that the body of the NMOS pair can be driven (VB2 in the VCO). layout/isoring.tcl reads the pair_n GDS and wraps it. nBuLay (Magic's dnwell) lies under the whole region, an n-well ring 1.2 µm wide closes around it with an NTAP stripe on every side, pair_n's own p+ ring is the body tie inside, and a p+ substrate tie runs outside. The spacings follow the kit's nmosi.b, nmosi.c, nmosi.d and NBL.f rules, and the ports are labelled on shapes of the top cell. The drawn nBuLay is 13.71 × 9.65 µm, measured on the GDS built on commit 4b9a4e3.

| Port | Direction | Range | Function |
|---|---|---|---|
| OUTP, OUTN | inout | 0 to VDD | as in pair_n |
| S | supply | VSS | as in pair_n |
| BODY | bias | VB2, from VSS up to its forward bias | isolated p-well (pair_n's body ring) |
| NISO | supply | VDD | n-well ring over nBuLay |
| SUB | supply | VSS | substrate tie |

Magic's LVS does not see an open ring, so layout/checks/ring_shield.drc runs on every built GDS (`make checks`). It fails where nBuLay outside the n-well does not fill a closed n-well hole, where nBuLay stops short of the ring, and where a side of the ring has no tap contact. Following the SG13G2 Layout Rules, section 6.5, it also fails where NWell over nBuLay is narrower than nmosi.d allows anywhere around the hole, where NMOS active that touches nBuLay lies outside a closed hole, and where active over nBuLay comes closer to the n-well than nmosi.c allows. Each cell must also hold at least the number of isolated wells that the Makefile passes to the deck (ISOLATED_WELLS, one for pair_n_iso and none for every other cell). The fault guard_ring_deleted opens the east side of the ring in isoring.tcl and must fail the deck on every `signoff run`.

Magic does not extract the well junctions, so the iso bench (bench/iso_tb.sch) adds the kit's isolbox model. It holds BODY at 0.35 V of forward bias with the ring on VDD, at 125 °C and VDD 1.32 V, and prints the current into BODY and into NISO. It also prints the threshold drop of side A for 0.3 V of forward bias at a constant 100 nA × W/L. The kit fits isolbox in reverse only and no model holds the vertical bipolar (n+ source, p-well, nBuLay), so the body current is a lower bound. Note that the isolbox of the bench is still drawn at 9.63 × 9.65 µm, the nBuLay of the 4/8 µm cell, so the part of the body and ring currents that isolbox gives is that of the smaller well.

<!-- figures primitives pair_n_iso -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| pair_n_iso_balance | ≤ 3 | % | 0.09729 | 0.05519 | 0.1706 | 0.1185 | 0.07868 | met (stretch) |
| iso_body_current (temp=125 vdd=1.32) | none | uA | 0.008466 | 0.008569 | 0.008341 | 0.008407 | 0.008521 | measured (stretch) |
| iso_ring_current (temp=125 vdd=1.32) | none | uA | 0.0002104 | 0.0002104 | 0.0002104 | 0.0002104 | 0.0002104 | measured (stretch) |
| iso_vth_shift | none | mV | 41.33 | 46.45 | 38.76 | 42.01 | 39.89 | measured (stretch) |
<!-- end figures -->

Before the redraw of commit 9255aac (run on commit fe2f756) and after it (run on commit 2bea575), both with the 4/8 µm pair_n:

| Figure | Before | After |
|---|---|---|
| area | 330.0 µm² | 141.6 µm² |
| wiring capacitance | 30.4 fF | 10.0 fF |
| drawn nBuLay | 14.82 × 17.06 µm | 9.63 × 9.65 µm |
| current into BODY at 0.35 V forward bias, ring at 1.32 V, 125 °C | 10.6 to 11.3 nA | 4.82 to 4.87 nA over the process corners |
| current into NISO in the same state | 0.40 nA | 0.21 nA |
| threshold drop of side A for 0.3 V forward bias at tt | 40.2 mV | 40.1 mV |

The body current fell with the redraw, which left 2.88 µm² of n+ on S where there had been 5.44 µm². The body-lever study keeps the earlier nBuLay of 14.82 × 17.06 µm in its junction decks, so its junction currents at 125 °C stand for that well (Body lever, section Junction current at 125 °C).

## Switched MIM unit

swcap is the unit of the coarse-tuning bank, as in the high-swing class-C VCO (section II.B). Two cap_cmim run from P and N to the drain (nd) and source (ns) of one LV NMOS switch, and two rhigh resistors tie nd and ns to BIAS.

The unit is point-symmetric about the centre of its switch. The generator draws the upper half (R1, C1, the nd rail and the drain straps) and the same drawing turned by 180 degrees, which holds R2, C2, the ns rail and the source straps. With an odd number of fingers the turn maps every drain strip onto a source strip, so nd and ns see the same wiring (in the R+C extraction of the run on commit 4b9a4e3, 0.172 fF from BIAS to each, where the earlier unit had 0.13 fF to nd and 0.74 fF to ns). The gates are contacted at both ends on the kit's Metal1 gate ring with no vias on the gate contacts, so that the drain and source straps leave over the ring on Metal2. G is picked up from both sides of the ring by a Metal2 column each, and BIAS runs on a Metal3 ring inside the substrate ring, fed by the outer head of each resistor. Each resistor is four straight rhigh bars joined on Metal2. A post-step (layout/post/extblock.py) adds the EXTBlock that Magic does not write over every poly resistor and, over every rhigh, the nSD that must equal its pSD (SG13G2 Layout Rules, section 6.4, Rhi.b). The post-step fails if a pSD polygon around a rhigh also holds diffusion or another resistor.

BIAS is the fix of second review case 3. The bank holds nd and ns at VMID (about VDD/2) while the unit is off and at VSS while it is on, so that the off switch stays off at full tank swing. With nd and ns resting at VSS the off switch conducts at every trough (bench/review/README.md).

| Port | Direction | Range | Function |
|---|---|---|---|
| P, N | inout | 0 to VDD | top plates, to the tank nodes (TopMetal1) |
| G | in | VSS or VDD | switch gate, high adds capacitance |
| BIAS | in | VMID (about VDD/2) when off, VSS when on | bias of nd and ns through the rhigh |
| VSS | supply | VSS | substrate ring and switch body |

| Part | Size |
|---|---|
| C1, C2 | cap_cmim 4.3 × 4.3 µm |
| M1 | sg13_lv_nmos, 7 fingers of 2 µm, L 0.13 µm |
| R1, R2 | rhigh w 0.5 µm, 4 bars of 8 µm in series, 104.9 kΩ at tt |

The sizes stand in sizing/sizes.tcl. The unit was sized for a 12 nH tank of about 0.33 to 0.39 pF over 2.34 to 2.53 GHz, from the feasibility sweep that the architecture has since withdrawn. The chosen spiral needs 232 fF of external capacitance at 2.53 GHz (Inductor, section The choice), and the sizing checks the bank against that budget (Sizing, section Checks of the two nearest).

### Off-state loss

Driven differentially, BIAS is a virtual ground, and each of nd and ns sees C1 from its plate, its bias resistor R and a capacitance X to ground. X holds the junctions, twice C_ds and the wiring, about 10 fF on the schematic and 25 fF in the R+C extraction. The unit's differential parallel resistance is then 2R((C1 + X)/C1)², about 7R in the extraction.

A bias string whose own capacitance to ground is large stops acting as a resistor at 2.44 GHz. The rppd string of the earlier unit (eight bars of 20 µm, 82.4 kΩ) held about 15.5 fF, 12.9 fF of it in the kit model's bars and 2.7 fF on the Metal2 joints, so its ωRC was about 20 and it behaved as an RC line. Once a line is much longer than that, its input conductance is set by the ratio of sheet resistance to capacitance per length, and more length does not help. rhigh has 5.2 times the sheet resistance of rppd, and the kit models give both the same capacitance per area and per edge, so its limit lies about 2.3 times higher. A ladder sweep on the kit models (bars of 0.5 µm, 2 to 12 bars, 24 to 60 µm in all, run on 2026-12-23, not kept) put the off-state parallel resistance within 5% of its best from about 32 µm of rhigh in four or more bars. Fewer bars model the line with fewer sections and read too high, so the string is four bars of 8 µm.

| Bias string (one of two) | Before | After |
|---|---|---|
| resistor | rppd, 8 bars of 20 µm | rhigh, 4 bars of 8 µm |
| DC resistance at tt (kit model) | 82.4 kΩ | 104.9 kΩ |
| capacitance of the bars (kit model, post-layout) | 12.9 fF | 1.9 fF |
| capacitance of the joints and jumpers (R+C extraction) | 2.7 fF | 1.3 fF |
| ωRC at 2.44 GHz | 20 | 5.1 |
| unit's off-state parallel resistance at tt | 163 kΩ (Q_off 16.3 at 6.54 fF) | 447 kΩ (Q_off 45.4 at 6.61 fF) |

The bar capacitances come from an AC run of one bar of each kind with postsim = 1, as Magic writes them, and both ends driven together. The joint capacitances are the extracted capacitance of the string's inner nodes. Both were run on 2026-12-23 and not kept. The off-state parallel resistance is Q_off/(ωC_off) from the swcap bench in the runs on commits 9255aac (before) and 2bea575 (after).

tests/swcap_bench.test compares the off-state parallel resistance on the schematic at tt with the hand value 2R((C1 + X)/C1)², with X from the bench's C_off, C1 from the MIM area and R the kit's value of one rhigh of the whole 32 µm (103.9 kΩ). In the notes of tests/run on commit 4b9a4e3 it reads 376.0 kΩ against 386.5 kΩ, a ratio of 0.973, and a unit with bias resistors half as long falls outside the test's band.

### Switch

The redrawn unit held less capacitance on nd and ns, which left C_on/C_off room for a wider switch. The generator of commit 0877842 was run through `signoff run --only drc,lvs,pex,spec` with 5, 7 and 9 fingers of 2 µm (2026-12-23, on the working tree, not kept):

| Fingers | C_on/C_off at ff_cold (swcap_ratio) | Q_on at ss_hot (swcap_q_on) | Q_off at ss_hot |
|---|---|---|---|
| 5 | 2.44 | 38.3 | 30.7 |
| 7 | 2.10 | 52.8 | 44.1 |
| 9 | 1.90 | 66.9 | 59.3 |

Seven fingers are the fewest that meet swcap_q_on, and they keep swcap_ratio above its limit. Nine fingers would miss it.

### Figures

The swcap bench (bench/swcap_tb.sch) takes C_on, C_off and their Q differentially at 2.44 GHz, small signal. It takes C_off again at 0.7 V per side around VDD/2, and the lowest voltage on nd or ns of the off switch at that swing. In the bench log of the run on commit 4b9a4e3 the unit holds 14.64 fF on and 6.61 fF off at tt.

<!-- figures primitives swcap -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| swcap_ratio | ≥ 2 |  | 2.215 | 2.317 | 2.105 | 2.218 | 2.211 | met |
| swcap_off_swing | ≤ 1.1 |  | 1 | 1.001 | 1 | 1 | 1 | met |
| swcap_q_on | ≥ 40 |  | 82.88 | 52.79 | 111 | 83.41 | 81.35 | met (stretch) |
| swcap_vmin_off | ≥ 0 | V | 0.2091 | 0.1357 | 0.2852 | 0.2086 | 0.2096 | met (stretch) |
<!-- end figures -->

Before the repair (run on commit 9255aac, the unit of eight rppd bars and five fingers) and after it (run on commit 2bea575), differential at 2.44 GHz:

| Figure | Before, tt | After, tt | Before, ss_hot | After, ss_hot |
|---|---|---|---|---|
| C_on | 14.81 fF | 14.64 fF | 16.19 fF | 16.03 fF |
| C_off | 6.54 fF | 6.61 fF | 6.79 fF | 6.92 fF |
| C_on / C_off | 2.26 | 2.21 | 2.38 | 2.32 |
| Q_on | 59.9 | 82.9 | 38.2 | 52.8 |
| Q_off | 16.3 | 45.4 | 16.7 | 44.1 |
| lowest nd or ns at 0.7 V per side, off | 0.195 V | 0.209 V | 0.120 V | 0.136 V |
| area | 736.9 µm² | 571.2 µm² | | |
| wiring capacitance | 58.5 fF | 33.3 fF | | |

C_on at tt is compared with a hand value from the MIM area (tests/swcap_bench.test). In the notes of tests/run on commit 4b9a4e3, 1.5 fF/µm² × 4.3² µm² gives 27.7 fF a plate and 13.87 fF for the two in series, against 14.21 fF from the bench on the schematic (ratio 1.025). A netlist with one plate left out falls outside the test's band.

## 4-bit bank

bank4 repeats the swcap unit 1, 2, 4 and 8 times (B0 to B3, B3 the MSB) in two rows of eight slots around a channel of gate and bias buses. The row below the channel is turned by 180 degrees, and the slots read 3 2 3 1 0 3 2 3 above 3 2 3 E 1 3 2 3, so that every bit but the LSB has its centroid on the middle of the array (E is an empty slot). Each bit has one bias driver, an inverter between VMID and VSS with its input on Bk, whose output feeds the BIAS of that bit's units. The top plates are joined by a TopMetal1 strip along each row. Two TopMetal2 trunks in the middle of the array, one for P and one for N, join the rows and meet each strip through 2 × 2 TopVia2 cuts, so no unit hangs on more than half a row of strip. P and N are labelled on the trunks in the channel.

| Port | Direction | Range | Function |
|---|---|---|---|
| P, N | inout | 0 to VDD | tank nodes (TopMetal2, middle of the array) |
| B0..B3 | in | VSS or VDD | bank code, high adds capacitance |
| VMID | bias | about VDD/2 | off-state bias of the units |
| VSS | supply | VSS | ground |

The bias drivers are 4 µm wide, one finger each, both devices. With the first pick of 1 µm, the PMOS, whose source sits at VMID and so sees only about VDD/2 of gate drive, took about 130 ns at tt to bring a bias node back from -0.2 V to VMID. The swing leaves a bias node there when its units turn off, and the tank frequency moved by up to 0.25% meanwhile. At 4 µm the same step settles within 0.001% in 40 ns (one-off runs on the VCO schematic at tt, code 14 to code 10 at VCTRL 0, 2026-12-24, not kept). The bias nodes lie behind the rhigh strings of the units, so the width does not reach the tank, and the layout area stayed 11,082 µm². At ss_cold the PMOS is still near its threshold, and a code entered by turning units off reads lower after the tune bench's dwell than after a long one (VCO, section Tune bench).

The resistance from a port to the farthest top plate in the R+C extraction fell from 3.06 Ω (P and N entered at the right end of the strips, one TopVia2 cut each) to 1.07 Ω, and the mean over the fifteen plates from 2.18 Ω to 0.71 Ω. These come from a DC solve of the extracted resistor network of P and of N, on the builds of commits 9e8a22b and 2bea575. By hand, the farthest P plate lies 91.4 µm along a 2 µm TopMetal1 strip from its trunk, 45.7 squares at 18 mΩ or 0.82 Ω, and four TopVia2 cuts at 1.1 Ω in parallel add 0.28 Ω, 1.10 Ω in all. At code 15 the series resistance of the buses costs loss as (ωC)²R, so the earlier buses added about 30 µS at ss_hot.

### Figures

The bank bench (bench/bank_tb.sch) takes the differential capacitance and parallel conductance at 2.44 GHz at all 16 codes. bench/bank_steps.py finds the largest error of any code against the straight line from code 0 to code 15, in % of the LSB. bench/bank_loss.py gives the bank's share of the tank loss, the conductance of the worst code over the spiral's g_L at 2.44 GHz and 125 °C (build/study/inductor/figures.txt), with the lowest code taken on a tie. In the bench log of the run on commit 4b9a4e3 the bank holds 122.9 fF at code 0 and 245.3 fF at code 15 at tt.

<!-- figures primitives bank4 -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| bank_monotonic | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | met |
| bank_step_error | ≤ 25 | % of LSB | 0.4748 | 0.4293 | 0.5535 | 0.475 | 0.4729 | met (stretch) |
| bank_loss_share | ≤ 8 | % | 10.71 | 17.62 | 7.701 | 10.65 | 10.88 | missed (stretch) |
<!-- end figures -->

bank_loss_share is missed at every corner but ff_cold and stands in signoff/pending. The on switches set the worst code. A wider switch would take swcap_ratio under its limit (see Switch), so the sizing counts the bank's loss at its worst code in g_v of Eq. 6, where it is largest at ss_hot (Sizing, section Start-up).

Note that code 0 holds about a third of the whole tank capacitance, most of it in the fifteen off units and the rest in the buses and trunks. That leaves less room for the spiral and the core. The sizing script takes the bank's figures from the sign-off run (sizing/primitives.txt).

Before the repair and after it, at tt and ss_hot. Before is the run on commit 9255aac for the capacitance and the run on commit 73b0b79 for the loss (branch bank_loss, the layout of commit 9e8a22b with the new bank bench). That branch did not come over into this repository when it was recovered, so its run can no longer be repeated from here. After is the run on commit 2bea575, with the 1 µm drivers.

| Figure | Before, tt | After, tt | Before, ss_hot | After, ss_hot |
|---|---|---|---|---|
| C at code 0 | 129.6 fF | 122.9 fF | 133.3 fF | 127.5 fF |
| C at code 15 | 255.2 fF | 245.3 fF | 275.8 fF | 266.1 fF |
| largest step error | 0.032% | 0.48% | 0.098% | 0.43% |
| G at code 0 | 100.1 µS | 34.9 µS | 101.6 µS | 37.6 µS |
| G at code 15 | 86.0 µS | 47.9 µS | 132.2 µS | 78.8 µS |
| share of the tank loss at the worst code | 22.4% (code 0) | 10.7% (code 15) | 29.6% (code 15) | 17.6% (code 15) |
| least parallel resistance | 9.99 kΩ | 20.9 kΩ | 7.57 kΩ | 12.7 kΩ |
| area | 14649 µm² | 11082 µm² | | |
| wiring capacitance | 1190 fF | 750 fF | | |

The repair took the off state from the worst code to the best. After it, code 0 cost 8.4% of the tank loss at ss_hot, of which the fifteen off units gave about 36 µS (2.4 µS each). At ss_hot the fifteen on switches give about 70 µS (G_on = ωC_on/Q_on, 4.65 µS each), and the rest is the series resistance of the buses.

## Core bias

corebias feeds the core and biases the wells of its pairs from power-up (design review R10, R11 and R16). The head source M9 mirrors the diode-connected M10, whose current R_B (rppd) sets to about (VDD - V_SG)/R_B, and drives VT, the sources of pair_p. M9 and M10 are drawn by pair.tcl with a net map of their own. There are two rows of 20 fingers of M9, 2 of M10 and 20 of M9, the lower row turned by 180 degrees, so that M10 sits at the centroid of M9, with a dummy on VDD at each row end. R_B and the rhigh strings are straight bars joined on Metal2 by swcap's resistor code, and the post-step adds their EXTBlock and the nSD of every rhigh.

The hold nodes start from a forward bias that falls with temperature. M11, one more finger of the mirror, feeds the NMOS diode MN1 in weak inversion, whose V_GS falls by about 0.56 mV/K. R1 and R2 (rhigh) take 0.8 of it to VB2, which gave 0.302 V at -40 °C and 0.227 V at 125 °C in a one-off run of the bench on the schematic at tt (2026-12-23, not kept). MN2 mirrors MN1 into the PMOS diode MP1, whose n-well is on VT, and R3 and R4 take 2/3 of its V_SG below VT to VB1. In the VCO the detectors pull VB2 and VB1 back as the swing grows, and corebias holds the nodes only through R1 || R2 (about 65 kΩ) and R3 || R4 (about 109 kΩ).

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply |
| VSS | supply | VSS | ground |
| VT | out | up to VDD | head source output, to the sources of pair_p |
| VB2 | out | VSS plus the power-up forward bias | forward bias of the NMOS pair's isolated p-well |
| VB1 | out | VT less the power-up forward bias | forward bias of the PMOS pair's n-well |

| Part | Size |
|---|---|
| M9 | sg13_lv_pmos, 80 fingers of 1 µm, L 0.5 µm |
| M10 | sg13_lv_pmos, 4 fingers of 1 µm, L 0.5 µm (M9:M10 = 20:1) |
| M11 | sg13_lv_pmos, 1 finger of 1 µm, L 0.5 µm |
| R_B | rppd w 0.5 µm, 3 bars of 20 µm |
| MN1, MN2 | sg13_lv_nmos, 2 µm, L 0.5 µm |
| MP1 | sg13_lv_pmos, 4 µm, L 0.5 µm, n-well on VT |
| R1, R2, R3, R4 | rhigh w 0.5 µm, 2, 8, 8 and 4 bars of 12.5 µm |

### Figures

The corebias bench (bench/corebias_tb.sch) holds VT with an ideal source. It prints the output current against VT from 0.6 V to VDD. At VT = 0.9 V, about where VT sits in oscillation at ss_hot, it prints the output current, the supply current, the current of the reference branches together (supply less output), the output resistance from VT = 0.85 and 0.95 V, and VB2 and VT - VB1. Our rows hold the supply current to the core's own current row (core_current) and the forward bias at 125 °C to what body_fwd_n and body_fwd_p allow. Stretch rows print the output current and resistance and aim the cold bias at the architecture's "about 0.3 V". The rows at -40 and 125 °C run each corner's process and VDD at that temperature, so the ss_hot column at -40 °C is the slow-and-cold crossing.

<!-- figures primitives corebias -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| corebias_supply | ≤ 600 | uA | 385.6 | 262.1 | 534.7 | 372 | 400.5 | met |
| corebias_iout | none | uA | 356 | 240.3 | 493.9 | 343.4 | 369.9 | measured (stretch) |
| corebias_rout | none | kOhm | 6.814 | 1.899 | 9.355 | 7.194 | 6.452 | measured (stretch) |
| corebias_fwd_n_cold (temp=-40) | ≥ 0.25, ≤ 0.35 | V | 0.3058 | 0.3297 | 0.2825 | 0.2855 | 0.3269 | met (stretch) |
| corebias_fwd_p_cold (temp=-40) | ≥ 0.25, ≤ 0.35 | V | 0.32 | 0.3312 | 0.3062 | 0.3336 | 0.3058 | met (stretch) |
| corebias_fwd_n_hot (temp=125) | ≤ 0.35 | V | 0.2321 | 0.2504 | 0.215 | 0.2115 | 0.254 | met |
| corebias_fwd_p_hot (temp=125) | ≤ 0.35 | V | 0.2696 | 0.2777 | 0.2578 | 0.2836 | 0.2549 | met |
<!-- end figures -->

At ss_hot M9 has only 0.18 V across it at VT = 0.9 V and runs near triode, which is why its output resistance is lowest there. The sizing counts the head source's current at the core's own VT. corebias_supply comes closest to its limit at ff_cold. The head source gives most of it there, and the reference branches the rest.

## Varactor

varactor is the fine tuning of the tank, LV PMOS inversion varactors with their gates on P and N and their sources and drains on CTRL (VCTRL). The array is drawn by the pair generator's own routine with a different net map (layout/varactor.tcl), so it keeps the common-centroid ABBA rows, the turned second row, the continuous diffusion and the dummies of the pairs. Every gate is contacted at both ends. The contacts of each run of neighbouring gates on one net are joined by a Metal1 bar on each edge, and one Metal2 strap over a gate of the run ties the two bars. In the upper row P runs on a Metal2 track beyond the outer bars and N on a Metal1 track beyond the inner bars, and the turned lower row does the same with P and N exchanged, so CTRL couples to P and N alike. The kit's svaricap is not used, because its transients abort at 60 °C and above and Magic cannot extract it.

The n-well has its own port, NW, which the VCO ties to VDD. With the n-well on CTRL, as first planned, the gate also accumulates at the top of the tank swing, and the tuning slope changes sign inside the control range (second review case 2, bench/review/README.md). The row varactor_monotonic holds the slope to one sign at every corner.

| Port | Direction | Range | Function |
|---|---|---|---|
| P, N | inout | 0 to VDD | gates, to the tank nodes |
| CTRL | in | 0 to VDD | sources and drains, VCTRL |
| NW | supply | VDD | n-well |

| Part | Size |
|---|---|
| each side (P, N) | sg13_lv_pmos, 20 fingers of 1 µm, L 0.3 µm, in 4 units of 5 fingers |

The varactor was first drawn at L 0.5 µm with 12 fingers a side. The sizing moved it to L 0.3 µm with 20 fingers, because the channel loss grows with L² (Sizing, section Levers).

### Figures

The bench (bench/varactor_tb.sch) steps VCTRL from 0 to VDD in 25 steps with the tank common mode at VDD/2 and NW on VDD, and takes the small-signal differential capacitance and Q at 2.44 GHz. bench/varactor_cv.py finds C_min and C_max wherever they lie, the monotonic flag and the VCTRL where C crosses its middle. In the bench log of the run on commit 4b9a4e3, C_min is 14.47 fF and C_max 34.31 fF at tt, and C_max falls to 31.65 fF at ss_hot. Its netlist holds 0.76 fF of coupling from P to N and 3.59 fF from each of P and N to CTRL.

<!-- figures primitives varactor -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| varactor_balance | ≤ 3 | % | 0.0006176 | 0.0006053 | 0.0004681 | 0.0003314 | 0.0003158 | met (stretch) |
| varactor_ratio | ≥ 1.75 |  | 2.37 | 2.186 | 2.529 | 2.335 | 2.405 | met |
| varactor_monotonic | ≥ 1 |  | 1 | 1 | 1 | 1 | 1 | met |
| varactor_q_low | ≥ 100 |  | 481.9 | 481.9 | 480 | 485 | 478.9 | met (stretch) |
| varactor_q_mid | ≥ 100 |  | 460.4 | 465.7 | 452.4 | 464.2 | 456.6 | met (stretch) |
| varactor_q_high | ≥ 100 |  | 196.9 | 214.1 | 183.4 | 201.3 | 192.8 | met (stretch) |
| varactor_vctrl_half | none | V | 1.009 | 0.9183 | 1.068 | 1.027 | 0.9879 | measured (stretch) |
<!-- end figures -->

The Q rows hold the resistance of the metal, vias and contacts that Magic extracts. They leave out the gate poly, the source and drain diffusion and, above all, the channel, because the quasi-static PSP model has no channel resistance. So they are upper bounds, and varactor_q_high, which passes, says little about the real loss.

The hand estimate of one finger at VCTRL = VDD and tt is worked in tests/varactor_finger.test, at the finger of sizing/sizes.tcl. From the notes of tests/run on commit 4b9a4e3:

| Part | Estimate |
|---|---|
| channel, fed from both ends, R_ch / 12 with 1 / R_ch = g_ds0 = 66.8 µS (model operating point at V_DS = 0) | 1248 Ω |
| gate poly, contacted at both ends, 7 Ω/sq (salicided poly of the kit's rsil card) × W / (12 L) | 1.9 Ω |
| series resistance | 1.25 kΩ |
| C of the finger (quasi-static model) | 3.62 fF |
| Q = 1 / (ωRC) at 2.44 GHz | 14.4 |
| Q of the same finger in the kit's RF model (rfmode = 1, NQS and gate resistance) | 19.9 |

The channel, not the wiring, sets the varactor's loss. Together with the extracted figure (varactor_q_high at tt in the record, 196.9) the hand figure gives a Q of about 13.4 at VCTRL = VDD, a differential parallel resistance of about 25.5 kΩ at the C_max of the run on commit 4b9a4e3. That would add about 10% to the loss of the spiral's 2.47 kΩ at 27 °C. VCTRL = VDD is not the worst point. sizing/size.tcl counts the loss from the kit's RF model at every VCTRL and finds the worst where the channel is half inverted, at a Q of 7.8 at ss_cold (Sizing, section Start-up).

The C at VCTRL = VDD on the schematic is compared with a hand value from the gate area and the model's oxide (tests/varactor_bench.test). toxo = 1.9704 nm of the sg13g2_lv_pmos_psp card gives 17.5 fF/µm². In the notes of tests/run on commit 4b9a4e3 that is 105.1 fF a side on 6.0 µm² of gate and 52.6 fF differential, against 34.3 fF from the bench, a ratio of 0.652. At |V_GS| = 0.6 V the device is near but not at strong inversion, and a one-off check (not kept) found deep inversion at about 0.70 of W L C_ox. A missing side or a missing factor of 2 falls outside the test's band.

![C-V of the varactor](varactor-cv.png)

The plot was drawn by bench/varactor_plot.py for commit b67ebba (2026-12-23) and shows the varactor at L 0.5 µm with 12 fingers a side after its first redraw. It has not been drawn again for the present varactor.

The small-signal slope sits around varactor_vctrl_half, where the source has risen far enough above the gate's common mode to invert. We do not AC-couple the gates through MIM with an rppd bias, as the class-C VCO paper does, for three reasons:

- The tank swings the gate about ±0.6 V around that common mode, so in oscillation the capacitance moves over most of the range. The large-signal study of one device (w 10 µm, L 0.5 µm, 10 fingers) with its n-well on VDD moves from 15.2 fF at VCTRL = 0 through 15.9 fF at 0.4 V to 48.0 fF at VDD (bench/review/varactor_tt.spice).
- The varactor only has to span 1.5 bank LSB, which it does with margin.
- AC coupling would put two MIMs in series, which must be several times the varactor's capacitance to keep the range, and two bias paths on every gate. The bank shows their loss to be the larger cost (447 kΩ of parallel resistance per biased pair with the rhigh strings of the present unit, 163 kΩ with rppd).

The tune bench measures the large-signal curve. If the PLL needs a gain centred in VCTRL, AC coupling with a gate bias near VSS is the change to make.

### Earlier layouts

At L 0.5 µm with 12 fingers a side, the redraw of commit 9255aac gave the varactor the continuous rows of the pairs. Before is the run on commit fe2f756 and after the run on commit 2bea575:

| Figure | Before, tt | After, tt | Before, ss_hot | After, ss_hot |
|---|---|---|---|---|
| C_min | 19.71 fF | 13.77 fF | 19.80 fF | 13.86 fF |
| C_max | 43.20 fF | 37.26 fF | 40.26 fF | 34.32 fF |
| C_max / C_min | 2.19 | 2.71 | 2.03 | 2.48 |
| Q at VCTRL = VDD | 91.6 | 157 | 99.5 | 170 |
| extracted coupling P to N | 8.19 fF | 1.71 fF | | |
| extracted coupling P to CTRL, N to CTRL | 3.20, 2.21 fF | 3.95, 3.95 fF | | |
| area, wiring capacitance | 283.5 µm², 28.9 fF | 131.1 µm², 19.6 fF | | |

The redraw took 5.9 fF of wiring off C_min and left the span in fF unchanged. The metal, via and contact resistance that Magic extracts had brought Q at VCTRL = VDD down from about 9800 on the C-only netlist to 91.6, and the shorter CTRL and gate paths of the redraw raised it to 157. The hand estimate of one finger at L 0.5 µm gave a Q of 6.1 (6.8 in the RF model). Commit d55c9d6 then took the varactor to L 0.3 µm with 20 fingers. Against the run on commit 2bea575, the run on commit d55c9d6 read, over the five corners:

| Figure | L 0.5 µm, 12 fingers (2bea575) | L 0.3 µm, 20 fingers (d55c9d6) |
|---|---|---|
| varactor_ratio | 2.48 to 2.90 | 2.19 to 2.53 |
| varactor_q_high | 146 to 170 | 183 to 214 |
| varactor_q_low, varactor_q_mid | 407 to 421 | 452 to 485 |
| area | 131.1 µm² | 121.7 µm² |

## Spiral

spiral is the tank inductor, the pick of the inductor study (Inductor, section The choice). It is a symmetric octagonal spiral of 6 turns, W 10 µm, S 5 µm and d_out 360 µm on TopMetal2, with TopMetal1 cross-unders through TopVia2 and a centre tap. layout/spiral.tcl draws it polygon by polygon from the same geometry procedure that the model uses (layout/spiral_geometry.tcl), with every vertex on the 5 nm grid, every diagonal at 45 degrees and the corners at each cross-over chamfered by s(√2 - 1). Magic has no layer for the IND pins and texts, so layout/post/indmarks.py adds the 27/2 pin boxes, their LA, LB and LC texts and the 63/0 "inductor3" text from a marks file that the generator writes.

SUB is a PTAP ring, 2 µm wide with Metal1 over it, 1 µm outside the IND region, which returns the substrate current of the model's substrate network. The ring is cut for 2 µm, diffusion and Metal1 both, on the symmetry axis away from LA and LB, because a closed ring is a shorted turn. By the model's own Greenhouse routines (1.78 nH for the ring, 1.52 nH of mutual inductance to the coil, about 84.5 Ω of Metal1 at 0.110 Ω/sq, run on 2026-12-23, not kept) a closed ring would lower Q at 2.44 GHz from 9.71 to about 7.9. Neither Magic's extraction nor the kit's inductor3 holds the ring's inductance, so the rows cannot show it, and tests/spiral.test checks instead that no diffusion or Metal1 crosses the cut. The earlier spiral had one 2 × 2 µm tap in a corner of the cell.

| Port | Direction | Range | Function |
|---|---|---|---|
| LA, LB | inout | 0 to VDD | the two ends, on TopMetal1 where they cross the IND edge, to OUTP and OUTN |
| LC | test | not driven | centre tap on TopMetal2, labelled for benches |
| SUB | supply | VSS | substrate ring round the IND region (Metal1) |

The kit's KLayout LVS deck compares the spiral as an inductor3, and its w, s, d and nr_r agree with the geometry within 1%. tests/spiral.test draws the pick and one more spiral (N 4, W 8, S 3, d_out 220) and reads what the deck extracts. The generator refuses an odd number of turns, because with odd N the centre tap leaves on the far side and the kit's deck then measures d as 0.

Simulation runs on our own netlist (layout/extract.tcl). It is a Magic C extraction of the cell with the winding taken out, the inductor3 instance on LA, LC, LB and SUB with the drawn sizes, and Magic's own oxide capacitance of the winding split over LA, LC and LB as 0.171, 0.659 and 0.171. Each share reaches the SUB ring through the model's substrate network, and the model's subcircuit holds only the winding and the capacitance between turns, so that no capacitance is counted twice (design review R5). layout/extract.tcl refuses a SUB label that is missing, doubled or not on the ring. In the notes of tests/run on commit 4b9a4e3 Magic gives 452.9 fF of oxide capacitance inside IND against the model's 457.2 fF, and 4.07 fF on the leads outside IND.

### Figures

The spiral bench (bench/spiral_tb.sch) takes the differential L and Q at 2.44 GHz, LA to LB with LC open, and the SRF. bench/spiral_errors.py sets them against the model's own figures at the corner's temperature. In the notes of tests/spiral.test on commit 4b9a4e3 the bench reads L_eff 16.61 nH and Q 9.69 at 27 °C. The record names the spiral's netlist "layout", as signoff does for every cell, but for the spiral that netlist is our own extraction.

<!-- figures primitives spiral -->
Generated by bench/datasheet.py from doc/runs/primitives.csv, signoff run signoff/primitives.toml on commit ff10198 (2026-12-24), on the layout netlist; limits from the configuration. Do not edit by hand.

| Row | Limit | Unit | tt | ss_hot | ff_cold | fs | sf | Verdict |
|---|---|---|---|---|---|---|---|---|
| spiral_srf | ≥ 5.3 | GHz | 5.6 | 5.612 | 5.579 | 5.6 | 5.6 | met |
| spiral_l_err | ≥ -5, ≤ 5 | % | 0.2856 | 0.2821 | 0.2914 | 0.2856 | 0.2856 | met |
| spiral_q_err | ≥ -5, ≤ 5 | % | -0.2146 | -0.2605 | -0.1373 | -0.2146 | -0.2146 | met |
| spiral_srf_err | none | % | 0.03982 | 0.1616 | -0.009319 | 0.03982 | 0.03982 | measured (stretch) |
<!-- end figures -->

spiral_srf holds the SRF rule of the inductor study, whose derivation stands in the locked limits. The L error (spiral_l_err) comes from the leads outside IND, which the model does not hold, and the ring adds about 0.07 fF to each lead.

Before the ring (run on commit 9e8a22b, corner tap) and after it (run on commit 2bea575), at 27 °C:

| Figure | Before | After |
|---|---|---|
| SRF | 5.602 GHz | 5.600 GHz |
| L against the model | +0.27% | +0.29% |
| Q against the model | -0.20% | -0.21% |
| SRF against the model | +0.07% | +0.04% |
| area | 0.146 mm² | 0.150 mm², the 380 µm IND octagon with its leads and the ring |
| oxide capacitance of the winding, spiral kept (Magic) | 456.7 fF | 457.0 fF |
