Design review
=============

Every finding of the design reviews of the plan is listed here with the
failing case, its severity, the fix and the test or run that covers it. A
finding whose part is not built yet names the row of signoff/pending that
stands for it until then.

R10 to R18 carry the severity that their review gave them. The first review
(R1 to R9) and the second reading of the plan (cases 1 to 4) graded none, so
their grades were set here by reading each failing case: serious where a row
would pass on a broken design or could not run at all, moderate where a
figure would be judged on the wrong point or a check would be too weak to
see a fault.

Design review of the first plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A core that never starts leaves the kick decaying, so the settled
       envelope is near zero and t90 is read at the kick. A mismatch sample
       that never starts passes the same way, and tune reads a ring-down.
     - serious
     - Figures only where the final envelope is at least 0.4 Vpp and moved
       under 1% over its last 300 ns, otherwise the measure fails. Start-up
       runs for 4 µs.
     - bench/envelope.py under bench/osc.py, bench/startup.py and
       bench/tune.py; tests/startup.test (t90 of a clean start within one
       period; a core that never starts, one still growing and one that
       squegs print 2.3 µs, past the 2 µs row, see R22), tests/osc.test
       (a core that does not run is refused) and tests/tune.test (a dead
       dwell is refused); the start-up, osc and tune rows run in CI on the
       schematic
   * - R2
     - M5 and M6 pass the low output to VB2, so the loop settles at about
       0.39 V of forward bias at ss_hot and gives no help at t = 0, while
       the junctions and the vertical bipolar conduct at 125 °C.
     - serious
     - Start-up must hold at ss_hot with zero body bias, forward bias
       limited to 0.35 V by the locked rows body_fwd_n and body_fwd_p, the
       osc bench prints VB1, VB2 and both forward biases.
     - body-lever study (doc/body-lever.md, tests/body_lever.test for
       Eq. 3) and the iso bench rows on the extracted pair_n_iso; the osc
       bench prints VB1, VB2, VT and both forward biases (doc/vco.md), met
       on the schematic, on the layout not yet: vco:spec:body_fwd_n,
       vco:spec:body_fwd_p
   * - R3
     - From ss_hot to ff_cold each device gains 0.3 V of overdrive and
       twice the mobility, the loop sits at zero bias and the rail-limited
       current is about 1 mA against 600 µA.
     - serious
     - The inductor is chosen for the least g_L at 125 °C, and the sizing
       checks the current at ff_cold (now set by the head source, R10).
     - inductor choice with R_p(ff_cold) of 2.47 kΩ against the 1.7 kΩ aim
       (doc/inductor.md, tests/inductor.test); the sizing check is not
       built yet: plan:sizing:size, vco:spec:core_current
   * - R4
     - TopMetal2 and TopMetal1 rise about 0.38%/K, so R_s at 125 °C is 20
       to 40% above the model's 27 °C value and amplitude and start-up are
       judged on too good a tank.
     - moderate
     - Every resistor of the model and of the written inductor3 carries the
       TC1 of section 2.13 of the process specification, tnom 27 °C.
     - tests/inductor.test: R_s(125 °C) / R_s(27 °C) against a hand value,
       and the subcircuit's L and Q at 27 and 125 °C against the model
   * - R5
     - The kit symbol writes inductor3 on four pins with w, s, d and nr_r,
       so a three-net instance cannot call the model, and Magic's oxide
       capacitance plus the model's would count it twice.
     - serious
     - Our extraction places inductor3 on LA, LC, LB and SUB with the drawn
       sizes, splits Magic's oxide capacitance over LA, LC and LB with each
       share over the model's substrate network to SUB, and the subcircuit
       holds no oxide or substrate part.
     - rows spiral_l_err and spiral_q_err (within 5% of the model's complete
       network) in signoff/primitives.toml; tests/inductor.test and
       tests/spiral.test check the split and the SRF
   * - R6
     - C2 removed, or the MSB gate opened, in the netlist or the layout
       alone breaks LVS, so the vco rows cannot run and the fault is no
       catch. An open gate also voids the operating point.
     - moderate
     - Both faults are planted in the schematic and the generator alike,
       `[spice]` sets rshunt = 1e12, and each is first confirmed with
       ``signoff run --only spec`` on a patched copy.
     - c2_disconnected is planted in the schematic (signoff/vco.toml) and
       fails the row hold_ripple_vb2, see R13 and R19; its generator half
       waits for layout/vco.tcl: plan:fault:c2_disconnected_generator;
       msb_gate_open is planted in bank4.sch and layout/bank.tcl alike,
       clean in DRC and LVS on a patched copy, and fails band_low at every
       corner (doc/vco.md); rshunt = 1e12 is set in
       signoff/primitives.toml and signoff/vco.toml
   * - R7
     - Trnoise densities taken from the same F and R_p as the Leeson figure
       move with it, and a short run holds too few intervals to resolve
       1 dB.
     - moderate
     - Sources built from the operating point alone and scaled by 30 dB,
       settled start with a noiseless twin subtracted, at least 400
       intervals with fixed seeds, own standard error under 0.3 dB,
       agreement within 1.5 dB, F compared once with a hand calculation.
     - not built yet: plan:bench:pn, plan:fault:leeson_noise_doubled
   * - R8
     - 35 start-ups, 165 tuning points, osc, divide, faults and trnoise
       cost about 180 CPU-minutes, some 90 minutes on two cores.
     - moderate
     - A budget of 100 CPU-minutes for the whole of .ci/run, timed pinned
       to two CPUs, one tune transient per corner, start-up at a 30 ps step
       checked once against 15 ps.
     - .ci/run pinned to two CPUs with the osc, start-up and tune benches,
       startup_mc and their faults on the schematic (the budget table of
       doc/vco.md); the pn and divide benches are not built yet:
       plan:ci:budget; see R20 and R23
   * - R9
     - A CML latch with its clock pair on the tank common mode and no
       current source has no clock path and no bias, and its current
       spreads 4 to 10 times over the corners, past 500 µA at ff_cold.
     - serious
     - Tracking, regenerative and clock pair in each latch, tails mirrored
       from an rppd reference, the clock MIM-coupled with an rppd bias, and
       the VCO benches loaded with that input.
     - not built yet: plan:cell:div2, plan:bench:divide

Design review of the changed plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - With the feasibility table's own tank the 4/8 µm pair does not start
       at ss_hot and draws 566 µA at ff_cold; at the landed tank's worst
       code the ff_cold current is 617 µA.
     - serious
     - The table is withdrawn and replaced by dated runs, and a PMOS head
       source mirrored from an rppd reference caps the current at the fast
       corners. The sizing checks the simulated current.
     - not built yet: plan:cell:head_source, plan:sizing:size,
       vco:spec:core_current
   * - R11
     - At SS, 1.08 V, -40 °C the 4/8 µm pair draws 23 µA and gives 0.19 mS
       against the 0.4 to 0.5 mS that the tank needs, so it never starts.
     - serious
     - The head source lets the pairs be sized for this corner, ss_cold is
       a locked corner of the VCO, and the sizing checks Eq. 6 there with
       the detector bias of the first microsecond.
     - ss_cold is in the locked corners (signoff/vco.limits.toml); not
       built yet: plan:cell:head_source, plan:sizing:size,
       vco:spec:startup
   * - R12
     - At ss_hot, code 0, the bank, varactor, pair wiring, pair devices and
       detectors hold 204 fF against the 206 fF that 2.53 GHz allows at
       1.1 L, before routes, C1, C2 and the prescaler.
     - serious
     - The budget is a sizing check built from extracted figures, and the
       bank's code-0 capacitance and the pair and varactor wiring are cut
       first.
     - the primitives' R+C figures in doc/primitives.md: the redraw with
       shared diffusion took the wiring of pair_n, pair_p and the varactor
       from 25.0, 38.3 and 28.9 fF to 7.1, 11.2 and 19.6 fF (run on commit
       9255aac); the budget check is not built yet: plan:sizing:size
   * - R13
     - With C2 replaced by 50 fF the amplitude at ss_hot is 1.509 Vpp
       against 1.508 with C2, so the fault cannot fail the amplitude row.
     - serious
     - The osc bench fails its measure unless VB1 and VB2 follow the output
       peaks within a stated error and ripple; the fault is confirmed on a
       patched copy and listed as a miss if it still cannot fail.
     - bench/osc.py prints the hold error and ripple of VB1 and VB2, held
       by our rows hold_error_* (100 mV) and hold_ripple_* (50 mV), tested
       in tests/osc.test; the fault c2_disconnected fails hold_ripple_vb2
       at all six corners on the schematic (86 to 230 mV), see R19; the
       amplitude row cannot fail on it (1.8 Vpp without C2, doc/vco.md);
       the generator half: plan:fault:c2_disconnected_generator
   * - R14
     - The SRF rule needs 5.267 GHz and the model gives 5.339 GHz at 1.1 L,
       a 1.4% margin, while the spiral bench accepts 5% between model and
       extraction.
     - moderate
     - The sizing takes the spiral's SRF and capacitance from the extracted
       netlist with the model attached, and the bench's error rows stay
       within 1%.
     - the spiral bench reads 0.02 to 0.19% in SRF, 0.27 to 0.28% in L and
       -0.12 to -0.25% in Q (run on commit 34fa3d5, doc/primitives.md); the
       sizing part is not built yet: plan:sizing:size

Design review of the head source
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - At ss_hot VT averages 0.825 V and VB1 0.665 V, so VDD - VB1 reads
       0.415 V and fails the row on a healthy core whose real source-to-well
       bias, VT - VB1, is 0.160 V.
     - serious
     - Both rows measure the source junctions of their pair, VB2 - VSS and
       VT - VB1, at the largest value over a period; the limit stays
       0.35 V.
     - the locked row texts of body_fwd_n and body_fwd_p, measured so by
       the osc bench (bench/osc.py) on the schematic; on the layout not yet:
       vco:spec:body_fwd_p
   * - R16
     - At ss_cold 12/24 µm starts in 0.32 µs at 1.98 kΩ, in 1.39 µs at
       1.88 kΩ and never at 1.78 kΩ; the band-bottom tank gives about
       1.74 kΩ.
     - serious
     - Eq. 6 and start-up at ss_cold are held at the code of most loss with
       L at 0.9 times the model, with a forward body bias from power-up in
       the cold that falls with temperature.
     - corebias with rows corebias_fwd_n_cold and corebias_fwd_p_cold;
       Eq. 6 at ss_cold with 0.9 L in sizing/size.tcl (doc/sizing.md); the
       schematic VCO starts at ss_cold with the loop and not with the
       bodies tied (doc/vco.md); the start-up bench: vco:spec:startup, and
       no size passes every check: plan:sizing:size
   * - R17
     - A core running at 1.98 kΩ keeps 1.12 Vpp when switched to 1.78 kΩ,
       where a power-up never starts, so the tune bench's settled start
       reports band edges at codes that cannot power up.
     - moderate
     - The start-up bench runs at each corner at the codes that set
       band_low and band_high and at the code of most loss, and a band edge
       counts only where that power-up succeeds.
     - the osc bench's four power-ups (codes 0 and 15 at both VCTRL
       ends) give t90 under our row startup_osc, met on the schematic
       (doc/vco.md); the start-up bench runs at code 15, VCTRL = VDD, the
       slowest start; band_low and band_high are read at code 15, VDD and
       code 0, 0, two of those power-ups, at every corner, so the row
       fails CI where a band edge cannot power up
   * - R18
     - 6/24 µm at ss_hot starts in 0.08 µs because the head source fixes
       the current, and at ss_cold it never starts.
     - moderate
     - The fault is caught by spec:startup at ss_cold, the ss_hot
       expectation is listed as a miss with these figures, and it is
       confirmed again once the forward bias of R16 is built.
     - the fault pair_width_halved (signoff/vco.toml) runs on every CI
       run; the half-width core starts at every corner on the schematic,
       0.308 µs at ss_cold, so it is a listed miss:
       vco:faults:pair_width_halved

Second reading of the plan
--------------------------

Cases 2 and 3 were simulated on the kit's device models in bench/review
(``make -C bench/review``, notes in bench/review/README.md, run on
2026-12-23). Cases 1 and 4 need the VCO and were judged by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - case 1
     - Start-up and current are never taken at the bank code that loads the
       tank most: the start-up and osc benches name no code, and tune
       reaches code 15 already oscillating.
     - serious
     - Start-up, the Eq. 6 check and the osc figures also run at code 15
       with the VCTRL of the lowest frequency, and each osc figure is taken
       at its worst code.
     - Eq. 6 at code 15 in sizing/size.tcl; the osc bench at codes 0
       and 15 with VCTRL at both ends, each figure at its worst case
       (tests/osc.test); the start-up bench at code 15 with the VCTRL of
       the lowest frequency, both in CI on the schematic (doc/vco.md)
   * - case 2
     - A varactor with its n-well on VCTRL reverses the tuning slope: one
       10 µm PMOS falls from 29.7 to 20.8 fF as VCTRL goes from 0 to 0.40 V
       and rises to 48.0 fF at VDD (varactor_tt.spice, and the same in
       varactor_ff.spice).
     - serious
     - The n-well has its own port NW, tied to VDD in the VCO, and the tune
       bench uses its spare dwells to show one sign of slope in
       oscillation.
     - row varactor_monotonic at every corner (signoff/primitives.toml);
       the slope sign of bench/coverage.py, tested in tests/coverage.test,
       on the tune bench's VCTRL sweeps at codes 0 and 15, held at zero
       reversals by our row slope_reversals at every corner in CI
   * - case 3
     - Off switches with drain and source resting at VSS reach -0.58 V at
       0.7 V per side and ff_cold and carry 570 µA peaks, and the unit's
       parallel resistance falls from 45 to 4.5 kΩ (swcap_ff.spice). The
       body diode carries under 3 pA, so that part of the case did not
       hold.
     - serious
     - swcap has a BIAS port, and each bank4 bit drives it from VMID when
       off and from VSS when on.
     - row swcap_off_swing (large-signal C_off within 10% of small signal
       at every corner) and the stretch row swcap_vmin_off in
       signoff/primitives.toml
   * - case 4
     - A dead body-bias loop passes every row: the oscillating points hold
       at least 1.2 Vpp against the 0.4 Vpp row, and a detector that leaves
       VB2 at VSS meets the 0.35 V forward-bias row.
     - moderate
     - The osc bench fails its measure unless VB1 and VB2 follow the output
       peaks within a stated error and ripple.
     - bench/osc.py with its bounds (100 mV, 50 mV), tested in
       tests/osc.test: VB2 stuck at VSS, VB1 101 mV off, 51 mV of ripple
       each fail; see R13 for the fault

Review of the landed VCO schematic and benches
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Without C2, VB2 ripples 94 to 220 mV and osc.py exits with an
       error at all six corners, so the run is void, and a void is no
       catch.
     - serious
     - The hold error and ripple of VB1 and VB2 are printed in every osc
       case and held by rows of our own (100 mV, 50 mV), and a run is void
       only where no figure can be measured.
     - bench/osc.py and the rows hold_error_vb1, hold_error_vb2,
       hold_ripple_vb1 and hold_ripple_vb2 (signoff/vco.toml);
       tests/osc.test (99 and 101 mV, 49 and 51 mV on each node printed,
       the worst case in both orders, a dead core refused); the fault
       c2_disconnected fails hold_ripple_vb2 at every corner (doc/vco.md)
   * - R20
     - A 4 µs power-up at 30 ps costs 143 s of one core, so three
       start-up cases at six corners, 30 samples and the half-width fault
       need about 300 CPU-minutes, and 250 ns tune dwells still fail the
       1% amplitude test.
     - serious
     - One start-up case in a first window of at most 1 µs, the band-edge
       power-ups in the osc bench, a tune dwell judged on its frequency and
       each bench at the largest step that holds its figures, the VCO
       benches on the schematic within 45 minutes of .ci/run on two CPUs.
     - the start-up bench at one case with a 500 ns first window, the osc
       bench at 30 ps, each checked against a quarter of its step
       (doc/vco.md, Step checks); tune dwells of 14 to 78 ns judged on
       their frequency (tests/tune.test: halves 0.04% apart pass, 0.06%
       fail, an amplitude moving 2% passes); .ci/run pinned to two CPUs
       with all of them (doc/vco.md, CI budget)
   * - R21
     - The model's effective differential capacitance at the pick is
       60 fF, and nothing independent checks it; twice that would lower
       the top code's frequency by several percent.
     - serious
     - A segmented netlist of the drawn winding is the second calculation,
       and the budget takes the larger capacitance until the two agree.
     - model/segments.tcl and model/split.tcl, compared with the lumped
       model for the pick and one more geometry (doc/inductor.md); the
       segmented netlist held 5.8 fF more, and the model's inter-turn term
       was raised by 10.65% to carry it; tests/segments.test

Review of the changed sections
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The start-up bench prints t90 only for an envelope settled inside a
       window of at most 1 µs, so a start at 1.5 µs, or none, voids the
       run and can never fail the 2 µs row.
     - serious
     - Where the first window has not settled, the same control block runs
       on to 2.3 µs and prints t90, or the window end as a lower bound that
       fails the row; the osc power-ups do the same under a row of our own.
     - the pause at 500 ns and the run on to 2.3 µs in bench/startup_tb.sch
       and bench/osc_tb.sch, power_up in bench/envelope.py;
       tests/startup.test and tests/osc.test (a start settled only in the
       second window gives its t90; one that never settles prints 2.3 µs;
       an unreadable waveform and a run stopped unsettled are refused)
   * - R23
     - The plan's counts come to 43 CPU-minutes on the schematic but at
       least 147 on an extracted netlist, 73 minutes on two cores before
       DRC, LVS and extraction.
     - serious
     - The reduced extracted VCO runs at most 1.5 times the schematic's
       cost per simulated ns, and .ci/run is timed on two CPUs on the
       extracted netlists before the counts are frozen.
     - the schematic's cost per simulated ns of each bench in the budget
       table of doc/vco.md; the extracted VCO is not built yet:
       plan:note:extract_rc, plan:ci:budget
   * - R24
     - A segmented netlist with 72 fF against the model's 60 fF moves the
       SRF by 8.7% and L_eff by 4.9%, inside a 10% test, while the band top
       falls 2.2%.
     - serious
     - The two calculations are compared on the effective capacitance, more
       than 3 fF above the model is carried into the model's subcircuit,
       and Magic's TopMetal2 capacitance is checked by hand.
     - the comparison on the effective capacitance at 2.44 GHz, the raised
       term in the subcircuit that sign-off simulates, the hand check of
       Magic's TopMetal2 capacitance and the band edges over the substrate
       figures (doc/inductor.md, doc/sizing.md, tests/segments.test)
   * - R25
     - An ideal tank at 2.440 GHz reads 2.4354 GHz at a 10 ps step, so
       band_low is read 4.7 MHz optimistic, and a half-step check shows
       0.15% where the error is 0.20%.
     - moderate
     - Every frequency that a row reads carries a numerical error under
       0.05%, by a 5 ps step or by extrapolation from two steps, checked
       once against a quarter step.
     - the tune bench at 12.5 and 25 ps with each dwell extrapolated in
       bench/tune.py; tests/tune_tank.test (an ideal tank within 0.05% of
       1/(2π√(LC)), the 12.5 ps run alone more than 0.1% low) and
       tests/tune.test (the runs swapped read 1.5% low); against 3.125 and
       6.25 ps at ff_cold within 0.019% (doc/vco.md, Step checks)
   * - R26
     - 400 trnoise intervals give a relative standard error of 0.297 dB,
       on the 0.3 dB bar itself.
     - moderate
     - At least 1,000 intervals, the standard error printed and held by a
       row of our own.
     - not built yet: plan:bench:pn

Review of the VCO assembled from extracted primitives
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At ff_cold, code 0, VCTRL 0 the VCO assembled from the extracted
       primitives runs at 2.576 GHz against 3.006 GHz on the schematic,
       about 72 fF more, 3% under band_high at 1.1 L.
     - serious
     - The cold bias may rise to 0.5 V at -40 °C with the junction current
       stated at each corner, and the tank is re-planned on the extracted
       primitives before the VCO is laid out.
     - not built yet: plan:sizing:band_top

Review of the band-top re-plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - A 12/24 µm pair holds 61.2 fF split into fingers against 50.2 fF as
       one instance with ng fingers, about 2.1% of frequency at the top.
     - serious
     - The device form is settled against an independent figure before any
       merge, and each band edge takes the worse form until then.
     - not built yet: plan:note:extract_rc
   * - R29
     - Magic writes plain capacitors and resistors, so wcs moves only the
       MIM, and a tank route reads about 35% low at 125 °C.
     - serious
     - Our extraction writes kept capacitors times cap_cpara and metal
       resistors with the kit's coefficient, and one wcs run confirms it.
     - not built yet: plan:note:extract_rc
   * - R30
     - At 125 °C the PSP junction and the kit's diode model differ by 1.5
       to 2.7 times, so a hand check between them cannot catch a factor
       of 2.
     - moderate
     - The hand value comes from PSP's own junction parameters at 27 and
       125 °C, with a stated bound for the vertical bipolars.
     - not built yet: plan:sizing:band_top
   * - R31
     - Letting corebias_fwd_*_cold follow a cold bias of 0.5 V would
       revise a limit of our own.
     - moderate
     - The rows stay, a bias above them is printed as a miss with its
       reason, and new rows of our own hold the junction current.
     - not built yet: plan:sizing:band_top

Crossing of fast transistors with wcs passives
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - At ff, -40 °C, 1.32 V with wcs passives the fixed point drifts by
       more than 3% against tt, on the schematic and on the extracted
       primitives.
     - serious
     - The next tank plan carries this case as a row.
     - listed: vco:goals:drift_*
