# Primitives datasheet

The primitives are drawn by our own Magic Tcl generators in layout/ and signed off by `signoff run signoff/primitives.toml`. Every figure below comes from one run, `signoff run signoff/primitives.toml` on commit 2bea575 (2026-12-23, build/signoff/primitives/spec/values.csv and the bench logs beside it), taken after Magic's R+C extraction of the built GDS at the five corners of the specification. Where a table gives a figure before the redraw of the pairs and the varactor with shared diffusion, that figure comes from the same configuration on commit fe2f756. The figures of swcap, bank4 and the spiral before their repair name their own runs, and corebias, added later, names its own. The spiral alone is simulated on our own extraction (see Spiral).

Magic's R+C extraction holds the resistance of every metal layer, via and contact at the values of the kit's Magic extraction rules (for example 9 Ω a cut for Via1 to Via4, 17 Ω a diffusion contact, 15 Ω a poly contact). Those rules give no sheet resistance for GatPoly or diffusion, so gate poly and source and drain diffusion carry none, and the quasi-static device models hold no channel resistance. The move from C to R+C changed these figures most (C only on commit 5665e22, R+C on commit fe2f756, both with the earlier pairs and varactor):

| Figure | C only | R+C |
|---|---|---|
| pair_n gm at tt | 0.762 mS | 0.747 mS |
| pair_p gm at tt | 0.942 mS | 0.919 mS |
| swcap Q_on at ss_hot | 42.9 | 38.2 (28.1 before the via arrays of the switch path) |
| varactor Q at VCTRL = VDD, ff_cold | 8856 | 85.5 |
| varactor Q at VCTRL = 0, ss_hot | 63290 | 234 |
| pair_n_iso body current at 0.35 V, 125 °C | 26.6 nA | 11.0 nA |

The last line is an artefact of the extraction, not of the layout. With resistance extraction Magic gives each dummy (drain and source both on S) a source area of zero, so a quarter of the S diffusion leaves the junction count. The C-only netlist instead lumps the whole S area onto one device and counts more diffusion than is drawn. The redrawn pair_n has no such dummy, and its R+C netlist holds all 2.88 µm² of its drawn S diffusion.

## Present sizes

The pairs and the varactor were drawn again at the sizes of doc/sizing.md: pairs 12/24 µm (were 4/8 µm) and the varactor at L 0.3 µm with 20 fingers a side (was L 0.5 µm, 12). `signoff run signoff/primitives.toml` on commit d55c9d6 (2026-12-23) passes. The sections below keep the figures and pictures of the earlier sizes, each with its run. The rows that the new sizes moved read, over the five corners:

| Row | Earlier sizes | d55c9d6 |
|---|---|---|
| pair_n gm of one side | 4/8 µm, in Results | 1.18 to 4.10 mS |
| pair_p gm of one side | 4/8 µm, in Results | 1.49 to 5.08 mS |
| pair_n, pair_p offset, sigma of 30 samples at tt | in Results | 3.41, 1.70 mV |
| pair_n, pair_p, pair_n_iso balance, worst | in Tank-node balance | 0.099, 0.128, 0.171% |
| varactor_ratio | 2.48 to 2.90 | 2.19 to 2.53 |
| varactor_q_high | 146 to 170 | 183 to 214 |
| varactor_q_low, q_mid | 407 to 421 | 452 to 485 |
| varactor area | 131.1 µm² | 121.7 µm² |
| pair_n, pair_p, pair_n_iso area | 34.1, 56.7, 141.6 µm² | 58.0, 110.5, 190.2 µm² |

The varactor's Q rows still hold no channel resistance. sizing/size.tcl counts that loss from the kit's RF model of one finger: Q 7.8 at the worst VCTRL at ss_cold, against 3.4 at L 0.5 µm (doc/sizing.md).

## Cross-coupled pairs

pair_n and pair_p are the core pairs of the VCO. Each holds two devices, A (drain OUTP, gate OUTN) and B (drain OUTN, gate OUTP), split into units placed ABBA in each row between two dummies, with the second row mirrored (BAAB), so that both devices share one centroid. Each row is one continuous diffusion, in which neighbouring fingers share their source or drain and the dummies sit on the same diffusion, with their gates and outer ends on S. With an even number of fingers per unit (pair_p) every unit ends on S and the dummies are shorted. With an odd number (pair_n) a row must end on a drain, so each dummy is an off device between that drain and S, and the schematic holds these dummies too (M3 and M4, sized by sizing/params.tcl).

The lower row is the upper one turned by 180 degrees, with A and B exchanged, so that OUTP and OUTN see the same neighbours and wiring. The gates are contacted on the edge where their own net runs. In the upper row OUTP joins its drains and the gates of B on a short Metal2 track along the outer edge, and OUTN joins its drain and the gates of A on a Metal1 track along the inner edge. The source columns cross that track to one Metal2 source track between the rows, so S lies between every OUTP and OUTN track. OUTP rises on Metal2 at the left end and OUTN at the right. A body tie ring (p+ for pair_n, n+ in the n-well for pair_p) closes around the cell.

| Port | Function |
|---|---|
| OUTP | drain of A, gate of B |
| OUTN | drain of B, gate of A |
| S | sources and dummies |
| B | body tie ring (substrate for pair_n, n-well for pair_p) |

The sizes are stated once, in sizing/sizes.tcl. They follow the 12 nH point of the feasibility sweep in the architecture (Block) until the sizing script writes them.

| Cell | Device | Finger W | L | Fingers per device | Rows | W per device |
|---|---|---|---|---|---|---|
| pair_n | sg13_lv_nmos | 1.0 µm | 0.13 µm | 4 | 2 | 4 µm |
| pair_p | sg13_lv_pmos | 1.0 µm | 0.13 µm | 8 | 2 | 8 µm |

The generator refuses a finger under 0.6 µm. Below that the kit's own contact and via stack of one finger breaks Metal1 area (M1.d) and Metal2 space (M2.b), which a one-off sweep of the generator through `signoff run --only drc` showed at 0.3, 0.4 and 0.5 µm on 2026-12-23, with 0.6 µm clean for both device types. That sweep ran on the earlier generator, which drew every unit as its own island, and it is not kept in the repository. The floor stays for the rows with shared diffusion, which have not been swept below it. tests/pair_args.test draws a 0.6 µm cell on every run, without a DRC of it.

## Results

The pair bench (bench/pair_tb.sch) holds both drains at VDD/2, steps each gate by ±1 mV and prints gm of each side, the drain current and the input-referred offset, (I_A - I_B) / gm. gm and offset are our own stretch rows in signoff/primitives.toml.

| Figure | pair_n before | pair_n | pair_p before | pair_p |
|---|---|---|---|---|
| area | 146.1 µm² | 34.1 µm² | 249.8 µm² | 56.7 µm² |
| wiring capacitance | 25.0 fF | 7.1 fF | 38.3 fF | 11.2 fF |
| extracted coupling OUTP to S, OUTN to S | 5.15, 6.42 fF | 2.01, 2.01 fF | 7.02, 8.32 fF | 2.83, 2.83 fF |
| extracted coupling OUTP to B, OUTN to B | 2.32, 1.88 fF | 0.80, 0.80 fF | 2.89, 2.74 fF | 1.03, 1.03 fF |
| extracted coupling OUTP to OUTN | 7.01 fF | 0.56 fF | 11.37 fF | 1.03 fF |
| gm of A = gm of B at tt | 0.747 mS | 0.754 mS | 0.919 mS | 0.934 mS |
| gm at ss_hot | 0.394 mS | 0.396 mS | 0.493 mS | 0.498 mS |
| gm at ff_cold | 1.360 mS | 1.383 mS | 1.670 mS | 1.720 mS |
| gm at fs | 0.914 mS | 0.924 mS | 0.739 mS | 0.749 mS |
| gm at sf | 0.605 mS | 0.610 mS | 1.110 mS | 1.132 mS |
| offset sigma at tt, 30 fixed-seed samples | 6.78 mV | 7.89 mV | 2.85 mV | 3.51 mV |

The drain currents at VDD/2 and tt are 72.8 µA (pair_n) and 101.3 µA (pair_p). The shorter source and drain paths give back part of the gm that the wiring resistance took (about 1% of gm against the C-only netlist, 2% before).

The offset sigma moved although the devices kept their W and L. It also moves with the order of the devices in the extracted netlist, because that order decides which mismatch draw each device takes. In one-off runs outside the configuration (not kept), the netlist of the earlier pair_n gave 6.8 to 9.0 mV over 30 samples with its devices shuffled and 6.8 to 8.1 mV over 200, against 8.1 mV over 200 samples for the present layout; pair_p read 3.22 mV before and 2.98 mV after over 200 samples. We read the change as sampling spread, not as a layout effect. These are bias points of the bench, not of the oscillator, whose common mode settles where the two pairs carry equal current. Start-up margin is judged by the sizing script and the start-up bench, not here.

The gm of pair_n side A at tt was compared with the square law, 2 I_D / (V_GS - V_TH), using I_D and V_TH from an operating point of the same device (tests/gm_hand.test). The law gives 1.022 mS against the bench's 0.762 mS on the schematic netlist, a ratio of 0.745, which is the overestimate expected in moderate inversion at V_GS - V_TH = 0.14 V. The test accepts 0.55 to 1.1, so a factor of 2 either way fails.

## Tank-node balance

The balance bench (bench/balance_tb.sch) holds OUTP and OUTN of each pair at VDD/2 through voltage sources and drives first OUTP and then OUTN with 1 V AC at 2.44 GHz, every other net at AC ground. The current of the driven source gives the capacitance of that node to all other nets, devices included. For the varactor it holds P and N at VDD/2 and drives CTRL, at five VCTRL points from 0 to VDD, and the currents of the P and N sources give their capacitance to CTRL. bench/imbalance.py takes |C_A - C_B| over their mean at the worst point. Our stretch rows pair_n_balance, pair_p_balance, pair_n_iso_balance and varactor_balance hold it to 3% at every corner.

| Cell | Before: C_A, C_B | Before: imbalance | Now: C_A, C_B | Now: imbalance, worst corner |
|---|---|---|---|---|
| pair_n, OUTP and OUTN | 22.65, 23.47 fF | 3.56% | 12.27, 12.28 fF | 0.055% |
| pair_p, OUTP and OUTN | 34.48, 35.33 fF | 2.42% | 16.44, 16.44 fF | 0.005% |
| pair_n_iso, OUTP and OUTN | 22.66, 23.49 fF | 3.59% | 12.29, 12.29 fF | 0.019% |
| varactor, P and N to CTRL | 10.76, 9.77 fF at VCTRL = 0 | 9.63% | 65.67, 65.67 fF at VCTRL = VDD | 0.001% |

The capacitances are those at tt. Before the redraw the rows missed their 3% at every corner but for pair_p, and the worst corner read 3.62% (pair_n), 3.65% (pair_n_iso) and 9.73% (varactor), all at ss_hot.

tests/balance_bench.test runs the bench on pair_n's R+C extraction with its transistors taken out and compares the capacitance of OUTP and of OUTN with the sum of the extracted capacitors from that node to every other net. Both agree within 0.01% (3.37 fF of wiring on each node of the present layout, 14.47 and 15.31 fF before), and the test fails beyond 1%. The bench takes the sign of each current as it comes, and the script refuses a capacitance that is not positive.

## Isolated NMOS pair

pair_n_iso is pair_n inside an isolated p-well, so that the body of the NMOS pair can be driven (VB2 in the VCO). layout/isoring.tcl reads the pair_n GDS and wraps it. nBuLay (Magic's dnwell) lies under the whole region, an n-well ring 1.2 µm wide closes around it with an NTAP stripe on every side, pair_n's own p+ ring is the body tie inside, and a p+ substrate tie runs outside. The spacings follow the kit's nmosi.b, nmosi.c, nmosi.d and NBL.f rules, and the ports are labelled on shapes of the top cell.

| Port | Function |
|---|---|
| OUTP, OUTN, S | as in pair_n |
| BODY | isolated p-well (pair_n's body ring) |
| NISO | n-well ring over nBuLay, tied to VDD in use |
| SUB | substrate tie |

Magic's LVS does not see an open ring, so layout/checks/ring_shield.drc runs on every built GDS (`make checks`). It fails where nBuLay outside the n-well does not fill a closed n-well hole, where nBuLay stops short of the ring, and where a side of the ring has no tap contact. Following the SG13G2 Layout Rules, section 6.5 (nmosi.c, nmosi.d), it also fails where NWell over nBuLay is narrower than 0.62 µm anywhere around the hole, where NMOS active that touches nBuLay lies outside a closed hole, and where active over nBuLay comes closer than 0.39 µm to the n-well. Each cell must also hold at least the number of isolated wells that the Makefile passes to the deck (ISOLATED_WELLS, 1 for pair_n_iso and 0 for every other cell). The fault guard_ring_deleted opens the east side of the ring in isoring.tcl and must fail the deck on every `signoff run`.

The well junctions are not extracted by Magic, so the iso bench (bench/iso_tb.sch) adds the kit's isolbox model at the drawn nBuLay size of 9.63 × 9.65 µm. The kit fits isolbox in reverse only and no model holds the vertical bipolar (n+ source, p-well, nBuLay), so the body current is a lower bound. It fell from about 11 nA with the redraw of the pair, which left 2.88 µm² of n+ on S where there were 5.44 µm².

| Figure | Before | Now |
|---|---|---|
| area | 330.0 µm² | 141.6 µm² |
| wiring capacitance | 30.4 fF | 10.0 fF |
| drawn nBuLay | 14.82 × 17.06 µm | 9.63 × 9.65 µm |
| current into BODY at 0.35 V forward bias, ring at 1.32 V, 125 °C | 10.6 to 11.3 nA | 4.82 to 4.87 nA over the process corners |
| current into NISO in the same state | 0.40 nA | 0.21 nA |
| threshold drop of side A for 0.3 V forward bias (100 nA × W/L) | 40.2 mV at tt | 40.1 mV at tt, 44.4 mV at ss_hot, 38.0 mV at ff_cold, 40.7 mV at fs, 38.8 mV at sf |

The body-lever study (doc/body-lever.md) keeps the earlier nBuLay of 14.82 × 17.06 µm in its junction decks, so its junction currents at 125 °C stand for the earlier, larger well.

## Switched MIM unit

swcap is the unit of the coarse-tuning bank, as in the high-swing class-C VCO (section II.B). Two cap_cmim run from P and N to the drain (nd) and source (ns) of one LV NMOS switch, and two rhigh resistors tie nd and ns to BIAS.

The unit is point-symmetric about the centre of its switch. The generator draws the upper half (R1, C1, the nd rail and the drain straps) and the same drawing turned by 180 degrees, which holds R2, C2, the ns rail and the source straps. With an odd number of fingers the turn maps every drain strip onto a source strip, so nd and ns see the same wiring (in the R+C extraction, 0.172 fF from BIAS to each, where the earlier unit had 0.13 fF to nd and 0.74 fF to ns). The gates are contacted at both ends on the kit's Metal1 gate ring with no vias on the gate contacts, so that the drain and source straps leave over the ring on Metal2. G is picked up from both sides of the ring by a Metal2 column each, and BIAS runs on a Metal3 ring inside the substrate ring, fed by the outer head of each resistor. Each resistor is four straight rhigh bars joined on Metal2. A post-step (layout/post/extblock.py) adds the EXTBlock that Magic does not write over every poly resistor and, over every rhigh, the nSD that must equal its pSD (SG13G2 Layout Rules, section 6.4, Rhi.b). The post-step fails if a pSD polygon around a rhigh also holds diffusion or another resistor.

BIAS is the fix of second review case 3. The bank holds nd and ns at VMID (about VDD/2) while the unit is off and at VSS while it is on, so that the off switch stays off at full tank swing. With nd and ns resting at VSS the off switch conducts at every trough (bench/review/README.md).

| Port | Function |
|---|---|
| P, N | top plates, to the tank nodes (TopMetal1) |
| G | switch gate, high adds capacitance |
| BIAS | bias of nd and ns through the rhigh |
| VSS | substrate ring and switch body |

| Part | Size |
|---|---|
| C1, C2 | cap_cmim 4.3 × 4.3 µm |
| M1 | sg13_lv_nmos, 7 fingers of 2 µm, L 0.13 µm |
| R1, R2 | rhigh w 0.5 µm, 4 bars of 8 µm in series, 104.9 kΩ at tt |

The sizes stand in sizing/sizes.tcl. The unit suits the 12 nH tank of the feasibility sweep, whose whole differential capacitance is about 0.33 to 0.39 pF over 2.34 to 2.53 GHz.

### Off-state loss

Driven differentially, BIAS is a virtual ground and each of nd and ns sees C1 from its plate, its bias resistor R and a capacitance X to ground: the junctions, twice C_ds and the wiring, about 10 fF on the schematic and 25 fF in the R+C extraction. The unit's differential parallel resistance is then 2R((C1 + X)/C1)², about 7R in the extraction. A bias string whose own capacitance to ground is large stops acting as a resistor at 2.44 GHz: the rppd string of the earlier unit (eight bars of 20 µm, 82.4 kΩ) held about 15.5 fF, 12.9 fF of it in the kit model's bars and 2.7 fF on the Metal2 joints, so its ωRC was about 20, and it behaved as an RC line. Once a line is much longer than that, its input conductance is set by the ratio of sheet resistance to capacitance per length, and more length does not help. rhigh has 5.2 times the sheet resistance of rppd, and the kit models give both the same capacitance per area and per edge, so its limit lies about 2.3 times higher. A ladder sweep on the kit models (bars of 0.5 µm, 2 to 12 bars, 24 to 60 µm in all, run on 2026-12-23, not kept) put the off-state parallel resistance within 5% of its best from about 32 µm of rhigh in four or more bars. Fewer bars model the line with fewer sections and read too high, so the string is four bars of 8 µm.

| Bias string (one of two) | before | after |
|---|---|---|
| resistor | rppd, 8 bars of 20 µm | rhigh, 4 bars of 8 µm |
| DC resistance at tt (kit model) | 82.4 kΩ | 104.9 kΩ |
| capacitance of the bars (kit model, post-layout) | 12.9 fF | 1.9 fF |
| capacitance of the joints and jumpers (R+C extraction) | 2.7 fF | 1.3 fF |
| ωRC at 2.44 GHz | 20 | 5.1 |
| unit's off-state parallel resistance at tt | 163 kΩ (Q_off 16.3 at 6.54 fF) | 447 kΩ (Q_off 45.4 at 6.61 fF) |

The bar capacitances come from an AC run of one bar of each kind with postsim = 1, as Magic writes them, and both ends driven together; the joint capacitances are the extracted capacitance of the string's inner nodes (both on 2026-12-23, not kept). The off-state parallel resistance is Q_off/(ωC_off) from the swcap bench on the runs named below. tests/swcap_bench.test compares it once with the hand value 2R((C1 + X)/C1)² on the schematic at tt, with X from the bench's C_off and C1 from the MIM area: 376.0 kΩ against 386.5 kΩ (ratio 0.973); the test accepts 15%, and a unit with bias resistors half as long falls outside it.

### Switch

The redrawn unit held less capacitance on nd and ns, which left C_on/C_off room for a wider switch. The generator of commit 0877842 was run through `signoff run --only drc,lvs,pex,spec` with 5, 7 and 9 fingers of 2 µm (2026-12-23, on the working tree, not kept):

| Fingers | C_on/C_off at ff_cold (row: at least 2) | Q_on at ss_hot (stretch: at least 40) | Q_off at ss_hot |
|---|---|---|---|
| 5 | 2.44 | 38.3 | 30.7 |
| 7 | 2.10 | 52.8 | 44.1 |
| 9 | 1.90 | 66.9 | 59.3 |

Seven fingers meet swcap_q_on for the first time and keep C_on/C_off 5% above its row.

### Results

Figures are differential at 2.44 GHz. Before: the run on commit 9255aac (the unit of eight rppd bars and five fingers); after: the run on commit 2bea575.

| Figure | tt | ss_hot | ff_cold | fs | sf |
|---|---|---|---|---|---|
| C_on, before | 14.81 fF | 16.19 fF | 13.42 fF | 14.81 fF | 14.81 fF |
| C_on, after | 14.64 fF | 16.03 fF | 13.25 fF | 14.64 fF | 14.64 fF |
| C_off, before | 6.54 fF | 6.79 fF | 6.28 fF | 6.53 fF | 6.55 fF |
| C_off, after | 6.61 fF | 6.92 fF | 6.30 fF | 6.60 fF | 6.62 fF |
| C_on / C_off (row: at least 2), before | 2.26 | 2.38 | 2.14 | 2.27 | 2.26 |
| C_on / C_off, after | 2.21 | 2.32 | 2.10 | 2.22 | 2.21 |
| Q_on (stretch: at least 40), before | 59.9 | 38.2 | 80.3 | 60.3 | 58.8 |
| Q_on, after | 82.9 | 52.8 | 111.0 | 83.4 | 81.3 |
| Q_off, before | 16.3 | 16.7 | 16.1 | 16.3 | 16.4 |
| Q_off, after | 45.4 | 44.1 | 43.8 | 45.2 | 45.5 |
| C_off at 0.7 V per side over small-signal C_off (row: at most 1.1), after | 1.000 | 1.001 | 1.000 | 1.000 | 1.000 |
| lowest nd or ns at 0.7 V per side, off (stretch: at least 0), before | 0.195 V | 0.120 V | 0.273 V | 0.195 V | 0.195 V |
| lowest nd or ns, after | 0.209 V | 0.136 V | 0.285 V | 0.209 V | 0.210 V |

| Figure | before | after |
|---|---|---|
| area | 736.9 µm² | 571.2 µm² |
| wiring capacitance | 58.5 fF | 33.3 fF |

C_on at tt was compared with a hand value from the MIM area (tests/swcap_bench.test): 1.5 fF/µm² × 4.3² µm² = 27.7 fF a plate, 13.87 fF for the two in series, against 14.21 fF from the bench on the schematic (ratio 1.025). The test accepts 10%, and a netlist with one plate left out falls outside it.

## 4-bit bank

bank4 repeats the swcap unit 1, 2, 4 and 8 times (B0 to B3, B3 the MSB) in two rows of eight slots around a channel of gate and bias buses. The row below the channel is turned by 180 degrees, and the slots read 3 2 3 1 0 3 2 3 above 3 2 3 E 1 3 2 3, so that every bit but the LSB has its centroid on the middle of the array (E is an empty slot). Each bit has one bias driver, an inverter between VMID and VSS with its input on Bk, whose output feeds the BIAS of that bit's units. The top plates are joined by a TopMetal1 strip along each row. Two TopMetal2 trunks in the middle of the array, one for P and one for N, join the rows and meet each strip through 2 × 2 TopVia2 cuts, so no unit hangs on more than half a row of strip. P and N are labelled on the trunks in the channel.

The bias drivers are 4 µm wide, one finger each, both devices. With the first pick of 1 µm, the PMOS, whose source sits at VMID and so sees only about VDD/2 of gate drive, took about 130 ns at tt to bring a bias node back from -0.2 V, where the swing leaves it when its units turn off, to VMID. The tank frequency moved by up to 0.25% meanwhile. At 4 µm the same step settles within 0.001% in 40 ns (one-off runs on the VCO schematic at tt, code 14 to code 10 at VCTRL 0, 2026-12-24, not kept). The bias nodes lie behind the 105 kΩ rhigh strings, so the width does not reach the tank, and the layout area stays 11,082 µm². At ss_cold the PMOS is still near its threshold, and a code entered by turning units off reads up to 0.25% lower after the tune bench's dwell than after a dwell of 200 ns (doc/vco.md). The bank's figures below were taken with the 1 µm drivers.

| Port | Function |
|---|---|
| P, N | tank nodes (TopMetal2, middle of the array) |
| B0..B3 | bank code, high adds capacitance |
| VMID | off-state bias of the units, about VDD/2 |
| VSS | ground |

The resistance from a port to the farthest top plate in the R+C extraction fell from 3.06 Ω (P and N entered at the right end of the strips, one TopVia2 cut each) to 1.07 Ω, and the mean over the fifteen plates from 2.18 Ω to 0.71 Ω (DC solve of the extracted resistor network of P and of N, on the builds of commits 9e8a22b and 2bea575). By hand, the farthest P plate lies 91.4 µm along a 2 µm TopMetal1 strip from its trunk, 45.7 squares at 18 mΩ, 0.82 Ω, and four TopVia2 cuts at 1.1 Ω in parallel add 0.28 Ω, 1.10 Ω in all. At code 15 the series resistance of the buses costs loss as (ωC)²R, so the earlier buses added about 30 µS at ss_hot.

The bank bench (bench/bank_tb.sch) takes the differential capacitance and parallel conductance at 2.44 GHz at all 16 codes. bench/bank_steps.py finds the largest error of any code against the straight line from code 0 to code 15, in % of the LSB, and bench/bank_loss.py gives the bank's share of the tank loss: the conductance of the worst code over the spiral's g_L at 2.44 GHz and 125 °C (447.0 µS, build/study/inductor/figures.txt), with the lowest code taken on a tie. Before: the runs on commit 9255aac (capacitance) and on commit 73b0b79 (branch bank_loss: the layout of commit 9e8a22b with the new bank bench, loss; that branch did not come over into this repository when it was recovered, so the run can no longer be repeated from here); after: the run on commit 2bea575.

| Figure | tt | ss_hot | ff_cold | fs | sf |
|---|---|---|---|---|---|
| C at code 0, before | 129.6 fF | 133.3 fF | 125.6 fF | 129.5 fF | 129.7 fF |
| C at code 0, after | 122.9 fF | 127.5 fF | 118.3 fF | 122.8 fF | 123.1 fF |
| C at code 15, before | 255.2 fF | 275.8 fF | 234.4 fF | 255.2 fF | 255.2 fF |
| C at code 15, after | 245.3 fF | 266.1 fF | 224.5 fF | 245.3 fF | 245.3 fF |
| monotonic (row), after | yes | yes | yes | yes | yes |
| largest step error (stretch: at most 25%), before | 0.032% | 0.098% | 0.049% | 0.044% | 0.040% |
| largest step error, after | 0.48% | 0.43% | 0.55% | 0.48% | 0.49% |
| G at code 0, before | 100.1 µS | 101.6 µS | | | |
| G at code 0, after | 34.9 µS | 37.6 µS | 34.4 µS | 35.0 µS | 34.9 µS |
| G at code 15, before | 86.0 µS | 132.2 µS | | | |
| G at code 15, after | 47.9 µS | 78.8 µS | 33.4 µS | 47.6 µS | 48.7 µS |
| share of the tank loss at the worst code (stretch: at most 8%), before | 22.4% (code 0) | 29.6% (code 15) | 21.7% (code 0) | 22.4% (code 0) | 22.4% (code 0) |
| share of the tank loss, after | 10.7% (code 15) | 17.6% (code 15) | 7.7% (code 0) | 10.6% (code 15) | 10.9% (code 15) |
| least parallel resistance, before | 9.99 kΩ | 7.57 kΩ | 10.29 kΩ | 9.97 kΩ | 10.00 kΩ |
| least parallel resistance, after | 20.9 kΩ | 12.7 kΩ | 29.0 kΩ | 21.0 kΩ | 20.6 kΩ |

| Figure | before | after |
|---|---|---|
| area | 14649 µm² | 11082 µm² |
| wiring capacitance | 1190 fF | 750 fF |

The repair took the off state from the worst code to the best: code 0 now costs 8.4% of the tank loss at ss_hot, of which the fifteen off units give about 36 µS (2.4 µS each). The on switches now set the worst code. At ss_hot the fifteen give about 70 µS (G_on = ωC_on/Q_on, 4.65 µS each), and the rest is the series resistance of the buses. Our stretch row bank_loss_share misses its 8% aim at every corner but ff_cold and stands in signoff/pending. A wider switch would take C_on/C_off under its row (see Switch), so the sizing must count the bank's loss at code 15 in g_v of Eq. 6, where it is largest at ss_hot.

Note that code 0 still holds 123 fF at tt, of which the fifteen off units give 99 fF and the buses and trunks most of the rest (32 fF before). That is a third of the whole tank capacitance of a 12 nH tank, which leaves less room for the spiral and the core. The sizing script takes the bank's figures from here.

## Core bias

corebias feeds the core and biases the wells of its pairs from power-up (design review R10, R11 and R16). The head source M9 mirrors the diode-connected M10, whose current R_B (rppd) sets to about (VDD - V_SG)/R_B, and drives VT, the sources of pair_p. M9 and M10 are drawn by pair.tcl with a net map of their own: two rows of 20 fingers of M9, 2 of M10 and 20 of M9, the lower row turned by 180 degrees, so that M10 sits at the centroid of M9, with a dummy on VDD at each row end. R_B and the rhigh strings are straight bars joined on Metal2 by swcap's resistor code, and the post-step adds their EXTBlock and the nSD of every rhigh.

The hold nodes start from a forward bias that falls with temperature. M11, one more finger of the mirror, feeds the NMOS diode MN1 in weak inversion, whose V_GS falls by about 0.56 mV/K (VB2 of 0.302 V at -40 °C and 0.227 V at 125 °C over 0.8, in a one-off run of the bench on the schematic at tt, 2026-12-23, not kept), and R1 and R2 (rhigh) take 0.8 of it to VB2. MN2 mirrors MN1 into the PMOS diode MP1, whose n-well is on VT, and R3 and R4 take 2/3 of its V_SG below VT to VB1. In the VCO the detectors pull VB2 and VB1 back as the swing grows, and corebias holds the nodes only through R1 || R2 (about 65 kΩ) and R3 || R4 (about 109 kΩ).

| Port | Function |
|---|---|
| VDD, VSS | supply |
| VT | head source output, to the sources of pair_p |
| VB2 | forward bias of the NMOS pair's isolated p-well, above VSS |
| VB1 | forward bias of the PMOS pair's n-well, below VT |

| Part | Size |
|---|---|
| M9 | sg13_lv_pmos, 80 fingers of 1 µm, L 0.5 µm |
| M10 | sg13_lv_pmos, 4 fingers of 1 µm, L 0.5 µm (M9:M10 = 20:1) |
| M11 | sg13_lv_pmos, 1 finger of 1 µm, L 0.5 µm |
| R_B | rppd w 0.5 µm, 3 bars of 20 µm |
| MN1, MN2 | sg13_lv_nmos, 2 µm, L 0.5 µm |
| MP1 | sg13_lv_pmos, 4 µm, L 0.5 µm, n-well on VT |
| R1, R2, R3, R4 | rhigh w 0.5 µm, 2, 8, 8 and 4 bars of 12.5 µm |

The corebias bench (bench/corebias_tb.sch) holds VT with an ideal source. It prints the output current against VT from 0.6 V to VDD, and at VT = 0.9 V, about where VT sits in oscillation at ss_hot, the output current, the supply current, the current of the reference branches together (supply less output), the output resistance from VT = 0.85 and 0.95 V, and VB2 and VT - VB1. Our rows hold the supply to the core's 600 µA and the forward bias at 125 °C to the 0.35 V of body_fwd_n and body_fwd_p, and stretch rows print the output current and resistance and aim the cold bias at 0.25 to 0.35 V. The rows at -40 and 125 °C run each corner's process and VDD at that temperature, so the ss_hot column at -40 °C is the slow-and-cold crossing. Figures from the run on commit 00407d4 (R+C extraction):

| Figure | tt | ss_hot | ff_cold | fs | sf |
|---|---|---|---|---|---|
| output current at VT = 0.9 V | 356 µA | 240 µA | 494 µA | 343 µA | 370 µA |
| supply current, reference branches included (row: at most 600 µA) | 386 µA | 262 µA | 535 µA | 372 µA | 401 µA |
| output resistance at VT = 0.9 V | 6.8 kΩ | 1.9 kΩ | 9.4 kΩ | 7.2 kΩ | 6.5 kΩ |
| VB2 - VSS at -40 °C (stretch: 0.25 to 0.35 V) | 0.306 V | 0.330 V | 0.283 V | 0.285 V | 0.327 V |
| VT - VB1 at -40 °C (stretch: 0.25 to 0.35 V) | 0.320 V | 0.331 V | 0.306 V | 0.334 V | 0.306 V |
| VB2 - VSS at 125 °C (row: at most 0.35 V) | 0.232 V | 0.250 V | 0.215 V | 0.212 V | 0.254 V |
| VT - VB1 at 125 °C (row: at most 0.35 V) | 0.270 V | 0.278 V | 0.258 V | 0.284 V | 0.255 V |

At ss_hot M9 has only 0.18 V across it at VT = 0.9 V and runs near triode, hence the low output resistance there; the sizing counts the head source's current at the core's own VT. The supply at ff_cold leaves 65 µA to the 600 µA row at VT = 0.9 V, where the head source gives 494 µA and the reference branches 41 µA.

| Figure | |
|---|---|
| area | 1631.7 µm² (46.8 × 34.8 µm) |
| wiring capacitance | 120.5 fF |

## Varactor

varactor is the fine tuning of the tank: LV PMOS inversion varactors with their gates on P and N and their sources and drains on CTRL (VCTRL). The array is drawn by the pair generator's own routine with a different net map (layout/varactor.tcl), so it keeps the common-centroid ABBA rows, the turned second row, the continuous diffusion and the dummies of the pairs. Every gate is contacted at both ends. The contacts of each run of neighbouring gates on one net are joined by a Metal1 bar on each edge, and one Metal2 strap over a gate of the run ties the two bars. In the upper row P runs on a Metal2 track beyond the outer bars and N on a Metal1 track beyond the inner bars, and the turned lower row does the same with P and N exchanged, so CTRL couples to P and N alike. The kit's svaricap is not used, because its transients abort at 60 °C and above and Magic cannot extract it.

The n-well has its own port, NW, which the VCO ties to VDD. With the n-well on CTRL, as first planned, the gate also accumulates at the top of the tank swing, and the tuning slope changes sign inside the control range (second review case 2, bench/review/README.md). The row varactor_monotonic now holds the slope to one sign at every corner.

| Port | Function |
|---|---|
| P, N | gates, to the tank nodes |
| CTRL | sources and drains, VCTRL from 0 to VDD |
| NW | n-well, VDD |

| Part | Size |
|---|---|
| each side (P, N) | sg13_lv_pmos, 12 fingers of 1 µm, L 0.5 µm, in 4 units of 3 fingers |

The bench (bench/varactor_tb.sch) steps VCTRL from 0 to VDD in 25 steps with the tank common mode at VDD/2 and NW on VDD, and takes the small-signal differential capacitance and Q at 2.44 GHz. bench/varactor_cv.py finds C_min and C_max wherever they lie, the monotonic flag and the VCTRL where C crosses its middle.

| Figure | tt | ss_hot | ff_cold | fs | sf |
|---|---|---|---|---|---|
| C_min | 13.77 fF | 13.86 fF | 13.75 fF | 13.71 fF | 13.83 fF |
| C_max | 37.26 fF | 34.32 fF | 39.88 fF | 36.48 fF | 38.02 fF |
| C_max / C_min (row: at least 1.75) | 2.71 | 2.48 | 2.90 | 2.66 | 2.75 |
| monotonic (row) | yes | yes | yes | yes | yes |
| VCTRL at mid C | 1.00 V | 0.91 V | 1.06 V | 1.02 V | 0.98 V |
| Q at VCTRL = 0 (stretch: at least 100) | 421 | 418 | 421 | 422 | 419 |
| Q at VCTRL = VDD/2 (stretch: at least 100) | 410 | 410 | 407 | 412 | 407 |
| Q at VCTRL = VDD (stretch: at least 100) | 157 | 170 | 146 | 160 | 153 |
| area | 131.1 µm² | | | | |
| wiring capacitance | 19.6 fF | | | | |
| extracted coupling P to N | 1.71 fF | | | | |
| extracted coupling of P and of N to CTRL | 3.95 fF each | | | | |

Against the layout before the redraw, at tt and at ss_hot, the corner of the least ratio:

| Figure | Before, tt | Now, tt | Before, ss_hot | Now, ss_hot |
|---|---|---|---|---|
| C_min | 19.71 fF | 13.77 fF | 19.80 fF | 13.86 fF |
| C_max | 43.20 fF | 37.26 fF | 40.26 fF | 34.32 fF |
| C_max - C_min | 23.49 fF | 23.49 fF | 20.46 fF | 20.46 fF |
| C_max / C_min | 2.19 | 2.71 | 2.03 | 2.48 |
| Q at VCTRL = VDD | 91.6 | 157 | 99.5 | 170 |
| extracted coupling P to N | 8.19 fF | 1.71 fF | | |
| extracted coupling P to CTRL, N to CTRL | 3.20, 2.21 fF | 3.95, 3.95 fF | | |
| area, wiring capacitance | 283.5 µm², 28.9 fF | 131.1 µm², 19.6 fF | | |

The redraw took 5.9 fF of wiring off C_min and left the span in fF unchanged.

The Q figures hold the resistance of the metal, vias and contacts that Magic extracts, which brought Q at VCTRL = VDD down from about 9800 on the C-only netlist to 91.6 on the previous layout. The shorter CTRL and gate paths of the redraw raised it to 157. They still leave out the gate poly, the source and drain diffusion, and above all the channel, because the quasi-static PSP model has no channel resistance. So they remain upper bounds, and the stretch row varactor_q_high, which now passes at every corner, says little about the real loss.

Hand estimate of one finger at VCTRL = VDD and tt, worked in tests/varactor_finger.test:

| Part | Estimate |
|---|---|
| channel, fed from both ends, R_ch / 12 with 1 / R_ch = g_ds0 = 46.4 µS (model operating point at V_DS = 0) | 1794 Ω |
| gate poly, contacted at both ends, 7 Ω/sq (salicided poly of the kit's rsil card) × W / (12 L) | 1.2 Ω |
| series resistance | 1.80 kΩ |
| C of the finger (quasi-static model) | 5.94 fF |
| Q = 1 / (ω R C) at 2.44 GHz | 6.1 |
| Q of the same finger in the kit's RF model (rfmode = 1, NQS and gate resistance) | 6.8 |

The channel, not the wiring, sets the varactor's loss. Together with the extracted 157 the hand figure gives a Q of about 5.9 at VCTRL = VDD, a differential parallel resistance of about 10.3 kΩ at C_max, which would add about 24% to the loss of the spiral's 2.47 kΩ at 27 °C. The channel term grows with L², so the sizing must count this loss and weigh a shorter L against C_max. About 5.4 fF of C_min is wiring, 1.7 fF of it directly between P and N. Note that the minimum of 1.75 was derived for the C_min of the previous layout (19.8 fF at ss_hot): it asks for 1.5 bank LSB (14.0 fF at ss_hot, whose LSB of 9.34 fF is the largest). The range in fF is what counts, and the redraw left it at 20.5 fF at ss_hot.

The C at VCTRL = VDD on the schematic was compared with a hand value from the gate area and the model's oxide (tests/varactor_bench.test). toxo = 1.9704 nm of the sg13g2_lv_pmos_psp card gives 17.5 fF/µm², so 105.2 fF a side and 52.6 fF differential, against 34.5 fF from the bench, a ratio of 0.656. At |V_GS| = 0.6 V the device is near but not at strong inversion, and a one-off check (not kept) found deep inversion at about 0.70 of W L C_ox. The test accepts 0.47 to 0.92, so a missing side or a missing factor of 2 fails.

![C-V of the varactor](varactor-cv.png)

The small-signal slope sits between about 0.8 V and 1.1 V of VCTRL at every corner, where the source has risen far enough above the gate's common mode to invert. We do not AC-couple the gates through MIM with an rppd bias, as the class-C VCO paper does, for three reasons. The tank swings the gate about ±0.6 V around that common mode, so in oscillation the capacitance moves over most of the range: the large-signal study of one device with its n-well on VDD moves from 15.2 fF at VCTRL = 0 through 15.9 fF at 0.4 V to 48.0 fF at VDD (varactor_tt.spice in bench/review). The varactor only has to span 1.5 bank LSB, which it does with margin. And AC coupling would put two MIMs in series, which must be several times the varactor's 20 to 45 fF to keep the range, and two bias paths on every gate, whose loss the bank shows to be the larger cost (447 kΩ of parallel resistance per biased pair with the rhigh strings of the present unit, 163 kΩ with rppd). The tune bench measures the large-signal curve, and if the PLL needs a gain centred in VCTRL, AC coupling with a gate bias near VSS is the change to make.

## Spiral

spiral is the tank inductor, the pick of the inductor study (doc/inductor.md): a symmetric octagonal spiral of 6 turns, W 10 µm, S 5 µm and d_out 360 µm on TopMetal2, with TopMetal1 cross-unders through TopVia2 and a centre tap. layout/spiral.tcl draws it polygon by polygon from the same geometry procedure that the model uses (layout/spiral_geometry.tcl), with every vertex on the 5 nm grid, every diagonal at 45 degrees and the corners at each cross-over chamfered by s(√2 - 1). Magic has no layer for the IND pins and texts, so layout/post/indmarks.py adds the 27/2 pin boxes, their LA, LB and LC texts and the 63/0 "inductor3" text from a marks file that the generator writes. SUB is a PTAP ring, 2 µm wide with Metal1 over it, 1 µm outside the IND region, which returns the substrate current of the model's substrate network (below). The ring is cut for 2 µm, diffusion and Metal1 both, on the symmetry axis away from LA and LB, because a closed ring is a shorted turn: by the model's own Greenhouse routines (1.78 nH for the ring, 1.52 nH of mutual inductance to the coil, about 84.5 Ω of Metal1 at 0.110 Ω/sq, run on 2026-12-23, not kept), a closed ring would lower Q at 2.44 GHz from 9.71 to about 7.9. Neither Magic's extraction nor the kit's inductor3 holds the ring's inductance, so the rows below cannot show it; tests/spiral.test checks that no diffusion or Metal1 crosses the cut. The earlier spiral had one 2 × 2 µm tap in a corner of the cell.

| Port | Function |
|---|---|
| LA, LB | the two ends, on TopMetal1 where they cross the IND edge, to OUTP and OUTN |
| LC | centre tap on TopMetal2, labelled for benches and not driven |
| SUB | substrate ring round the IND region (Metal1) |

The kit's KLayout LVS deck compares the spiral as an inductor3, and its w, s, d and nr_r agree with the geometry within 1% (tests/spiral.test draws the pick and one more spiral, N 4, W 8, S 3, d_out 220, and reads what the deck extracts). The generator refuses an odd number of turns: with odd N the centre tap leaves on the far side, and the kit's deck then measures d as 0.

Simulation runs on our own netlist (layout/extract.tcl). It is a Magic C extraction of the cell with the winding taken out, the inductor3 instance on LA, LC, LB and SUB with the drawn sizes, and Magic's own oxide capacitance of the winding (452.9 fF) split over LA, LC and LB as 0.171, 0.659 and 0.171. Each share reaches the SUB ring through the model's substrate network, and the model's subcircuit holds only the winding and the capacitance between turns, so that no capacitance is counted twice (R5). layout/extract.tcl refuses a SUB label that is missing, doubled or not on the ring. The spiral bench (bench/spiral_tb.sch) takes the differential L and Q at 2.44 GHz, LA to LB with LC open, and the SRF, and bench/spiral_errors.py sets them against the model's own figures at the corner's temperature.

Before: the run on commit 9e8a22b (corner tap); after: the run on commit 2bea575 (ring).

| Figure | tt, fs, sf (27 °C) | ss_hot (125 °C) | ff_cold (-40 °C) |
|---|---|---|---|
| L at 2.44 GHz (L_eff of the whole network), after | 16.61 nH | 16.58 nH | 16.71 nH |
| Q at 2.44 GHz, after | 9.69 | 8.80 | 9.66 |
| SRF (locked row: at least 5.3 GHz), before | 5.602 GHz | 5.614 GHz | 5.581 GHz |
| SRF, after | 5.600 GHz | 5.612 GHz | 5.579 GHz |
| L against the model (row: within 5%), before | +0.27% | +0.27% | +0.28% |
| L against the model, after | +0.29% | +0.28% | +0.29% |
| Q against the model (row: within 5%), before | -0.20% | -0.25% | -0.12% |
| Q against the model, after | -0.21% | -0.26% | -0.14% |
| SRF against the model (stretch, no limit), before | +0.07% | +0.19% | +0.02% |
| SRF against the model, after | +0.04% | +0.16% | -0.01% |

| Figure | before | after |
|---|---|---|
| area | 0.146 mm² | 0.150 mm², the 380 µm IND octagon with its leads and the ring |
| oxide capacitance of the winding, spiral kept (Magic) | 456.7 fF | 457.0 fF |

The remaining +0.29% in L is the 3.9 fF of the leads outside the IND region, which the model does not hold; the ring adds about 0.07 fF to each lead.
