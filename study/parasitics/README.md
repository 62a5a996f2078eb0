# Wiring allowance of the op-amp

We close the op-amp's schematic with the layout's wiring allowance, capacitance to VSS on its inner nets in a study copy of the netlist, and write what we see into `doc/parasitics.md`. The product's netlist never carries the allowance. Every run goes through `signoff sim` with `study/crossings/crossings.toml`, so the seven conditions are those of `doc/crossings.md`.

## Files

| File | Holds |
| --- | --- |
| `allowance.txt` | the allowance of the chosen design, one node and its capacitance to VSS a line |
| `review.txt` | the review's allowance, for the design that landed before (`study/sizing/attempt5.spice`) |
| `allowance.tcl` | writes a copy of a netlist with an allowance into `build/allowance/RUN` and runs one bench at one condition on it |
| `nodes.tcl` | prints the inner nodes of the op-amp in a netlist, for the sensitivity runs |
| `run.sh` | makes every run and saves its output in `results`, with the script's command as the first line |
| `report.tcl` | reads the results and writes `doc/parasitics.md`, and holds the reader behind `@allowance NAME@` in `study/sizing/attempts.md.in` |
| `results/review/ac_CONDITION.txt` | the review's allowance on attempt 5, to reproduce the review's figures |
| `results/opamp/BENCH_CONDITION.txt` | the chosen design with the allowance, for ac, step, dcsweep, op and startup |
| `results/opamp/mismatch_ac_CONDITION.txt` | the ac bench over 50 mismatch samples at fast and at slow_cold |
| `results/sensitivity/CONDITION_NODE.txt` | 10 fF on one inner node alone, at fast and at slow_cold |
| `results/attemptN/` | ac, step and dcsweep at the seven conditions and `mismatch_ac_fast.txt` for `study/sizing/attemptN.spice`, N from 6 to 10 |

## One run

```
tclsh study/parasitics/allowance.tcl ALLOWANCE BENCH CONDITION ?--netlist FILE? ?--name RUN? ?signoff sim options?
```

The netlist defaults to `build/netlist/opamp.spice` and the run name to BENCH_CONDITION. The script adds one capacitor to VSS for each line of ALLOWANCE before the op-amp's `.ends`, prints the `signoff sim` command after `allowance: ` and exits with signoff's status. A node that is not in the op-amp, or a condition that is not one of the seven, fails before any simulation.

## Regenerating

From the top of the repository:

```
study/parasitics/run.sh
study/parasitics/run.sh attempts
PDK_ROOT=/opt/pdk tclsh study/parasitics/report.tcl ?output folder?
```

`run.sh` runs `make build` first, so that `build/netlist/opamp.spice` is the schematic's netlist. It has two parts.

- `run.sh`, or `run.sh design`, empties and writes `results/review`, `results/opamp` and `results/sensitivity`. For the sensitivity it writes `NODE 10f` into `build/parasitics/NODE.txt` for each inner node that `nodes.tcl` finds.
- `run.sh attempts` empties and writes `results/attempt6` to `results/attempt10`.

Each run has a name and so a folder of its own under `build/allowance`, which lets `LANES` runs (4 unless set) go at a time. A mismatch run keeps to one ngspice with `-j 1`. A row that misses makes signoff exit non-zero, and its output is kept all the same.

`report.tcl` writes `doc/parasitics.md` (the output folder defaults to `doc`) and runs no simulation. It reads the limits file, our startup row from `study/crossings/crossings.toml` and the files it includes, both allowance files, the device list for the inner nets, and the bare schematic's ac and op runs in `study/crossings/results`, against which the sensitivity and the operating point are taken. So `study/crossings/run.sh` must have run on the same schematic, and the script checks that by the DC figures.

It reads the result files with the reader and grader of `study/sizing/sizing.tcl` and fails on a missing file, a first or second line that is not the command that `run.sh` gives for that file, a line it does not read, a missing figure, and a run whose DC figures differ from the bare schematic's. A PM more than 1 deg off the review's is no failure. The note prints it as a miss, since a reproduction that does not hold is a finding.

We regenerate and commit the note after any new run. `make test` writes it again into `build/test/parasitics` and fails when it differs from the committed one (test `parasitics-document` in `tests/parasitics.test`). The attempts' tables in `doc/sizing_attempts.md` come from `tclsh study/sizing/sizing.tcl`, which turns each line `@allowance NAME@` of the template into the rows of `results/NAME` with the same reader.
