# Eupyx

Eupyx sizes, generates and signs off the analog front end that our gas-detector and 3He-tube
readout chips share: a charge-sensitive amplifier (CSA) with a PMOS input device, followed by a
CR-RC shaper with a 2-bit integrator select and power-down. One typed description in Python
(frozen dataclasses in `eupyx/circuit.py`) writes every netlist and layout, for sky130A now and
for IHP SG13G2 later.

What is built so far on sky130A, through layout and sign-off, is the charge-sensitive amplifier
`csa` (`doc/csa.rst`) and the CR-RC `shaper` with its integrator select and trim
(`doc/shaper.rst`). The `bias` cell (reference, bias currents, `vref`, the wake boost and the
power-down sequence, `doc/bias.rst`) is drawn and passes signoff's drc, lvs and pex as a cell, and the channel `afe`
joins the three. Its layout (`eupyx/layout/afe_layout.py`) places and routes the three cells and
passes DRC and LVS on a trial configuration, but it is not yet in `signoff`'s configuration, so
`signoff` still holds the wake, supply and noise rows on the schematic. The csa is a folded cascode around the input device `csa_input` (M1 as 40
fingers of 7.5/0.7 um pfet_01v8 with a dummy at each end, an n-well guard ring and a substrate
ring), with an lvt follower inside the loop, its own bias mirror with filtered gate lines, a
two-phase reset and a power-down pull-up, and `csa_feedback`, its Cf (MIM) in parallel with Rf
(xhigh_po serpentine). `eupyx size` sizes M1, the sink under it and the shaping time constants of
each kit for least ENC (`doc/sizing.rst`), and the cells take their sizes from that record. The
gm/ID tables of both kits' transistors, from ngspice sweeps at the three locked corners, are
described in `doc/gmid.rst`, with the check that holds the lookup between grid lengths against
a second simulation. Everything not yet built or met is listed in `signoff/pending`, which every run prints.

## Commands

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python dependencies into `.venv`, builds every view, both kits' gm/ID tables and sizing records into `build/`, runs `signoff run` on each configuration, checks the sizing against ngspice (`make agreement`) and prints `signoff/pending` |
| `make test` | the same build, then the unit tests and the shortest case of the reference study (`make study-quick`), then `signoff run` on each configuration, the agreement check and the pending list; CI runs this through `.ci/run` |

Smaller targets: `make views` (netlists and GDS only), `make gmid` (the gm/ID tables;
`JOBS=N` caps the ngspice processes), `make gmid-plots` (the charts in `doc/figures/`),
`make study` (every case of the reference study, its tables in `doc/study/` and its plots in
`doc/figures/study_*.png`), `make sizing` (the sizing records into `build/sizing/`),
`make sizing-plots` (ENC against M1's current and width, `doc/figures/sizing_*.png`),
`make agreement-tables` (the agreement check, also writing its tables into `doc/sizing/`),
`make unit` (the unit tests only, spread over every core with pytest-xdist),
`make check-layout` (the layout check of the input device on the built GDS),
`make csa-core-study` (loop gain and reset settling of the CSA core, `doc/csa.rst`),
`make csa-cell-study` (operating points, loop gain in both reset states and the reset sequence
of the `csa` cell, `doc/csa.rst`), `make shaper-study` (loop gain, pulses, swing, noise and
switches of the `shaper` at the corners and crossings, `doc/shaper.rst`), `make shaper-plots`
(its charts in `doc/figures/shaper_*.png`, after the study), `make wake-study` (the wake bench
on the `afe` schematic at the corners and crossings for the boost and for held filter capacitors,
with the noise breakdown of `studies/noise/breakdown.py` at tt and ss_hot, `doc/bias.rst`),
`make wake-mismatch` (the wake bench on the `afe` schematic at ff, 1.98 V, 85 C over 30 mismatch
samples) and `make wake-extracted` (the same point on the rc-extracted `afe`, nominal and over four
samples, both in `doc/bias.rst`),
`make startup-study` (the bias cell started from either rail, `doc/bias.rst`),
`make extraction-counts` (every cell extracted with wire resistance, the afe laid out whole, and
its resistors counted per supply net), `make extraction-pulse` (the pulse bench on the extracted
afe at tt on one core, with its time points and CPU time), `make solver-study` (each bench at tt
under KLU and under Sparse; all three in `doc/benches.rst`)
and `make second-review` (the short studies behind cases 16 to 18 of
`doc/design_review.rst`, which CI does not run).

The unit tests list their expected failures (`XFAIL`). Each is a listed miss, with its
measured figure as the reason, and is described in the document of the part it tests.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, our benches on the extracted netlists at every corner, the planted faults and the locked limits |
| ngspice | the benches, through `signoff` and in the unit tests |
| Magic, netgen, KLayout | called by `signoff` |
| Python 3.11 with venv | the tool itself, with numpy, scipy, gdstk, matplotlib, pytest and pytest-xdist from PyPI |
| sky130A under `$PDK_ROOT` | models, DRC and LVS set-up |
| ihp-sg13g2 under `$PDK_ROOT` | transistor models (`cornerMOSlv.lib` and the PSP OSDI files) |

`signoff run signoff/NAME.toml` decides, and only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The limits in
`signoff/*.limits.toml` are copies of the locked specification and are never edited here.

## Layout of the repository

| Folder | Contents |
|---|---|
| `eupyx/` | the tool: typed description, kit modules, SPICE writer, gdstk primitives, the floorplans of drawn cells with their row placer and router, ngspice runner, gm/ID tables, pulse shape and ENC equations, pulse measurement, sizing and its agreement check, layout check |
| `frontend/` | the channel's cells (currently `csa`, `csa_input`, `csa_feedback`, `shaper`, `bias` and the schematic `afe`), the sizing plans and records (`frontend/sizing/`), and the reference channel and our own for the study |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `views/KIT/` | committed schematic netlists (`eupyx build`) and gm/ID summaries (`eupyx gmid`) |
| `doc/` | design notes, bench conventions, the gm/ID tables and the design review of the plan |
| `studies/` | short ngspice studies run outside CI, with their run scripts |
| `tests/` | unit tests, `cases/` (inputs we write) and `faults/` (planted test bugs) |

## Planted faults

A fault is a patch in `tests/faults/` that `signoff` applies to a copy of the project. Each patch
says in its first lines that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| guard ring deleted | `guard_ring_deleted.patch` leaves the n-well ring out of `csa_input` | the layout check (`make check-layout`) |
| shaper resistor opened | `shaper_resistor_open.patch` draws one head of R330 without its mcon, in the layout only | lvs of `shaper` |
