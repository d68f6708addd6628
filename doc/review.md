# Review table

Each finding of the design review of the first plan, and each case of the second review, is named here with the test or run that covers it. A finding whose part is not built yet stands in signoff/pending with a `plan:` row.

## Design review of the first plan

| # | Finding | Covered by |
|---|---|---|
| R1 | dead oscillator passes start-up and tuning | not built yet (plan:bench:startup, plan:bench:tune) |
| R2 | detectors settle at forward bias | body-lever study, docs/body-lever.md (Gm and current at 0 to 0.5 V forward bias at the five corners, junction current at 125 °C, Eq. 3 check in tests/body_lever.test); the iso bench rows on the extracted pair_n_iso; the osc bench and the rows body_fwd_n and body_fwd_p are not built yet (plan:bench:osc) |
| R3 | current at ff_cold once the loop saturates | the inductor is chosen for the least g_L at 125 °C and reaches R_p(ff_cold) of 2.47 kΩ against the 1.7 kΩ aim (docs/inductor.md, model/sweep.tcl, tests/inductor.test); docs/body-lever.md gives the zero-bias core current at ff_cold (411 µA at 1.32 V, DC point with no tank); the sizing check is not built yet (plan:sizing:size, vco:spec:core_current) |
| R4 | inductor model has no temperature coefficient | every resistor of model/inductor.tcl and of the written inductor3 carries the TC1 of section 2.13 of the process specification (tnom 27 °C); tests/inductor.test checks R_s(125 °C) / R_s(27 °C) against a hand value and the subcircuit's L and Q at 27 and 125 °C against the model |
| R5 | inductor instance on three nets, capacitance counted twice | built: inductor3 has the kit's four pins (LA LC LB B) and w, s, d, nr_r; layout/extract.tcl puts it on four nets with the drawn sizes and splits Magic's oxide capacitance over LA, LC and LB, each share over the model's substrate network to SUB, and the subcircuit holds no oxide or substrate part (docs/inductor.md). The rows spiral_l_err and spiral_q_err hold model plus extraction within 5% of the model's complete network, and tests/inductor.test and tests/spiral.test check the split and the SRF |
| R6 | two planted faults cannot fail their rows | not built yet (plan:fault:c2_disconnected, plan:fault:msb_gate_open) |
| R7 | trnoise check blind to F and too coarse | not built yet (plan:bench:pn) |
| R8 | CI time on two cores | not built yet for the VCO benches (plan:ci:budget); with the primitives alone .ci/run took 128 s pinned to two CPUs (taskset -c 0,1) on commit f045981, 2026-12-23 |
| R9 | div2 latch has no clock path and no bias | not built yet (plan:cell:div2) |

## Second review of the plan

Four cases came from a second reading of the plan and the specification. Cases 2 and 3 were simulated on the kit's device models in bench/review (`make -C bench/review`, notes in bench/review/README.md, run on 2026-12-23). Cases 1 and 4 need the VCO, which is not built yet, so they were judged by reading the plan. Each rule below is carried by a `plan:case:` row in signoff/pending until its part is built, and by a row of our own configuration once it is.

| # | Case | Held for the plan | Rule for the part that will carry it |
|---|---|---|---|
| 1 | start-up and current are never taken at the bank code that loads the tank most | yes, by reading: the start-up and osc benches name no code, and tune reaches code 15 already oscillating | start-up, the Eq. 6 check and the osc figures also run at code 15 with the VCTRL of the lowest frequency, and each osc figure is taken at its worst code |
| 2 | varactor with its n-well on VCTRL reverses the tuning slope | yes: one 10 µm PMOS falls from 29.7 to 20.8 fF as VCTRL goes from 0 to 0.40 V and rises to 48.0 fF at VDD (varactor_tt.spice), and the same at ff_cold (varactor_ff.spice). With the n-well on VDD the slope keeps one sign at both corners | built in the varactor: the n-well has its own port NW on VDD, and the row varactor_monotonic holds the slope to one sign at every corner (commit 73b075c); the tune bench, which must use its spare dwells to show one sign of slope in oscillation, is not built yet |
| 3 | off capacitor switches turn on every half cycle | yes for the channel, not for the body diode: with drain and source resting at VSS they reach -0.58 V at 0.7 V per side and ff_cold, the off switch carries 570 µA peaks and the unit's parallel resistance falls from 45 to 4.5 kΩ; the junctions carry under 3 pA (swcap_ff.spice). Biased at VDD/2 the switch stays off, with only 1.5 mV to spare at 0.7 V | built: swcap has a BIAS port, each bank4 bit drives it from VMID when off and VSS when on, and the row swcap_off_swing holds large-signal C_off at 0.7 V per side within 10% of small signal at every corner (0.997 on commit d04fa1a) |
| 4 | a dead body-bias loop passes every row, and the C2 fault cannot fail spec:amplitude | yes, by reading: the feasibility sweep found at least 1.2 Vpp at every oscillating point against the 0.4 Vpp row, and a detector that leaves VB2 at VSS meets the 0.35 V forward-bias row | the osc bench fails its measure unless VB1 and VB2 follow the output peaks within a stated error and ripple, so that the C2 fault fails spec:amplitude with no limit changed |
