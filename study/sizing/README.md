# Sizing study of the op-amp

We size the op-amp from the gm/Id tables in `study/gmid` and check each attempt on its schematic with `signoff sim`. The sizes of the chosen design live in `xschem/opamp_devices.tcl`, which the schematic generator and the sizing script both read.

## Files

| File | Holds |
| --- | --- |
| `sizing.tcl` | the sizing script, which writes `doc/sizing.md` and `doc/sizing_attempts.md` |
| `attempts.md.in` | the hand-written text of `doc/sizing_attempts.md`, where a line `@figures NAME@` becomes the table of `results/NAME` and a line `@allowance NAME@` the table of `study/parasitics/results/NAME`, the attempt with the wiring allowance at the seven conditions |
| `attempt1.spice` to `attempt4.spice` | the netlists of the attempts that are not the chosen design |
| `attempt1.toml` to `attempt4.toml` | their signoff configurations |
| `run.sh` | runs the benches at the three corners, `run.sh CONFIG NAME [mismatch]`, and saves the output in `results/NAME` |
| `results/NAME` | one file for each bench and corner, whose first line is the command that made it |

`results/opamp` is the chosen design, run from `signoff/opamp.toml` on `build/netlist/opamp.spice`.

## Regenerating the documents

From the top of the repository:

```
PDK_ROOT=/opt/pdk tclsh study/sizing/sizing.tcl ?output folder?
```

The output folder defaults to `doc`. The script reads the limits file, the device list, the benches' reference current, load, step, offset window and the op bench's input level, the gm/Id tables, and from the kit the mismatch parameters, the cap_cmim card, the rhigh and rppd subcircuits and cards, and the corner libraries of both. It runs no simulation and takes under a second.

We regenerate and commit both documents after any change to the device list, the template or the results. `make test` writes them again into `build/test/sizing` and fails when they differ from the committed ones (test `sizing-documents` in `tests/sizing.test`).

The script writes nothing when an input is wrong.

- Every line of a result file must be of a kind it knows: the command, the bench's figures or its error, a row that is met, missed, measured or not measured, and signoff's closing line. A file, a corner or a row that is missing fails, and so does a row at another corner than its file's.
- A row's limit must be the limits file's, signoff's met or missed must agree with the value, and the value must agree with the bench line's figure.
- The budget knows the circuit by device name. Every device must have a role, the mirrors must share their gate and source nets, and each device must sit on the nets the budget expects, so a device list that no longer holds this circuit fails. The passives are held the same way. RZ must join o1 and nz, every Cc unit CC1, CC2 and so on nz and OUT, and CZ vn7 and VSS, and any other passive fails.

## Cross-check of the passives

The budget computes Cc and Rz from the kit's model files, which signoff never shows on their own. We ran the 17 x 17 um cap_cmim alone in an AC run at 1 MHz at typical, and the same deck at the other two corners with their cap library and temperature.

```
mkdir -p build/cmim && cd build/cmim
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
printf '%s\n' '* cap_cmim 17 x 17 um alone, typical' '.lib cornerCAP.lib cap_typ' '.temp 27' \
    'vac top 0 dc 0 ac 1' 'xcc top 0 cap_cmim w=17e-6 l=17e-6' '.control' 'set num_threads=1' \
    'ac lin 1 1meg 1meg' 'print mag(i(vac))/(2*pi*1e6)*1e12' '.endc' '.end' > cmim.cir
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cmim.cir
```

For Rz the deck held `xr a 0 0 rppd w=0.5e-6 l=15e-6` with 10 mV across it and an operating point, at each corner's res library and temperature.

| Figure | Corner | Hand budget | ngspice |
| --- | --- | --- | --- |
| Cc | typical | 0.436220 pF | 0.4362200 pF |
| Cc | slow | 0.479748 pF | 0.4797484 pF |
| Cc | fast | 0.392779 pF | 0.3927788 pF |
| Rz | typical | 7757.19 Ohm | 7757.188 Ohm |
| Rz | slow | 8677.65 Ohm | 8677.653 Ohm |
| Rz | fast | 6938.61 Ohm | 6938.606 Ohm |

Both agree to the digits printed. The Rz runs also showed that the r3_cmc card changes the body width by its xw, 0.006 um wider for rppd, on top of the subcircuit's own change, and that rppd's heads have a temperature coefficient of their own (tc1rc), which the budget now applies to them. The resistance expression that xschem writes into `build/netlist/opamp.spice` leaves the card's xw out and reads 7.85 kOhm at typical, 1.2 % high, while the simulation uses the model's 7.76 kOhm.
