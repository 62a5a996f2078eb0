# Ardmesh

Ardmesh is a Tcl library of Magic layout primitives for IHP SG13G2, and the analog blocks that prove it. The primitives draw rows of sg13_lv_nmos and sg13_lv_pmos fingers with shared diffusion, current mirrors in one row with dummies, and guard rings. They also draw the common-centroid differential pair and the cap_cmim array, and the two-stage Miller op-amp follows. What is not built yet is listed in `signoff/pending`.

## Two commands

On a fresh machine of the project's kind, from a clone:

```
make          # builds every layout and netlist, runs our own rule checks, signs off, runs the kit's KLayout LVS, writes the datasheet
make test     # our own tests of the primitives, the benches' measurements, the tables and the sizing and crossings scripts
```

`.ci/run` does the same from nothing. It installs the Debian packages, runs `make test` and `make`, and prints `signoff/pending` and the time of each step.

## Sign-off

The project is judged by the machine's `signoff` command (`signoff help`). `make signoff` runs `signoff run signoff/opamp.toml`, which checks DRC with the kit's KLayout deck, LVS with Magic and netgen, the parasitic extraction and every row of the specification at three corners with the benches in `benches/`. Until the op-amp is laid out, its rows are held on the schematic. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

The specification is `signoff/opamp.limits.toml`, a locked file that we copy unchanged and never edit.

## What it needs

| Package | Version seen | Used for | Source |
| --- | --- | --- | --- |
| signoff | 1.6c | sign-off | the machine's image |
| IHP SG13G2 process kit | 0.3.0 | technology files, DRC and LVS decks, models, symbols | the machine's image, under `PDK_ROOT` |
| Magic | 8.3.629 | layout, with the kit's magicrc | the machine's image |
| Netgen | 1.5.321 | LVS inside signoff | the machine's image |
| KLayout | 0.30.8, with the klayout module in `PYTHON_EXE` | the kit's DRC and LVS decks | the machine's image |
| xschem | 3.4.7 | schematics and netlists | the machine's image |
| ngspice | 45 | simulation inside signoff | the machine's image |
| Tcl 8.6 with tcltest | 8.6.16 | our tests, run inside Magic | Debian `tcl8.6` |
| GNU make | 4.4.1 | the build | Debian `make` |

The EDA tools come with the machine's image and are newer than Debian's packages, so `.ci/run` checks that they are there and does not install older ones over them. Every package the project uses is served here, so no substitute is used.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| `lib/ardmesh` | the Tcl package, loaded with `package require ardmesh` inside Magic |
| `cells` | one Magic script for each cell, which writes `build/mag` and `build/gds` |
| `xschem` | one schematic for each cell, netlisted into `build/netlist`, and the op-amp's schematic generator |
| `benches` | the ngspice benches that signoff runs on the op-amp |
| `study` | the gm/Id tables, the sizing study and its runs, the crossings, the wiring allowance and the review decks |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
| `tests` | tcltest cases, run by `make test` |
| `rules` | our own LU.b and wide-line spacing checks, which `make rules` runs on every built layout (doc/rules.md) |
| `tools` | the netlister, the KLayout LVS run, the Magic script runner and the picture script |
| `doc` | design notes, the review table and CI times |

## The primitives

| Procedure | Draws |
| --- | --- |
| `ardmesh::device_row` | one row of fingers from a pattern such as `DAABBAAD`, with Metal2 tracks for gate nets above and diffusion nets below |
| `ardmesh::mirror_row` | devices of one gate and source net in one row, on a common centroid, with a dummy at each end |
| `ardmesh::diff_pair` | two matched devices with a common source on a common centroid, in two rows ABBA over BAAB, with dummies at the row ends |
| `ardmesh::cmim_array` | a grid of equal cap_cmim units given to groups by a pattern, with an optional ring of dummy units |
| `ardmesh::cmim_common` | the same grid on one common top plate, with a bottom plate for each group and every group's centroid on the array's centre |
| `ardmesh::guard_ring` | a closed ptap ring or an ntap ring in NWell around a box, contacted along its whole length |
| `ardmesh::enclose` | a primitive inside a guard ring of its type, as a stand-alone cell with its ports labelled |
| `ardmesh::wire`, `ardmesh::via_stack`, `ardmesh::place` | routing and placement helpers |

Sizes are in microns on the 5 nm grid. A size off the grid or under its rule, an odd finger count, a ratio that cannot sit on a common centroid or an unknown device type is refused with a message, and nothing is drawn. Each procedure returns a dict of its size, its bounding box and its terminal boxes. The rule values the generators use are in `lib/ardmesh/rules.tcl`, each under its name in the kit's DRC rule values.

Notes on the mirror arrangement and the cells are in `doc/primitives.md`.

## The op-amp

The op-amp is drawn in `xschem/opamp.sch` and sized from gm/Id tables. `doc/opamp.md` describes the circuit, `doc/sizing.md` holds its sizes, budget and simulated figures at the three corners, `doc/sizing_attempts.md` the attempts that led to it, `doc/crossings.md` the seven conditions of the crossings run, with start-up, branch tracking and mismatch yields, and `doc/parasitics.md` the design with the wiring allowance that its layout must keep to. While designing we run a bench on the schematic with `signoff sim signoff/opamp.toml BENCH --schematic --corner CORNER`, `study/sizing/run.sh` runs all of them at the three corners and keeps their output, and `study/crossings/run.sh` does the same at the seven conditions. `tclsh study/parasitics/allowance.tcl study/parasitics/allowance.txt BENCH CONDITION` runs one bench with the allowance in a copy of the netlist, and `study/parasitics/run.sh` runs the whole set. None of them runs in CI.
