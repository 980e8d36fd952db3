# wimlayoutkit

wimlayoutkit is a Tcl library of Magic layout primitives for SKY130 3.3 V analog circuits, built on the 5 V devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 and on the MIM capacitor sky130_fd_pr__cap_mim_m3_1. Each primitive is a Tcl proc in namespace `wlk` (package `wimlayoutkit`) that takes a parameter dict and writes three files: a Magic cell, a SPICE subcircuit written from the parameters apart from the layout, and a LEF written by Magic.

The library is proved on gmc_lpf4, a fourth-order weak-inversion 2gm-C low-pass filter for an ECG front end that sits beside a microcontroller. Its tuning follows "Micropower Low-Pass Filter for Medical Electronics Devices Application" (sections 2, 3 and 5). It is also proved on ecg_preamp, the PMOS-input two-stage Miller preamp that precedes the filter.

## 1 Commands

Two commands set up and run everything on a fresh machine, from the project root. `make` builds and sizes the cells and signs off every configuration in signoff/, and `make test` runs the tests. Only a sign-off whose last line is `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on signoff/pending. The commands and what each prints at its end are listed below.

| Command     | Does                                                        | Prints at its end                                      |
|-------------|-------------------------------------------------------------|--------------------------------------------------------|
| `make`      | builds, sizes, compiles the models and runs `signoff run` on each configuration | one `SIGNOFF` verdict for each configuration |
| `make test` | runs the Tcl, pytest and layout-check tests and compares doc/datasheet.md with the last runs | `N passed, N failed`           |

The last verdict of each configuration is listed below, from run ci30, the job `bash .ci/run` on a clean clone confined to two cores (doc/primitives.md, section 10, names its commit and times).

| Block or library | Configuration          | Verdict        | Open items                     |
|------------------|------------------------|----------------|--------------------------------|
| gmc_lpf4         | signoff/gmc_lpf4.toml  | SIGNOFF OPEN   | the planted fault half_caps_atten_2k, out of reach |
| ecg_preamp       | signoff/ecg_preamp.toml | SIGNOFF PASS  |                                |
| library cells    | signoff/lib.toml       | SIGNOFF PASS   |                                |

## 2 Library

The primitives built so far are listed below. Lengths are in um and must lie on the 5 nm grid.

| Proc            | Cell     | Contents                                                                  |
|-----------------|----------|---------------------------------------------------------------------------|
| `wlk::pair`     | pair_*   | two devices A and B with a common source, common centroid, in a guard ring |
| `wlk::mirror`   | mirror_* | a self-biased cascode current mirror with a whole-unit ratio, common centroid, in a guard ring |
| `wlk::caparray` | caparray_* | MIM unit groups, common centroid by rows, in a ring of dummy units under a metal5 shield |
| `wlk::stage`    | stage_*  | the 2gm-C stage, rise or fall, its NMOS in a deep n-well ring and its PMOS in an n-tap ring, every well on S |
| `wlk::pseudores` | pseudores_* | a pseudo-resistor: a chain of back-to-back PMOS elements, each with its gate on its drain, in an n-tap ring on its well net WELL inside a p-tap ring on VSS |
| `wlk::filter`   | gmc_lpf4 | the fourth-order filter: the array, four stages and two mirrors placed and routed, in a p-tap ring under a metal5 sheet on VSS; it writes its parts too |
| `wlk::preamp`   | ecg_preamp | the ECG preamp, a PMOS-input two-stage Miller op-amp: its input pair, load, second stage, mirror and Miller capacitor placed and routed, in a p-tap ring under a metal5 sheet on VSS; it writes its parts too |
| `wlk::guardring`| ring_*   | a bare p-tap, n-tap or deep n-well ring, built for the ring check only     |
| `wlk::mosrow`   | (inside) | one finger row with tied-off dummies at both ends                          |

A call writes build/mag/CELL.mag, build/spice/CELL.spice and build/lef/CELL.lef and returns a dict with the cell's bounding box and pins. A bad parameter dict is refused with a Tcl error that names the key and the value, and a size past a bound that the library computes also gives the least or largest legal value; no file is written. Every dict inside the documented ranges is drawn clean in the kit's DRC: a finger too wide for the latch-up reach of its taps is folded into narrower fingers, and two rows of wide fingers take a tap stripe between them (doc/primitives.md, section 11). doc/datasheet.md is the datasheet of the filter and the preamp, generated from their sign-off runs, doc/primitives.md the datasheet of the primitives, doc/checks.md that of the layout checks, doc/sizing.md that of the sizing of the filter and the preamp, doc/preamp.md that of the preamp, doc/crossings.md and doc/preamp_crossings.md the corner-crossing studies of the filter and the preamp, doc/psrr_study.md the filter's supply rejection study, and doc/design_review.rst the review table.

## 3 Layout

The repository is laid out as below.

| Path                 | Contents                                          |
|----------------------|---------------------------------------------------|
| tcl/wimlayoutkit/    | the library package                               |
| params/              | parameter dict of every built cell of the filter and the preamp, and of the cells of the primitives' datasheet; params/afe/ holds the front end's parts, built with the library's own cells |
| checks/              | the layout checks (centroid, dummies, rings, shield, wells), the LEF check and the abstract check in KLayout Python |
| sizing/              | the reference paper's equations, n extraction, the filter's sizing and their decks |
| scripts/             | the Magic build, export, abstract and plot scripts, the generators of the model's table, the datasheet and the corner-crossing study, and the printer of the latch-up bounds |
| signoff/             | sign-off configurations (the filter, the preamp, the library's own cells), locked limits, pending list |
| views/               | committed SPICE and LEF views and the filter's Magic abstract view (views/abstract), equal to the built ones |
| models/              | the filter's and the preamp's hand-written Verilog-A models, their generated tables and the preamp's fit deck |
| benches/             | hand-written sign-off benches of the mirrors, capacitor arrays, stages and the filter, and their post scripts; benches/preamp/ holds the preamp's benches and rows |
| benches/probes/      | one-off probe decks, Magic scripts and the supply rejection study's path script, not sign-off benches |
| tests/               | Tcl tests, pytest tests of the checks, drawn cases and extreme cells (tests/cases), the random draw of legal sizes (tests/fixtures), fault patches (tests/faults) |
| doc/                 | datasheets, design review table, corner-crossing study |
| build/               | everything built; never committed                 |

## 4 Tools and targets

The project needs Magic, Netgen, ngspice, OpenVAF (which compiles the filter's and the preamp's Verilog-A models for ngspice), KLayout, a Python with the klayout module named by `$PYTHON_EXE`, the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges what the project builds (drc, lvs, pex, lef, the specification, committed views and planted faults). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending, which lists every cell, check, bench and fault not yet built or met.

`make test` installs pytest 9.2.0 from PyPI into build/pylib for the layout checks' tests. `make sizing` reruns the filter's and the preamp's sizing in ngspice into build/sizing (sizing/size.tcl and sizing/preamp.tcl); the filter's is recentred on sign-off's extraction of the filter as the committed dicts draw it (`signoff extract`), which [[rebuilt]] holds equal to the committed params/gmc_lpf4.dict, the params/*_filter.dict that it writes for the filter's mirrors, array and stages, and sizing/n_table.txt. `make checks` runs the layout checks alone on the cells of params/ (`CHECK_CELLS` names some cells); `make test` runs them on the fixture and extreme cells too. signoff/lib.toml signs off the library's own cells: the eleven dicts of tests/fixtures/legal-size-draws, a random draw inside the documented ranges that once failed the kit's DRC, the extreme cells of tests/cases/extremes, each primitive at the ends of its ranges and at the bounds that the library computes, and the front end's parts of params/afe. `tclsh scripts/bounds.tcl [DICT ...]` prints those bounds and, for each dict named, its fold, its tap stripes and the largest distance from its diffusion to a tap contact. `make views` copies the built SPICE and LEF views, the Magic abstract views, the sizing and the model's table over the committed ones after a deliberate change. The model's table (models/gmc_lpf4_table.vams) is written by scripts/model_table.py from the committed n table and filter dict and from sign-off's extraction of the filter (`signoff extract`), from which the same script writes each stage node's wiring for the filter's sizing (build/sizing/node_wiring.txt), and OpenVAF compiles models/gmc_lpf4.va with it into build/osdi/gmc_lpf4.osdi, which signoff/gmc_lpf4.toml loads for every simulation. The preamp's table (models/ecg_preamp_table.vams) is written by scripts/preamp_model.py, which fits the small-signal elements of models/ecg_preamp.va to ngspice runs of models/preamp_fit.sp on sign-off's extraction of the preamp at tt, 0 °C, 27 °C and 70 °C. OpenVAF compiles the model into build/osdi/ecg_preamp.osdi, which signoff/ecg_preamp.toml loads, and the testbenches va_ol and va_step hold the model to the extracted preamp (doc/preamp.md, section 15). The preamp's configuration also runs the chain testbench, the extracted preamp at a gain of 20 in front of the extracted filter (doc/preamp.md, section 14). `make plots` draws the layout figures of the datasheet and the model's comparison plot from the last sign-off run; it installs matplotlib 3.10.0 from PyPI into build/plotlib. `make datasheet` writes the datasheet of the filter and the preamp (doc/datasheet.md) and its plots (doc/img/datasheet_*.png) with scripts/datasheet.py from the last sign-off runs in build/signoff/gmc_lpf4 and build/signoff/ecg_preamp, and runs sign-off first where a run is older than its inputs. The preamp's section takes its layout figure (doc/img/ecg_preamp.png) from `make plots`. `make test` writes the same datasheet without plots into build/datasheet and fails when a figure of the committed one differs from it by more than one unit in its last printed digit, so a datasheet that was not regenerated fails. The lines that name the runs (commit and date) are not compared. `bash .ci/run` is the continuous-integration job: it checks the tools, empties build/, runs the two commands above as written (`make`, then `make test`), so that sign-off runs once, inside `make`, and prints signoff/pending with the time of each command.

`make crossings` runs the corner-crossing study, which is not part of `make`, `make test` or CI. scripts/crossings.py writes the study configuration build/crossings/gmc_lpf4_crossings.toml. It holds 135 crossings of process (tt, ss, ff, sf, fs), R and C corner (typical, low, high, moved together), VDDA (3.0, 3.3 and 3.6 V) and temperature (0, 27 and 70 °C) at IBIAS 10 nA and VCM 0.9 V, the [library] and [spice] tables and the benches ac, iq, psrr, stage_ac and mirror_ratio of signoff/gmc_lpf4.toml, and the rows f3db, atten_2k, iq, psrr_100, psrr_1k, stage_gain, stage_headroom, stage_wells and mirror_ratio with the limits that the two sign-off files give them. Each row is entered once for each crossing, because sign-off gives no value at all for a row when one of its runs fails, and a crossing that fails must cost only its own figures. `signoff sim` then runs each bench over the crossings into build/signoff/gmc_lpf4_crossings.sim.BENCH, and the same script writes doc/crossings.md from their values.csv files and printed output. The study lies in build/ and not in signoff/, because CI runs every configuration there. doc/crossings.md names the commit and the time of its run. `make preamp-crossings` runs the preamp's study in the same way, outside CI as well, from signoff/ecg_preamp.toml into build/preamp_crossings: its benches ol, noise and iq, and the rows a0, ugf, pm, noise, noise_int and iq, at the same 135 crossings with IBIAS 0.5 uA, VCM 0.9 V and 5 pF on OUT. It writes doc/preamp_crossings.md and a summary of the worst value, margin and misses of each row (doc/preamp_crossings.json), which scripts/study_summary.py reads back and checks for the datasheet. `make half-caps-study` builds the half_caps fault with each capacitor group halved in turn, on copies of the project in build/half_caps, and writes the ac bench's f3db and atten_2k at ff, 0 °C into build/half_caps/study.txt; it is not part of CI either.
