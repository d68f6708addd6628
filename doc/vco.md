# VCO

The VCO is drawn as a schematic from the primitives alone (schematic/vco.sch) at the sizes of sizing/sizes.tcl, and `signoff run signoff/vco.toml` runs its osc and start-up rows on that schematic at the six corners, with the 30 mismatch samples of startup_mc at tt. Its layout and extraction are not built yet, so every row stands on signoff/pending with the schematic item beside it. Every figure below comes from `signoff run signoff/vco.toml --only spec,faults` on the tree of commit 21ebeee (2026-12-24, build/signoff/vco), unless its run is named beside it.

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

bench/osc_tb.sch ramps VDD from 0 in 50 ns, kicks the tank with a 10 µA current pulse of 0.3 ns at 60 ns, and runs four cases: code 0 and code 15, each with VCTRL at 0 and at VDD. Each output carries 8 fF to VSS for the div2 clock input, 4 fF differential, the prescaler allowance of the sizing. The step is bounded at 30 ps. Each case is a power-up from VDD at 0, kept from t = 0.

- A case pauses at 500 ns. It goes on to 2.3 µs (the 2 µs start-up limit and the 300 ns of the settling test) only where the rms of OUTP - OUTN in six parts of its last 300 ns spreads by more than 0.5%. That is half the share that bench/envelope.py allows, so a case that stops at 500 ns is one that the post finds settled.
- bench/osc.py gives t90 of each case from t = 0 (the start-up of the band-edge codes, design review R17). Where a case has not settled by 2.3 µs, the window end stands as a lower bound, which fails the row startup_osc.
- The steady figures are taken over the last 300 ns of each case, and only where the envelope holds at least 0.4 Vpp and moves under 1% there, with at least 20 whole periods. A case that runs but has not settled prints its t90 bound and no steady figure, so those rows fail. A core that does not run voids the run.
- The hold of the body loop is printed as figures: VB2 against the lower peak of the outputs and VB1 against the upper one (a peak past VSS or VT taken at that rail), and the largest ripple of each in a period. Our rows hold the error to 100 mV and the ripple to 50 mV at every corner (design review R13, R19).

Each figure is the worst of the four cases: the least amplitude, the largest current, forward bias, hold error, ripple and t90, the least VT.

| Corner | vpp_diff (V) | idd_ua (µA) | vfwd_n (V) | vfwd_p (V) | VB2, VB1, VT (V) | t90 (µs) | hold error VB1, VB2 (mV) | ripple VB1, VB2 (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.935 | 392.2 | 0.066 | 0.118 | 0.061, 0.951, 0.951 | 0.0592 | 62.1, 59.6 | 9.3, 9.5 |
| ss_hot | 1.395 | 287.8 | 0.127 | 0.164 | 0.126, 0.734, 0.859 | 0.0716 | 67.6, 54.5 | 4.0, 4.1 |
| ff_cold | 2.311 | 534.1 | 0.059 | 0.148 | 0.050, 1.049, 1.044 | 0.0493 | 30.5, 49.5 | 18.9, 19.6 |
| fs | 1.884 | 380.1 | 0.063 | 0.116 | 0.058, 0.934, 0.943 | 0.0599 | 70.3, 58.1 | 8.4, 9.5 |
| sf | 1.985 | 404.8 | 0.069 | 0.116 | 0.064, 0.970, 0.961 | 0.0590 | 49.4, 62.5 | 10.3, 9.4 |
| ss_cold | 1.574 | 259.4 | 0.104 | 0.165 | 0.102, 0.812, 0.919 | 0.1138 | 55.3, 43.7 | 3.6, 3.8 |

| Row | Bound | Worst on the schematic |
|---|---|---|
| amplitude | ≥ 0.4 V | 1.395 V at ss_hot |
| core_current | ≤ 600 µA | 534.1 µA at ff_cold |
| body_fwd_n | ≤ 0.35 V at ss_hot | 0.127 V |
| body_fwd_p | ≤ 0.35 V at ss_hot | 0.164 V |
| startup_osc (ours) | ≤ 2 µs | 0.114 µs at ss_cold |
| hold_error_vb1, hold_error_vb2 (ours) | ≤ 100 mV | 70.3 mV at fs, 62.5 mV at sf |
| hold_ripple_vb1, hold_ripple_vb2 (ours) | ≤ 50 mV | 18.9 and 19.6 mV at ff_cold |

The amplitude is 3.3 to 5.5 times what size.tcl estimates from the DC current (0.418 Vpp at ss_cold, doc/sizing.md). In oscillation the core draws 259 µA at ss_cold against 81 µA at its DC point, and with that swing the detectors take both wells to within 0.1 to 0.17 V of zero forward bias. The worst case of every steady row is code 15, where the bank loads the tank most. At ss_cold the case of code 0 at VCTRL = VDD ran on to 2.3 µs in the CI run of the same tree (below): its rms still moved by more than 0.5% between 200 and 500 ns, while the post found it settled to 1%. The bench reads no frequency, because at 30 ps the trapezoidal rule reads it about 1.5% low; the tune bench gives the band.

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

tests/faults/c2_open.patch moves the top plate of C2 from VB2 to a net of its own. On the patched copy VB2 ripples by 86 mV (ss_hot) to 230 mV (ff_cold) in the worst case, against our row's 50 mV, so hold_ripple_vb2 fails at all six corners and the fault is caught (build/signoff/vco/faults/c2_disconnected). The core still runs and settles, so every other figure is printed. The amplitude itself cannot catch it: without C2 the core still swung 1.8 Vpp at ss_cold, code 0, VCTRL 0 (one-off run on the schematic with the spiral's model alone, before its oxide network was added, 2026-12-23, not kept), which is why the loop has rows of its own (design review R13, R19). The schematic holds no junction capacitance of the isolated well, which on the extracted netlist adds to what holds VB2, so the fault must be confirmed there again.

## Start-up bench

bench/startup_tb.sch powers the VCO up from VDD at 0 (50 ns ramp) with a kick of about 1 mV (1 µA for 0.35 ns across the tank at 60 ns), at code 15 with VCTRL = VDD. That case was the slowest to start at ss_cold on the schematic (0.1230 µs, against 0.1192 µs at 0.9 VDD, the case of most loss of the sizing, and 0.0771 µs at code 0). The step is bounded at 30 ps, and the run pauses at 500 ns and goes on to 2.3 µs on the same test as the osc bench. bench/startup.py gives t90 from t = 0, or 2.3 µs as a lower bound where the envelope has not settled by then, which fails the 2 µs rows. A run is void only for a waveform that cannot be read (design review R22).

| Corner | t90 (µs) |
|---|---|
| tt | 0.0592 |
| ss_hot | 0.0739 |
| ff_cold | 0.0493 |
| fs | 0.0599 |
| sf | 0.0590 |
| ss_cold | 0.1230 |
| tt, 30 samples (startup_mc) | 0.0565 to 0.0591 |

Both rows hold with a wide margin, with 0.123 µs at ss_cold as the worst. t90 includes the 50 ns of the supply ramp and the 60 ns before the kick. At tt, fs, sf and ff_cold the same t90 as in the osc bench's code 15 case at VDD shows that the supply ramp, not the kick, starts the core there.

## Step checks

Each bench runs at the largest step that holds its figures against a quarter of it (make quarter-steps and bench/outside_ci.toml, run on the tree of commit 21ebeee, 2026-12-24). The osc bench was checked at ff_cold, where the oscillation is fastest, and the start-up bench at ss_cold, where the start is slowest.

| Figure | 30 ps | 7.5 ps | Difference | Bound |
|---|---|---|---|---|
| osc vpp_diff, ff_cold | 2.3112 V | 2.3109 V | 0.01% | 1% |
| osc idd_ua, ff_cold | 534.10 µA | 533.58 µA | 0.10% | 0.5% |
| osc t90_us, ff_cold | 0.04927 µs | 0.05032 µs | 2.1% | 5% |
| osc hold_ripple_vb2_mv, ff_cold | 19.56 mV | 21.20 mV | 1.6 mV | none, 50 mV row |
| startup t90_us, ss_cold | 0.1230 µs | 0.1217 µs | 1.1% | 5% |

Earlier one-off runs of the osc case at code 15, VCTRL 0 at tt and ss_hot (2026-12-24, not kept) moved the amplitude by 0.11% and 0.14%, the current by 0.03% and 0.02% and t90 by 1.7% and 0.9% between 30 and 7.5 ps, and the hold figures by at most 2 mV.

## Tune bench, outside CI

bench/tune_tb.sch runs one transient per corner: 300 ns of power-up, then 39 dwells of 250 ns in which PWL sources step the code and VCTRL (codes 0 to 15 at VCTRL 0, code 15 at 0.25, 0.5 and 0.75 VDD, codes 15 to 0 at VDD, code 0 at 0.75, 0.5 and 0.25 VDD, code 8 at VDD/2). The step is bounded at 10 ps. bench/tune.py takes the frequency of the last 100 ns of each dwell, after the oscillation test over those 100 ns, and gives f_low_ghz, f_high_ghz, hole_mhz (bench/coverage.py), f_fix_ghz and slope_reversals over the VCTRL sweeps at codes 0 and 15. It is not in signoff/vco.toml yet (signoff/pending, plan:bench:tune).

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

## Fault: NMOS pair width halved

tests/faults/pair_half.patch halves the fingers of pair_n (12 to 6 of 1 µm a side) in sizing/sizes.tcl and sizing/sizes.spice, which drive the schematic and the generators alike. The fault runs on every CI run and is not caught. The half-width core starts at every corner, with t90 0.0514 µs (ff_cold) to 0.0846 µs (ss_hot) and 0.308 µs at ss_cold, where it settles only in the second window, at 1.457 Vpp (build/signoff/vco/faults/pair_width_halved). The forward bias from power-up and the head source start it. It stays a listed miss (signoff/pending, vco:faults:pair_width_halved), and the start-up margin is not narrowed to catch it (design review R18). signoff also reports that spec:startup fails without the fault, because the row's layout item has no layout yet.

## Post-processing

bench/envelope.py holds the one envelope and frequency routine. It gives the per-period peak-to-peak of OUTP - OUTN between rising crossings, with each peak taken on a parabola through the extreme sample and its neighbours. It applies the oscillation test: at least 0.4 Vpp at the end, at least 20 periods, and the means of six equal parts of the window within 1% of the last. It gives t90, the end of the first period at 90% of the settled envelope, and for a power-up from t = 0 either t90 or, where the run reached 2.3 µs without settling, that time as a lower bound. A run that stopped at its pause unsettled is refused. The block means replace a period-by-period spread: at a 30 ps step, the peak-to-peak of a clipped 3 GHz waveform beats with the step by about 2% (ff_cold, code 0), which would refuse a settled core.

bench/osc.py, bench/startup.py and bench/tune.py all use it. bench/coverage.py takes the frequency range of each code at VCTRL = 0 and VDD. It gives the lowest and highest frequency, the MHz of 2.34 to 2.53 GHz that no code reaches, and the sign of the tuning slope over a VCTRL sweep with its reversals.

## Tests

| Test | Covers |
|---|---|
| tests/osc.test | bench/osc.py on synthetic power-ups from tests/cases/osc_waves.py: hold errors of 99 and 101 mV and ripples of 49 and 51 mV, each on VB1 and on VB2, and VB2 stuck at VSS, all printed as figures; the greatest ripple and error and the least amplitude in the second and in the third case, and a tie; t90 of a clean start within one period of the hand 106.05 ns and equal to startup.py's on the same power-up; a case that settles only in the second window gives its t90; a case still growing at 2.3 µs prints 2.3 µs and no steady figure; a core that does not run, a garbled and a missing waveform are refused |
| tests/startup.test | bench/startup.py on power-ups from tests/cases/startup_waves.py: a clean start in the first window and one that settles only in the second give t90 within one period of the hand values (106.05 ns, 1.24605 µs); a core that never starts, one still growing and one that squegs print 2.3 µs, past the 2 µs row; a garbled, a missing and a late-starting waveform and a run stopped unsettled at 500 ns are refused |
| tests/coverage.test | bench/coverage.py on tests/cases/coverage_*.txt: overlapping ranges and the same in reversed code and frequency order give hole 0; a gap in the middle (20 MHz), at the low edge (20 MHz) and at the high edge (30 MHz) are found; a garbled and an empty list fail; the slope sign of a falling and a rising sweep, and one reversal at the first and at the last step |
| tests/tune.test | bench/tune.py on a synthetic run from tests/cases/tune_waves.py |
| tests/osc_freq.test | the settled frequency at tt, code 15, VCTRL 0 (2.3119 GHz, the 10 ps osc bench of commit 57ba44e) against 1/(2π√(LC)) from the spiral model's L of 13.45 nH with its own 61.0 fF, the extracted bank and varactor and the pairs and detectors at their power-up capacitance, 343.6 fF: 2.1576 GHz, ratio 1.072, accepted from 0.9 to 1.15 |

## CI budget

.ci/run on a clean clone of commit 21ebeee, pinned to two CPUs (taskset -c 0,1) with an empty HOME, took 26 min 14 s (40.1 CPU-minutes of user time) and ended 481 passed, 0 failed, with SIGNOFF PASS for primitives and SIGNOFF OPEN for vco. signoff ran two simulations at a time, so the wall time of a run is close to its CPU time.

| Bench | Simulated a run | Step | Runs | CPU s a run | s a simulated ns | CPU-minutes |
|---|---|---|---|---|---|---|
| osc, six corners | 4 × 0.5 µs (one case 2.3 µs at ss_cold) | 30 ps | 6 | 73 (140 at ss_cold) | 0.037 | 8.5 |
| startup, six corners | 0.5 µs | 30 ps | 6 | 19.6 | 0.039 | 2.0 |
| startup_mc, 30 samples at tt | 0.5 µs | 30 ps | 30 | 19.3 | 0.039 | 9.6 |
| fault c2_disconnected, osc | 4 × 0.5 µs | 30 ps | 6 | about 72 | 0.036 | 7.2 |
| fault pair_width_halved, startup | 0.5 µs (2.3 µs at ss_cold) | 30 ps | 6 | 9 to 46 | | 2.2 |
| VCO benches | | | 54 | | | 29.5 |

The vco configuration took 635 s of spec and 433 s of faults, 17.8 minutes of the 26. The rest went to the build, the unit tests and the primitives. Each fault run took twice the wall time of the same run in the spec phase, so the faults shared the two CPUs four runs at a time, and their CPU seconds are taken as half their wall time. The tune bench and its fault join this table with the tuning repair, and the two together must leave .ci/run within 45 minutes (design review R20, R23).
