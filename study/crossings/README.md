# Crossings of the op-amp

We take the op-amp's schematic through the three sign-off corners and the four crossings that the ranges allow, and write what we see into `doc/crossings.md`. The conditions live in `crossings.toml`, which includes `signoff/opamp.toml` and adds the crossings as corners.

## Files

| File | Holds |
| --- | --- |
| `crossings.toml` | the four crossings as corners beside the sign-off configuration |
| `run.sh` | runs every bench at every condition and the mismatch runs, and saves their output in `results` |
| `crossings.tcl` | reads the results and writes `doc/crossings.md`, and takes each sample's figures out of a mismatch run |
| `results/CONDITION/BENCH.txt` | the output of `signoff sim study/crossings/crossings.toml BENCH --schematic --corner CONDITION` for ac, step, dcsweep, op and startup, with the command as its first line |
| `results/mismatch/BENCH_CORNER.txt` | the output of a run with `--samples 50`, for ac and step at slow and fast and for op at typical |
| `results/mismatch/BENCH_CORNER.csv` | each sample's figures from that run, generated |

## Regenerating

From the top of the repository:

```
study/crossings/run.sh
PDK_ROOT=/opt/pdk tclsh study/crossings/crossings.tcl ?output folder?
```

`run.sh` runs `make build` first, so that `build/netlist/opamp.spice` is the schematic's netlist. It keeps two runs going at a time and each mismatch run to one ngspice with `-j 1`. On this machine the whole set took six minutes. A row that misses makes signoff exit non-zero, and its output is kept all the same.

Signoff leaves each sample's log in `build/signoff/crossings.sim.BENCH/spec/BENCH/CORNER_sample_K/run.log` and empties that folder at the next run of the bench. So `run.sh` calls `tclsh study/crossings/crossings.tcl samples BENCH CORNER` straight after each mismatch run, and never runs one bench in both lanes. That step writes the CSV with a row for each sample, and a sample whose run failed reads `failed` in every column. A sample fails when its log is missing, holds an ngspice error, ran no analysis, or does not print each figure once as a number. The step stops with an error unless the count of failed samples and the least and greatest of each figure agree with what signoff printed for the run.

The script then writes `doc/crossings.md` (the output folder defaults to `doc`). It reads the limits from `signoff/opamp.limits.toml`, the conditions and the startup row from `crossings.toml` and the files it includes, the device list, the gm/Id tables and the kit's mismatch parameters, and it runs no simulation. It reads the result files as strictly as `study/sizing/sizing.tcl`, whose reader and grader it uses, and it also fails on a missing condition, a command that is not the expected one, and a CSV that disagrees with its run. We regenerate and commit the document after any new run. `make test` writes it again into `build/test/crossings` and fails when it differs from the committed one (test `crossings-document` in `tests/crossings.test`).
