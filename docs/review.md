# Review table

Each finding of the design review of the first plan, and each case of the second review, is named here with the test or run that covers it. A finding whose part is not built yet stands in signoff/pending with a `plan:` row.

## Design review of the first plan

| # | Finding | Covered by |
|---|---|---|
| R1 | dead oscillator passes start-up and tuning | not built yet (plan:bench:startup, plan:bench:tune) |
| R2 | detectors settle at forward bias | not built yet (plan:study:body_lever, plan:bench:osc, vco:spec:body_fwd_n, vco:spec:body_fwd_p) |
| R3 | current at ff_cold once the loop saturates | not built yet (plan:sizing:size, vco:spec:core_current) |
| R4 | inductor model has no temperature coefficient | not built yet (plan:model:inductor) |
| R5 | inductor instance on three nets, capacitance counted twice | not built yet (plan:cell:spiral) |
| R6 | two planted faults cannot fail their rows | not built yet (plan:fault:c2_disconnected, plan:fault:msb_gate_open) |
| R7 | trnoise check blind to F and too coarse | not built yet (plan:bench:pn) |
| R8 | CI time on two cores | not built yet (plan:ci:budget); .ci/run took 14 s with the pairs alone on 2026-12-23 (8 cores, not pinned) |
| R9 | div2 latch has no clock path and no bias | not built yet (plan:cell:div2) |
