# Renkit

Renkit is a Tcl library of Magic layout generators for matched SKY130 primitives, and `rk_bgr`, a
resistorless sub-1 V averaging bandgap reference built only from them. It is meant for product
teams that need a small on-chip reference and sensor bias, so area is the figure we care about
most.

Each generator is a proc `renkit::NAME` in `renkit/`. It checks its arguments, plans a
common-centroid arrangement of unit fingers and draws the cell from layers in Magic. Nothing from
the kit's cell libraries is instanced or copied. The same plan writes the cell's xschem schematic,
so the layout and the schematic agree unit for unit and LVS proves every dummy's connection.

## Set-up

On a fresh machine with the tools below, two commands do everything:

    make        # builds every layout and netlist, runs the geometric checker, then signoff on all three configurations
    make test   # runs the project's own tests; the last line is "N passed, N failed"

CI runs `.ci/run`, which installs the Debian packages it calls (and KLayout's Python module into
a venv where `$PYTHON_EXE` lacks it), runs both commands, prints
`signoff/pending` and ends with the combined count.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | layout generators, extraction |
| xschem 3.4 | symbols, schematics, netlist export |
| ngspice 45 | benches, with `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| netgen, KLayout 0.30 | LVS and DRC, run by `signoff` |
| KLayout's Python module | the geometric checker in `checks/`, run with `$PYTHON_EXE` |
| `signoff` | the project's sign-off command |
| tclsh 8.6 | generators' planning half, scripts and tests |

`signoff` is a tool the project needs and does not ship. It judges what the project has built:
DRC, LVS, extraction and the specification's rows over corners. Only a run whose last line is
`SIGNOFF PASS` is signed off. While parts of the specification are still being built, a run ends
`SIGNOFF OPEN`, and `signoff/pending` lists every item that is not met yet with its reason.

Every package named in the plan is served on this machine, so no substitute is used.

## Layout of the repository

| folder | contents |
|---|---|
| `renkit/` | one generator a file, `renkit.tcl` that loads them, the shared library in `renkit/lib/` (rules, argument checks, planner, drawing, routing) and `cells.tcl`, the table of cells that are built |
| `xschem/` | one symbol per generator, the generated cell schematics and the schematic writer |
| `cells/` | the netlists exported from the schematics |
| `benches/` | ngspice benches that signoff runs at every corner, with the post scripts that turn their sweeps into figures |
| `checks/` | the geometric checker: centroids, dummies and guard rings proved from each cell's GDS (`make check-geometry`) |
| `sizing/` | the sizing study: Tcl scripts that drive ngspice, numpy re-checks in `sizing/recheck/`, the report `sizing/report.md` and the generated `sizing/sizes.tcl`, and the CTAT core's chosen sizes in `sizing/ctat_sizes.tcl` |
| `studies/` | study decks that are not signed-off blocks: the second review's cases, the triode attempts and the CTAT core's bias law |
| `signoff/` | the three sign-off configurations (`renkit.toml` for the primitives, `rk_blocks.toml` for the bandgap's blocks on their own benches, `rk_bgr.toml` for the bandgap), the locked limits and the pending list |
| `tests/` | the project's own tests (`tests/run.tcl`), inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the generators, the geometric checker, the bench table, the PTAT stage, the CTAT core and the design-review table |

Built files (layouts, GDS, extraction, logs) go to `build/` and are never committed.

## Using a generator

In Magic, after `source renkit/renkit.tcl`:

    renkit::diffpair -name rk_pair_n40 -device pfet_01v8_lvt -w 2 -l 2 -ma 1 -sa 5 -mb 8 -sb 1
    renkit::mirror -name rk_mirror_k9_5 -device nfet_01v8_lvt -w 2 -l 1 -a 9 -b 5
    renkit::pnp_array -name rk_pnp_1x8 -emitter 3.4 -d1 1 -d2 8
    renkit::mimcap -name rk_mim_1p0 -c 1.0 -aspect 1
    renkit::guard_ring -name rk_ring_dnw -kind dnw -device nfet_01v8_lvt -w 2 -l 1

Lengths are in um on the 5 nm grid. The pair's side A is `ma` strings of `sa` units in series and
side B `mb` strings of `sb` units, so N = (mb/ma)(sa/sb) while both sides keep one unit W and L.
The mirror's output has `a` units and its diode-connected input `b`, so K = a/b. The PNP array
is 1:8 only, with a 3.4 or 0.68 um emitter. The MIM cap's value is in pF, made of unit plates.
A guard ring cell holds one unit finger of the device, so that LVS sees the ring as its body.
A bad argument stops the generator with a message and no cell is written. `doc/generators.md`
describes each generator.

## Sizing

The chain's sizes come from simulation, not from the thesis. `tclsh sizing/run.tcl` runs the
kit's PNP, one PTAT stage under each bias law, the fit of N K and the Vref/2 subtractions over
the whole chain at tt, ss and ff, the stage loop of the screened candidates at five corners, both
temperature ends and both supply ends, the headroom of the chain and of the CTAT core, every
block device size against the kit's model bins, and three numpy re-checks. It writes its
decks and sweeps to `build/sizing/`, and then writes `sizing/report.md` and `sizing/sizes.tcl`.
CI does not run it, because the committed report is the record. A missing tool, kit or corner, a failed run or a
figure that is not a number stops it before either file is written. The stage schematic
`xschem/rk_ptat_stage.sch`, its primitive cells and the chain benches of `benches/rk_blocks`
(written by `benches/rk_blocks/write_decks.tcl`, the laid twins also from the exported stage
netlist) are built from `sizing/sizes.tcl`.

Every ngspice run of the sizing, the studies and signoff starts in the kit's simulator mode
(ngbehavior=hsa). The sizing and the study runners copy the kit's spinit into their run folders
as `.spiceinit` (`tools/kitmode.tcl`), and signoff sets the mode itself. No configuration or deck
of the project changes it, which `tests/t_kitmode.tcl` checks.

## The CTAT core

`rk_ctat` (the PNP 1:8 core with its triode R1 and error amplifier) and `rk_startup` are drawn
from kit devices and the primitives' cells at the sizes of `sizing/ctat_sizes.tcl`, which
`xschem/write_ctat.tcl` turns into their schematics. `signoff/rk_blocks.toml` holds them to
their own rows on the schematic until they are laid out. `doc/ctat.md` describes the design and
its results, and `studies/ctat` the attempts at the chain's bias law. The same configuration
holds the PTAT stage to its loop, step and chain rows, on the primitives' schematics and, in the
`_laid` twins, on their extracted layouts, the twins also over 30 mismatch samples at tt
(`doc/ptat_stage.md`, and the compensations tried in `studies/stage_loop`).
