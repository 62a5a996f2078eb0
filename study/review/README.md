# Review of the nulling resistor and bias mirror cases

The op-amp is a two-stage Miller amplifier for 1.2 V into 1 pF. The second stage is the PMOS common-source M6 (64 um / 0.2 um, 35 uA, weak inversion) loaded by the NMOS sink M7. Compensation is Cc (0.5 pF) in series with Rz, an sg13_lv_pmos in triode with its gate on VSS and its body on VDD. The bias diode M8 takes IBIAS = 5 uA and feeds the tail M5 and the sink M7 with fingers 2 : 4 : 14 at finger W 5 um, L 0.3 um.

A second review raised two cases by reading only. We ran the shortest simulation for each, one block at a time, without the rest of the op-amp.

## Decks

| File | What it does |
|------|--------------|
| `rz.cir` | M6 as a diode at 35 uA sets n2 = vdd - Vsg6. Rz sits with both terminals on ideal copies of n2, gate at 0 V, body at vdd. An ac source of 1 V across it at 1 kHz gives its resistance at zero drain-source voltage. gm6 is read from the PSP operating point. |
| `mirror.cir` | M8, M5 and M7 with the kit's mismatch models. M8 takes 5 uA and the M5 and M7 drains are held at 0.3 V and 0.6 V. It runs 200 samples and prints the mean and sigma of I(M5)/I(M8) and I(M7)/I(M8). |
| `ratio.cir` | The same mirror on the plain corner models, plus copies of M5 and M7 whose drains follow the M8 gate. It separates the ratio at equal drain voltages from the ratio at the held drains. |
| `run.sh` | Writes one deck per condition into the run folder, runs it and prints the tables below. |

The decks as committed run at typical. `run.sh` rewrites the `.lib`, `.param vdd`, `.temp` and size lines for the other conditions.

## Running

```
study/review/run.sh /tmp/work_review
```

The script copies the kit's `.spiceinit` into the run folder, since ngspice reads it from the working folder, and adds `set num_threads=1`. It also sets `OMP_NUM_THREADS=1` and `PDK=ihp-sg13g2`. The tables land in `rz.txt` and `mirror.txt` in the run folder, with the raw samples in `mirror_*.samples`. The whole run takes about 12 s. All figures below come from this command.

## Case 1, the nulling resistor

We sized Rz at W 6 um, L 0.5 um, one finger. At typical it gives 2.72 kOhm against 2/gm6 = 2.66 kOhm. Rz overdrive is v(n2) minus the Rz threshold from the model, so it includes the body effect of the body on vdd.

| Condition | Corner | VDD (V) | T (C) | Vsg6 (V) | gm6 (mS) | 2/gm6 (kOhm) | Rz (kOhm) | Rz gm6 | Rz overdrive (V) |
|-----------|--------|---------|-------|----------|----------|--------------|-----------|--------|------------------|
| typical | tt | 1.20 | 27 | 0.402 | 0.751 | 2.66 | 2.72 | 2.04 | 0.369 |
| slow | ss | 1.08 | 125 | 0.378 | 0.607 | 3.29 | 4.62 | 2.80 | 0.289 |
| fast | ff | 1.32 | -40 | 0.394 | 0.889 | 2.25 | 1.58 | 1.40 | 0.515 |
| slow-cold | ss | 1.08 | -40 | 0.493 | 0.932 | 2.15 | 12.03 | 11.20 | 0.073 |
| fast-hot-low | ff | 1.08 | 125 | 0.270 | 0.590 | 3.39 | 2.41 | 1.42 | 0.505 |

Because the result depends on the Rz length, the script also runs a short and a long Rz, each sized to about 2/gm6 at typical.

| Condition | Rz 1.8 um / 0.13 um (kOhm) | Rz gm6 | Rz 12 um / 1 um (kOhm) | Rz gm6 |
|-----------|----------------------------|--------|------------------------|--------|
| typical | 2.70 | 2.03 | 2.59 | 1.95 |
| slow | 4.99 | 3.03 | 4.43 | 2.69 |
| fast | 1.40 | 1.25 | 1.53 | 1.36 |
| slow-cold | 56.95 | 53.05 | 9.96 | 9.28 |
| fast-hot-low | 1.78 | 1.05 | 2.41 | 1.42 |

The case does not hold at the sign-off corners. Over typical, slow and fast, Rz gm6 stays between 1.40 and 2.80 and Rz keeps at least 0.29 V of overdrive. The claim's arithmetic misses in two places. Vsg6 is about 0.40 V at typical, not the 0.49 V the claim implies, because M6 runs in weak inversion. The slow sign-off corner is hot, which lowers the thresholds.

The mechanism is real at the slow-cold crossing, which is not a sign-off corner. There the 0.5 um Rz rises to 12 kOhm, 4.4 times its typical value, and Rz gm6 reaches 11. It does not head for 100 kOhm because it keeps 73 mV of overdrive. A minimum-length Rz is different. Its threshold is higher, it sits just below threshold at slow-cold and reaches 57 kOhm, close to what the review feared.

As a hand estimate, the zero at 1/(2 pi Cc (Rz - 1/gm6)) sits near 230 MHz at typical and moves to about 29 MHz at slow-cold. It stays in the left half plane. Above about 1/(2 pi Rz Cc), 26 MHz for 12 kOhm, Rz starts to isolate Cc from the first-stage node. That is close to the 15 MHz unity-gain target, so only the AC bench on the full op-amp can say what the phase margin does there.

## Case 2, the bias mirror

The mismatch sections are `mos_tt_mismatch`, `mos_ss_mismatch` and `mos_ff_mismatch` in `cornerMOSlv.lib`. Each one holds the corner parameters and the `sg13_lv_nmos` subcircuit whose instance line draws delvto, factuo, W and L with `agauss`, scaled by the gate area and switched on by the default `mm_ok=1`. The plain sections set delvto to zero, and the `_stat` sections vary the whole process, not each device.

Sample k runs `setseed k+1` and then `reset`, which parses the deck again and draws fresh values. We found two traps. The parse before the first `setseed` is seeded at random, so the loop never uses it. A `.option seed` in the deck reseeds every `reset`, which repeats one sample 200 times. Every run gave 200 distinct values, and a second run into another folder gave byte-identical sample files.

The supply does not enter, because ideal sources hold the drains. We ran typical (tt, 27 C), slow (ss, 125 C) and fast (ff, -40 C). For the larger-area alternative we kept finger W 5 um and the 2 : 4 : 14 fingers and raised L to 1 um, which gives 3.3 times the gate area. This L lies outside the planned 0.13 um to 0.3 um range. Within that range the only way to more area is wider or more fingers, and by the area law doubling the area buys at most a factor of 1.4 in sigma.

| Corner | Finger W / L | V(M8 gate) (V) | I5/I8 equal drains | I7/I8 equal drains | I5/I8 mean | sigma I5/I8 (%) | I7/I8 mean | sigma I7/I8 (%) |
|--------|--------------|----------------|--------------------|--------------------|------------|-----------------|------------|-----------------|
| typical | 5 um / 0.3 um | 0.280 | 2.000 | 7.00 | 2.055 | 6.83 | 10.40 | 6.10 |
| slow | 5 um / 0.3 um | 0.250 | 2.000 | 7.00 | 2.149 | 5.30 | 10.68 | 4.71 |
| fast | 5 um / 0.3 um | 0.283 | 2.000 | 7.00 | 2.047 | 8.35 | 10.40 | 7.46 |
| typical | 5 um / 1 um | 0.257 | 2.000 | 7.00 | 2.075 | 3.04 | 9.04 | 2.71 |
| slow | 5 um / 1 um | 0.232 | 2.000 | 7.00 | 2.114 | 2.26 | 9.01 | 2.00 |
| fast | 5 um / 1 um | 0.258 | 2.000 | 7.00 | 2.078 | 3.84 | 9.17 | 3.44 |

The sigma in the claim holds. The provisional mirror gives 6.8 % on the tail ratio at typical. Slow is the mildest corner, not the worst, because weak-inversion gm/Id falls as temperature rises. The worst corner is fast at -40 C, with 8.3 % on the tail and 7.5 % on the sink. The 1 um alternative roughly halves every figure.

The means are not the expected 2 and 7. With equal drain voltages the ratios are exactly 2 and 7, so the fingers are right. The gap comes from drain voltage. M8 sits at 0.28 V, and M7 at 0.6 V carries 49 % more current than the finger ratio gives at L 0.3 um. At L 1 um the excess is still 29 %.

## What follows for the design

- We can keep the PMOS Rz with its gate on VSS for the sign-off corners, but its length should be 0.5 um or more. A minimum-length Rz comes close to turning off at slow-cold.
- The phase margin row must absorb an Rz gm6 spread from 1.4 to 2.8 across the sign-off corners. If the team wants slow-cold covered, it belongs in the AC bench, because these decks cannot give phase margin.
- The sink ratio error is larger than the mismatch. At an output near 0.6 V, 14 fingers of M7 carry about 52 uA rather than 35 uA. At fast, with IBIAS 10 % high, these ratios put supply power by hand near 98 uW against the 100 uW limit. M7's finger count, or the drain voltage M8 sees, must be set for the real output level.
- With the provisional mirror, 3 sigma moves the tail and sink currents by about 20 % at typical and 25 % at fast. The slew rows keep their margin, since the tail gives about 20 V/us into 0.5 pF against 10 V/us. The unity-gain frequency follows the tail current in weak inversion, so its margin must cover this spread or the mirror must move to the longer L.
- The binding rows in `signoff/opamp.toml` are checked on corner models without mismatch. Mismatch therefore shows up as yield on silicon, not as a failed row in our flow.

These decks hold IBIAS at 5 uA and M6 at 35 uA at every condition. The sign-off corner table also scales IBIAS by 0.9 at slow and 1.1 at fast, and we left that out.
