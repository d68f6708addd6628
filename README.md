# lonmere-tank

A 2.4 GHz LC-VCO and its layout primitives on IHP SG13G2, for IoT transceiver tiles that must hold frequency and amplitude from -40 to 125 °C at VDD 1.2 V ±10%. The core is a complementary cross-coupled pair with adaptive body bias, tuned by a 4-bit switched MIM bank and a MOS varactor, followed by a CML divide-by-2. Every cell is drawn by our own Magic Tcl generators, checked by `signoff` and characterised on its extracted netlist.

## On a fresh machine

```
make        # every layout, netlist and testbench that exists, into build/
make test   # the unit tests, then signoff run on every configuration
```

`.ci/run` does the same from a clean tree, with the package installs, and ends with an `N passed, N failed` line.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every row, cell, study and fault of the specification that is not built or not met yet.

## Tools

| Tool | Named by the specification | Installed here | Use |
|---|---|---|---|
| signoff | — | 1.6c | DRC, LVS, extraction and the specification rows |
| Magic | 8.3.629 | 8.3.629 | layout generators, extraction |
| xschem | 3.4 | 3.4.7, a later patch release of 3.4 | schematics and testbenches |
| KLayout | 0.30.8 | 0.30.8 | the kit's DRC and LVS decks inside signoff, our ring deck, the EXTBlock step |
| ngspice | — | 45 | simulation, one thread a run |
| netgen | — | 1.5.321 | LVS inside signoff |
| tclsh, make | — | 8.6.16, 4.4.1 | generators, sizing, tests, build |
| Python, numpy | — | 3.11, 2.4.6 | post-processing only (matplotlib 3.9.2 for the study plots, outside CI) |
| gnuplot | — | 6.0.2 (Debian gnuplot-nox) | the inductor study plot, outside CI |

The kit is IHP SG13G2 0.3.0 under $PDK_ROOT (/opt/pdk). The build exports PDK=ihp-sg13g2, because the kit's xschemrc and .spiceinit read it. xschem wants a ~/.xschem folder, which the Makefile makes.

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | Magic Tcl generators, one cell a file; checks/ holds our own KLayout rule decks, post/ the KLayout steps that add what Magic does not write (EXTBlock over poly resistors, nSD over rhigh, the IND marks) |
| schematic/ | xschem schematics, symbols and xschemrc |
| bench/ | xschem testbenches and their post-processing; body_lever/ and review/ hold studies run outside CI's sign-off |
| model/ | the inductor model and the [N, W] sweep |
| sizing/ | device sizes, stated once |
| signoff/ | configurations, copies of the locked limits, pending |
| tests/ | unit tests (tests/run), cases/ and fixtures/ for their inputs, faults/ for deliberate test bugs |
| doc/ | datasheets, studies and the review table (design_review.rst); runs/ holds the record of the signoff run behind each datasheet's figure tables, which bench/datasheet.py writes |

GDS, netlists, extraction output and waveforms are built into build/ and never committed.
