# Primitives datasheet

The primitives are drawn by our own Magic Tcl generators in layout/ and signed off by `signoff run signoff/primitives.toml`. Figures below are taken after extraction (Magic C extraction from the built GDS), at the five corners of the specification.

## Cross-coupled pairs

pair_n and pair_p are the core pairs of the VCO. Each holds two devices, A (drain OUTP, gate OUTN) and B (drain OUTN, gate OUTP), split into units placed ABBA in each row with the second row mirrored (BAAB), so that both devices share one centroid. Each row ends in a dummy whose gate, drain and source are tied to S. The gates are cross-wired inside the cell on Metal2 risers at the sides, and the source and drain strips reach Metal3 rails on their own side of each row. A body tie ring (p+ for pair_n, n+ in the n-well for pair_p) closes around the cell.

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

The generator refuses a finger under 0.6 µm. Below that the kit's own contact and via stack of one finger breaks Metal1 area (M1.d) and Metal2 space (M2.b), which a one-off sweep of the generator through `signoff run --only drc` showed at 0.3, 0.4 and 0.5 µm on 2026-12-23, with 0.6 µm clean for both device types. That sweep is not kept in the repository; tests/pair_args.test draws a 0.6 µm cell on every run, without a DRC of it.

## Results

The pair bench (bench/pair_tb.sch) holds both drains at VDD/2, steps each gate by ±1 mV and prints gm of each side, the drain current and the input-referred offset, (I_A - I_B) / gm. gm and offset are our own stretch rows in signoff/primitives.toml. Figures are from `signoff run signoff/primitives.toml` on commit 8a1d1ff (build/signoff/primitives/spec/values.csv).

| Figure | pair_n | pair_p |
|---|---|---|
| area | 146.1 µm² | 249.8 µm² |
| wiring capacitance | 25.0 fF | 38.3 fF |
| gm of A = gm of B at tt | 0.762 mS | 0.942 mS |
| gm at ss_hot | 0.398 mS | 0.500 mS |
| gm at ff_cold | 1.408 mS | 1.744 mS |
| gm at fs | 0.936 mS | 0.753 mS |
| gm at sf | 0.615 mS | 1.143 mS |
| offset sigma at tt, 30 fixed-seed samples | 6.74 mV | 2.83 mV |

The drain currents at VDD/2 and tt are 73.5 µA (pair_n) and 102.0 µA (pair_p). Note that these are bias points of the bench, not of the oscillator, whose common mode settles where the two pairs carry equal current. Start-up margin is judged by the sizing script and the start-up bench, not here.

The gm of pair_n side A at tt was compared with the square law, 2 I_D / (V_GS - V_TH), using I_D and V_TH from an operating point of the same device (tests/gm_hand.test). The law gives 1.022 mS against the bench's 0.762 mS, a ratio of 0.745, which is the overestimate expected in moderate inversion at V_GS - V_TH = 0.14 V. The test accepts 0.55 to 1.1, so a factor of 2 either way fails.
