# VCO

The VCO is drawn as a schematic from the primitives alone (schematic/vco.sch) at the sizes of sizing/sizes.tcl, and `signoff run signoff/vco.toml` runs its steady-oscillation rows on that schematic at the six corners. Its layout and extraction are not built yet, so every row stands on signoff/pending with the schematic item beside it. Every figure below comes from `signoff run signoff/vco.toml` on commit 57ba44e (2026-12-23, build/signoff/vco/spec), unless its run is named beside it.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| OUTP, OUTN | out | about 0 to VDD | tank nodes, loaded by the prescaler |
| VCTRL | in | 0 to VDD | varactor control |
| B0..B3 | in | VSS or VDD | bank code, B3 the MSB, high adds capacitance |
| VDD, VSS | supply | 1.08 to 1.32 V, 0 | |
| VB1 | test | VT less 0 to 0.35 V | n-well of pair_p and of the PMOS detectors, held on C1 to VDD |
| VB2 | test | VSS plus 0 to 0.35 V | isolated p-well of pair_n_iso and of the NMOS detectors, held on C2 to VSS |
| VT | test | about 0.85 to 1.05 V | head source output, sources of pair_p |
| LC | test | tank common mode | spiral centre tap, also VMID of bank4 |

## Schematic

| Instance | Cell | Connections |
|---|---|---|
| xcb | corebias | VDD VT VB1 VB2 VSS |
| xpp (M1, M2) | pair_p, 24 × 1 µm a side | OUTP OUTN, S on VT, well on VB1 |
| xpn (M7, M8) | pair_n_iso, 12 × 1 µm a side | OUTP OUTN, S on VSS, BODY on VB2, NISO on VDD |
| xdp (M3, M4) | det_p, 2 × 1 µm a side | OUTP OUTN, S and well on VB1 |
| xdn (M5, M6) | det_n, 2 × 1 µm a side | OUTP OUTN, S and body on VB2 |
| C1, C2 | cap_cmim, 19.5 µm square | VDD to VB1, VB2 to VSS |
| xbank | bank4 | OUTP OUTN B0..B3, VMID on LC |
| xvar | varactor, L 0.3 µm, 20 fingers a side | OUTP OUTN, CTRL on VCTRL, NW on VDD |
| xl | spiral | LA on OUTP, LB on OUTN, LC, SUB on VSS |

The detectors are cross-coupled pairs drawn by pair.tcl with their own sizes (det_n, det_p in sizing/sizes.tcl, as size.tcl takes them), each with its row-end dummy on OUTP. bank4 takes VMID, the level of its off-state bias, from the centre tap: LC sits at the tank common mode, which is where the off switch's drain and source must rest to stay off at full swing, and the bias strings draw no DC current from it. The architecture lists no VMID port, and the centre tap is otherwise undriven.

The spiral's model holds only the winding; its oxide network comes with our extraction (architecture, Inductor model). The simulation netlist, build/sim/vco.spice, is the schematic with the spiral as it is signed off (build/extract/spiral.spice), written by the Makefile. Everything else is the schematic: no wiring of the primitives, no tank routes. The pairs, bank and varactor on the extracted netlists add about 70 fF, so the schematic's frequencies lie well above the band (below).

## Osc bench

bench/osc_tb.sch ramps VDD from 0 in 50 ns, kicks the tank with a 10 µA current pulse of 0.3 ns at 60 ns, and runs to 500 ns with the step bounded at 10 ps (40 points a period at 2.5 GHz). Each output carries 8 fF to VSS for the div2 clock input, 4 fF differential, the prescaler allowance of the sizing. It runs four cases: code 0 and code 15, each with VCTRL at 0 and at VDD. bench/osc.py takes the last 300 ns of each case through bench/envelope.py, the envelope and frequency routine that start-up and tune will share.

- The run counts only where the envelope of OUTP - OUTN holds at least 0.4 Vpp and moves under 1% over the last 300 ns, with at least 20 whole periods.
- The body loop counts only where VB2 lies within 100 mV of the lower peak of the outputs and VB1 within 100 mV of the upper peak, a peak past VSS or VT taken at that rail, and neither ripples by more than 50 mV in a period. The divider of corebias pulls the nodes off the peaks by up to 75 mV (fs) and C1 and C2 hold the ripple to 21 mV (ff_cold) on this run. Without C2, VB2 ripples by 94 to 220 mV.
- Otherwise osc.py exits with the reason, which voids the run and fails every osc row.

Each figure is the worst of the four cases: the least amplitude, the largest current and forward bias, the least VT.

| Corner | vpp_diff (V) | idd_ua (µA) | vfwd_n (V) | vfwd_p (V) | VB2, VB1, VT (V) | f, code 15 to code 0 (GHz) | hold error, ripple (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.932 | 392.2 | 0.066 | 0.116 | 0.061, 0.956, 0.951 | 2.245 to 3.089 | 62, 10.6 |
| ss_hot | 1.393 | 287.7 | 0.128 | 0.167 | 0.126, 0.734, 0.858 | 2.213 to 3.148 | 67, 4.9 |
| ff_cold | 2.309 | 533.7 | 0.060 | 0.145 | 0.049, 1.050, 1.045 | 2.254 to 3.007 | 49, 21.1 |
| fs | 1.880 | 380.0 | 0.063 | 0.117 | 0.058, 0.867, 0.943 | 2.250 to 3.096 | 75, 10.6 |
| sf | 1.982 | 404.8 | 0.069 | 0.115 | 0.064, 0.973, 0.961 | 2.240 to 3.082 | 62, 11.3 |
| ss_cold | 1.569 | 259.1 | 0.104 | 0.171 | 0.103, 0.811, 0.919 | 2.221 to 3.152 | 58, 4.6 |

| Row | Bound | Worst on the schematic |
|---|---|---|
| amplitude | ≥ 0.4 V | 1.393 V at ss_hot |
| core_current | ≤ 600 µA | 533.7 µA at ff_cold |
| body_fwd_n | ≤ 0.35 V at ss_hot | 0.128 V |
| body_fwd_p | ≤ 0.35 V at ss_hot | 0.167 V |

The amplitude is 3.3 to 5.5 times what size.tcl estimates from the DC current (0.418 Vpp at ss_cold, doc/sizing.md): in oscillation the core draws 259 µA at ss_cold against 81 µA at its DC point, and with that swing the detectors take both wells to within 0.1 to 0.17 V of zero forward bias. The worst case of every row is code 15, where the bank loads the tank most. The frequencies are no band figures: the wiring that the extraction adds is missing, and band_low and band_high come from the tune bench on the extracted netlist.

## Body loop against bodies tied, ss_cold

One-off runs of the osc bench at ss_cold, code 15, VCTRL 0, kept from t = 0, on the simulation netlist and on a copy of it with the NMOS pair's body on VSS and the PMOS pair's well on VT (run on the tree of commit 57ba44e, 2026-12-23, not kept):

| | Loop | Bodies tied |
|---|---|---|
| amplitude | 1.586 Vpp | does not start |
| supply current | 258.3 µA | 55.4 µA |
| start-up, t90 from VDD at 0 | 106.9 ns | — |
| VB2, VT - VB1 in oscillation | 0.097 V, 0.110 V | — |

With the bodies tied the core at ss_cold stays at its DC point, which is the cliff of design review R16. The forward bias of corebias from power-up is what starts it, and the detectors then take most of it back.

## Fault: C2 disconnected

tests/faults/c2_open.patch moves the top plate of C2 from VB2 to a net of its own. On the patched copy VB2 ripples by 94 to 220 mV at code 0 and the osc bench refuses the run at all six corners (build/signoff/vco/faults/c2_disconnected), so amplitude/schematic has no value. signoff counts a fault as caught only where an item goes from pass to fail, and reports this one as an error, so the fault stands on signoff/pending (vco:faults:c2_disconnected). The amplitude itself would not have caught it: without C2 the core still swung 1.8 Vpp at ss_cold, code 0, VCTRL 0 (one-off run on the schematic with the spiral's model alone, before its oxide network was added, 2026-12-23, not kept), which is why the bench checks the loop (design review R13). The schematic holds no junction capacitance of the isolated well, which on the extracted netlist adds to what holds VB2; the fault must be confirmed there again.

## Start-up and tune benches, outside CI

bench/startup_tb.sch powers the VCO up from VDD at 0 (50 ns ramp) with a kick of about 1 mV (1 µA for 0.35 ns across the tank at 60 ns) and runs 4 µs at a step bounded at 30 ps, at three cases: code 15 at 0.9 VDD on VCTRL (the case of most loss of sizing/size.tcl, 0.875 to 0.958 VDD at the start-up corners), code 15 at VDD (the lowest frequency, band_low) and code 0 at 0 (band_high). bench/startup.py gives t90 from t = 0, and only for a power-up that passes the oscillation test.

bench/tune_tb.sch runs one transient per corner: 300 ns of power-up, then 39 dwells of 250 ns in which PWL sources step the code and VCTRL (codes 0 to 15 at VCTRL 0, code 15 at 0.25, 0.5 and 0.75 VDD, codes 15 to 0 at VDD, code 0 at 0.75, 0.5 and 0.25 VDD, code 8 at VDD/2). The step is bounded at 10 ps. bench/tune.py takes the frequency of the last 100 ns of each dwell, after the oscillation test over those 100 ns, and gives f_low_ghz, f_high_ghz, hole_mhz (bench/coverage.py), f_fix_ghz and slope_reversals over the VCTRL sweeps at codes 0 and 15.

Neither bench is in signoff/vco.toml. They run through bench/outside_ci.toml (`signoff sim bench/outside_ci.toml startup --schematic`), because they do not fit CI's hour on two CPUs. A 4 µs power-up took 143 s of one core on the schematic at ss_cold, code 15 (0.036 s a simulated ns; one-off run, 2026-12-23). Three cases at six corners come to 43 CPU-minutes. The locked row startup_mc runs the same bench for 30 samples, 214 CPU-minutes more. The fault pair_width_halved adds another 43. A 60-minute run on two CPUs has 120 CPU-minutes, and the rest of .ci/run takes about 46 of them (signoff/pending, plan:bench:startup and plan:bench:tune).

The trapezoidal rule shortens the period by about (ωh)²/12, 0.2% at 10 ps and 1.9% at 30 ps at 2.5 GHz. So the osc frequencies of this note read about 0.2% low, and the tune bench uses the 10 ps step. A one-off run of the osc bench at a 5 ps step (tt, code 15, VCTRL 0, 2026-12-23, not kept) read 2.3150 GHz against 2.3119 GHz at 10 ps. That is 0.13% higher, as the rule gives (0.18% less 0.04%), and amplitude and current moved by under 0.05%.

### Start-up on the schematic

`signoff sim bench/outside_ci.toml startup --schematic` on the bench and netlist of commit ce96926 (2026-12-23, six corners; the 30 samples of startup_mc were stopped after two, for time). The waveforms were post-processed by bench/startup.py of that commit.

| Corner | t90, most loss (µs) | t90, code 15 at VDD (µs) | t90, code 0 at 0 (µs) | settled, code 15 at VDD (Vpp) |
|---|---|---|---|---|
| tt | 0.0585 | 0.0592 | 0.0495 | 1.936 |
| ss_hot | 0.0742 | 0.0739 | 0.0583 | 1.395 |
| ff_cold | 0.0491 | 0.0493 | 0.0458 | 2.311 |
| fs | 0.0594 | 0.0599 | 0.0502 | 1.884 |
| sf | 0.0592 | 0.0590 | 0.0493 | 1.985 |
| ss_cold | 0.1192 | 0.1230 | 0.0771 | 1.574 |

The row startup (at most 2 µs) holds at every corner, with 0.123 µs at ss_cold as the worst. Both band-edge codes power up at every corner (design review R17). t90 includes the 50 ns of the supply ramp and the 60 ns before the kick.

### Tuning on the schematic

The tune bench does not run clean yet. With 5 ns edges on the PWL sources, as committed (`signoff sim bench/outside_ci.toml tune --schematic` on the tree of commit 67da9ee, 2026-12-23), ngspice stops with 'timestep too small' on the VCTRL source at a breakpoint at ss_hot, sf and ss_cold. At tt, ff_cold and fs the envelope still moves 1.1 to 1.4% over the last 100 ns of an early dwell (codes 1 and 3 at VCTRL = 0), so dwells of 250 ns are too short for the body loop to settle after a code step. One earlier run, at tt with 1 ns edges, passed every dwell. It read:

| Figure | tt, schematic |
|---|---|
| f_low_ghz (code 15, VCTRL = VDD) | 2.2453 |
| f_high_ghz (code 0, VCTRL = 0) | 3.0890 |
| hole_mhz | 0 |
| f_fix_ghz (code 8, VDD/2) | 2.5824 |
| slope_reversals at codes 0 and 15 | 0 |

That run was of the bench of commit 7b0df1e; its other corners stopped at a breakpoint (ss_hot, ss_cold) or were refused by the post of that commit for repeated time points, which bench/envelope.py now merges. Its band edges agree with the osc bench at the same codes (2.2453 and 3.0891 GHz). The top lies far above 2.53 GHz because the schematic lacks the wiring (see Schematic).

### Fault: NMOS pair width halved

A one-off run on a copy with pair_n at 6 × 1 µm a side (pair_n_w 12u to 6u in sizing/sizes.spice; 2026-12-23, not kept) started at both corners where a catch was expected: t90 0.308 µs at ss_cold and 0.085 µs at ss_hot, against the row's 2 µs. With the forward bias from power-up and the head source, the half-width core starts everywhere, so the fault cannot fail spec:startup. It stays a listed miss (signoff/pending, plan:fault:pair_width_halved). The start-up margin is not narrowed to catch it (design review R18).

## Start-up and tune post-processing

bench/envelope.py holds the one envelope and frequency routine. It gives the per-period peak-to-peak of OUTP - OUTN between rising crossings, with each peak taken on a parabola through the extreme sample and its neighbours. It applies the oscillation test: at least 0.4 Vpp at the end, at least 20 periods, and the means of six equal parts of the window within 1% of the last. It also gives t90, the end of the first period at 90% of the settled envelope, and the worst-case pick. The block means replace a period-by-period spread: at a 30 ps step, the peak-to-peak of a clipped 3 GHz waveform beats with the step by about 2% (ff_cold, code 0), which would refuse a settled core.

bench/osc.py, bench/startup.py and bench/tune.py all use it. The osc figures of this note were taken before the parabola, and on the same waveforms they read up to 0.1% higher now (vpp_diff 1.934 against 1.932 V at tt). bench/coverage.py takes the frequency range of each code at VCTRL = 0 and VDD. It gives the lowest and highest frequency, the MHz of 2.34 to 2.53 GHz that no code reaches, and the sign of the tuning slope over a VCTRL sweep with its reversals.

## Tests

| Test | Covers |
|---|---|
| tests/osc.test | bench/osc.py on synthetic waveforms from tests/cases/osc_waves.py: a good loop passes; VB2 stuck at VSS, VB1 101 mV off its peak and 51 mV of ripple fail, 99 mV and 49 mV pass; a core that does not run, an envelope still growing, a garbled and a missing waveform fail; the least amplitude in the second and the third case, the worst pick in both orders and with a tie |
| tests/startup.test | bench/startup.py on power-ups from tests/cases/startup_waves.py: a clean start of 1.0 (1 - exp(-(t - 100 ns)/50 ns)) Vpp gives t90 within one period (1 ns) of the hand 215.13 ns; a core that never starts, one still growing and one that squegs fail |
| tests/coverage.test | bench/coverage.py on tests/cases/coverage_*.txt: overlapping ranges and the same in reversed code and frequency order give hole 0; a gap in the middle (20 MHz), at the low edge (20 MHz) and at the high edge (30 MHz) are found; a garbled and an empty list fail; the slope sign of a falling and a rising sweep, and one reversal at the first and at the last step |
| tests/tune.test | bench/tune.py on a synthetic run of the schedule from tests/cases/tune_waves.py (f = 2.62 - 0.02 code - 0.03 VCTRL/VDD GHz): f_low 2.29, f_high 2.62, no hole, f_fix 2.445 GHz, no reversal; a dwell that does not run fails with its dwell named |
| tests/osc_freq.test | the settled frequency at tt, code 15, VCTRL 0 (2.3119 GHz) against 1/(2π√(LC)) from the spiral model's L of 13.45 nH with its own 61.0 fF, the extracted bank and varactor and the pairs and detectors at their power-up capacitance, 343.6 fF: 2.1576 GHz, ratio 1.072, accepted from 0.9 to 1.15 |

## Cost

The osc bench takes about 0.08 s of one core per simulated ns on the schematic (a one-off timing at tt), 16 CPU-minutes for the four cases at six corners, and as much again for the fault run (run on 57ba44e, 8 cores, 156 s and 152 s). .ci/run on a clean clone of commit fcbf6b9, pinned to two CPUs with an empty HOME, took 23 min 4 s with it (451 passed, 0 failed).
