# Benches

The four benches `ac`, `step`, `dcsweep` and `offset` measure the op-amp for sign-off, `op` prints its operating point for the design notes, and `startup` checks that the block reaches that point from a supply ramp. Each is a plain ngspice deck that instantiates the block as `xdut vdd 0 inp inn out ibias opamp`, with the ports in the order of its schematic (VDD VSS INP INN OUT IBIAS). Signoff supplies the models, the temperature, the mismatch seed and the block's netlist, and reads every line of the form `name = number` that a deck prints.

| Bench | Set-up | Figures |
| --- | --- | --- |
| `ac.sp` | Follower at DC through 1 GΩ from OUT to INN and 1 F from INN to ground, AC 1 on INP. The control block runs the AC sweep (1 Hz to 10 GHz, 50 points a decade) with INP at vcm, vdd − 0.5 V and vdd − 0.2 V in turn, by `alterparam` and `reset`. | `gain_db` at 1 Hz, `ugf_mhz` at the 0 dB crossing and `pm_deg`, 180° plus the continuous phase there, each the least of the three levels. The levels' own values are `gain_db_vcm`, `gain_db_low`, `gain_db_high` and the same for `ugf_mhz` and `pm_deg`. `power_uw` at the operating point with INP at vcm. |
| `step.sp` | Unity-gain follower. INP steps from vdd − 0.5 V to vdd − 0.2 V at 20 ns and back at 1020 ns, with 1 ns edges. The run ends at 2040 ns with a time step of at most 0.2 ns. | `slew_rise_vus` and `slew_fall_vus` from 20% to 80% of each edge of OUT, and `settle_ns` from the rising input edge until OUT stays within 1 mV of its value at the end of the high level. |
| `dcsweep.sp` | INP at vcm. An ideal servo drives INN so as to hold OUT at a set point, which sweeps in 5 mV steps from 10 mV above VSS to 10 mV below VDD. | `swing_vpp`, the width of the contiguous range of OUT around the gain peak where dVout/dVid is within 6 dB of that peak. |
| `offset.sp` | Follower at its operating point with INP at vcm. Signoff runs it once for each mismatch sample. | `vos_mv`, v(OUT) − v(INP) in mV, and `in_window`, 1 when abs(vos_mv) ≤ 5 and 0 otherwise. |
| `op.sp` | Follower at its operating point with INP at vcm. No row judges it, and it runs only on a netlist whose device names are the schematic's. | Branch currents `i7_ua` (M7), `tail_ua` (M5), `fold_ua` (M4), `mirror_ua` (M10), `reference_ua` (MP7), `vbp_leg_ua` (MB1), `vcp_leg_ua` (MB2) and `loop_follower_ua` (MF), the reference `ibias_ua` (M8), and the inner nodes `o1_v`, `tail_v`, `fold_v` (fb), `reference_drain_v` (zt) and `out_v`, for the design notes. |
| `startup.sp` | Follower with INP at vcm. VDD, IBIAS and INP ramp from zero over 10 µs with every node starting at zero, and the run ends at 30 µs. The same deck then finds the DC operating point. | `startup_error_mv`, the largest difference between a bias node at 30 µs and its operating point, judged by our own row `startup` at 1 mV, and each node's difference under `error_NODE_mv` for nb, ibias, vbp, vcp, zt, vn7, o1 and out. |

Every bench has the same supply and load.

- One source `vsupply` at `{vdd}` feeds VDD, and IBIAS takes 5 µA × `ibias_scale` from the same node through `ireference`, so `power_uw` includes the reference current.
- The input common mode vcm is vdd − 0.4 V, and OUT drives 1 pF.
- Each deck holds the defaults `.param vdd=1.2 ibias_scale=1.0` so that it runs by hand. Signoff repeats the corner's parameters after the deck, and the last `.param` wins without a warning from ngspice.
- No deck sets a temperature, a model library or a seed, and each control block sets one thread.

## Running them

We run a bench on its own with signoff while designing, for example `signoff sim signoff/opamp.toml ac --corner typical`. The sign-off runs all four at the three corners on the extracted netlist, and the offset bench over 200 mismatch samples.

## When a measurement fails

A bench never prints a figure that it did not measure, and a run with a missing measurement fails.

- A `meas` that finds nothing (no 0 dB crossing, no 20% or 80% point) makes ngspice print an error and leaves its vector undefined, so every line that uses it fails too. Signoff voids a run whose failed measure other lines use, and reads it as the circuit's miss. The ac bench then prints no worst of the three levels either, and since each level runs in a plot of its own, no value of an earlier level is taken.
- A result the bench cannot decide prints a line of its own that starts with `Error`, which signoff reads as an ngspice error. In the step bench OUT must settle within 600 ns of the rising edge, so that it has stayed within 1 mV for the last 400 ns of the high level. In the dcsweep bench the band must end inside the sweep, at a point where the servo still holds OUT.

Either way the whole run is void, so the other figures of that bench at that corner are not read either.

The dcsweep bench sets `reltol=1e-6` for its sweep. The gain comes from steps of vid of a microvolt or two, and at the default tolerance the solver's error in them moved the swing of a plain two-stage op-amp by 1.7 mV.

## Tests of the measurements

`tests/benches.test` runs each bench on behavioural op-amps whose figures we know by hand, as part of `make test`. A small harness puts the deck together the way signoff does. It drops the bench's title, comment lines and `.end`, sets the parameters before and after the deck body, includes the behavioural `opamp` from `tests/cases/bench_*.spice` as `cells.spice`, and runs `ngspice -b` in a folder of its own under `build/test/bench`. Each case file gives its hand figures in its comments.

| Case | What it checks |
| --- | --- |
| `bench_levels` | a two-pole model at a 45.08° margin, the least of three unequal levels in each of three orders, no 0 dB crossing at one or all levels, power at both supply levels, and levels that follow the corner's vdd |
| `bench_three_pole` | a margin of −36.58°, which a wrapped phase would read as 323° |
| `bench_slew` | rising and falling slew rates of 20 and 10 V/µs and the reverse, settling after slewing, and linear settling just inside and just outside the 600 ns the bench can judge |
| `bench_ringing` | settling taken where a ringing output last leaves the 1 mV band |
| `bench_glitch` | settling read within the high level only, when OUT comes back into the band for a moment on the falling edge |
| `bench_swing` | band edges 0.5 mV inside and outside the sweep points at 0.2 V and 1.0 V (0.799 V against 0.801 V), a gain hump near either rail that lies within 6 dB but apart from the band, and a band that reaches the end of the sweep |
| `bench_offset` | offsets of 4.99 mV and 5.01 mV of both signs |
| `bench_startup_inside`, `bench_startup_outside` | a node that ends its ramp 0.99 mV and 1.01 mV from its operating point, read as those differences |

The harness fails on a missing bench or case, on any ngspice error or warning, on a value line that is not one number, and on a figure that is missing or printed more than once. Its own tests cover each of these. A last test reads the four decks for their title, defaults, supply, reference and load, and checks that none has a `.lib`, `.include`, `.temp`, `.option` or `setseed` line. The whole file runs in about a second.
