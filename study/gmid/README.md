# gm/Id tables for the op-amp sizing study

We size the first cut of the op-amp from gm/Id tables of sg13_lv_nmos and sg13_lv_pmos. The tables come from ngspice DC sweeps of the kit's corner models, and a Tcl library reads them for the sizing script.

Every table is for one device of W 10 um in one finger, source and bulk at 0 V. Values that scale with width are given per micron of W. The PMOS is swept with negative voltages and written with magnitudes.

## Tables

The gate tables sweep Vgs from 0 to 1.2 V in 10 mV steps at |Vds| = 0.6 V, at L = 0.13, 0.2, 0.3, 0.5, 0.7, 1, 1.5, 2 and 4 um. There is one file for each device, corner (mos_tt, mos_ss, mos_ff) and temperature (-40, 27 and 125 C), so 18 in all, named `tables/gmid_<device>_<corner>_<temperature>.csv`.

| Column | Unit | Meaning |
| --- | --- | --- |
| l_um | um | drawn length |
| vgs | V | gate-source voltage |
| gm_id | 1/V | gm/Id |
| id_per_w | A/um | drain current density |
| gds_per_w | S/um | output conductance per width |
| gm_gds | | intrinsic gain |
| ft_hz | Hz | gm / (2 pi Cgg) |
| cgg_per_w | F/um | total gate capacitance per width, overlaps included |
| vth | V | threshold from the model at this bias |

The drain tables hold gds against Vds at 125 C for the output devices. They cover L = 0.13, 0.2, 0.3, 0.5, 0.7 and 1 um at gm/Id targets of 16 and 20, with |Vds| from 0.02 to 0.6 V in 10 mV steps. There is one file for each device and corner, named `tables/gds_<device>_<corner>_125.csv`. Vgs is taken from the gate table at 125 C, and gm/Id meets its target at 0.6 V within 0.05 %.

| Column | Unit | Meaning |
| --- | --- | --- |
| l_um | um | drawn length |
| gm_id_target | 1/V | the target gm/Id at 0.6 V |
| vgs | V | the gate voltage that meets it |
| vds | V | drain-source voltage |
| id_per_w, gm_id, gds_per_w, gm_gds | | as in the gate tables |

Every value is rounded to 4 significant digits. The first line of each file says that it is generated and must not be edited.

## Regenerating the tables

From the top of the repository:

```
PDK_ROOT=/opt/pdk tclsh study/gmid/tables.tcl ?-jobs count? ?run folder?
```

The run folder defaults to `build/gmid`. Each of the 24 decks runs in its own folder there, with the kit's `.spiceinit` and `set num_threads=1`, and `OMP_NUM_THREADS=1`. At most 3 ngspice runs go at once, which is also the default. The 18 gate decks run first, since the drain decks take their Vgs from the 125 C gate tables.

The script writes no table until every deck has passed its checks. A deck fails on an ngspice exit status, a log line that reports an error, a missing or short output, a header that does not name the saved vectors, a field that is not a number, a point off the sweep grid, or an Id, gds or Cgg at or below zero. From the gm/Id peak up, gm must also be positive, and each drain sweep must meet its target within 1 %. Old tables are removed before the new ones are written.

## The run that made them

We ran `PDK_ROOT=/opt/pdk tclsh study/gmid/tables.tcl build/gmid` with ngspice-45 and the kit's PSP 103 models through OSDI. It wrote 24 tables, 1.5 MB in all, and a second run gave byte-identical tables. We added L = 1.5 um to the gate tables and L = 1 um to the drain tables when the op-amp's MPC and M7 moved to those lengths, and L = 0.7 um to both when M7 and M7R moved to 0.7 um. The rows of the other lengths came out unchanged in that run.

It printed one target that cannot be met:

```
tables: no gds rows for a target above the gm/Id peak, sg13_lv_pmos at mos_ff, 125 C, L 0.13 um peaks at gm/Id 19.68, below 20
```

So `gds_sg13_lv_pmos_mos_ff_125.csv` has no rows for L 0.13 um at gm/Id 20, and a lookup there fails.

## Lookups

`gmid.tcl` is sourced by the sizing script. Lengths must be ones the tables hold, since the library does not interpolate in L.

| Procedure | Returns |
| --- | --- |
| `gmid::bias_point device corner temperature length gm_id` | a dict of vgs, id_per_w, gds_per_w, gm_gds, ft_hz, cgg_per_w and vth at that gm/Id |
| `gmid::density_gm_id device corner temperature length id_per_w` | gm/Id at a current density |
| `gmid::swing_vds device corner temperature length gm_id_target` | the Vds at which gm/gds has fallen 6 dB from its value at 0.6 V |
| `gmid::table_bias_point`, `gmid::table_density_gm_id`, `gmid::table_swing_vds` | the same from a table named by its path, followed by the length and the value |

The gm/Id lookups use only the rows from the gm/Id peak up. Below the peak gm/Id takes the same values again, and near Vgs 0 at -40 C the model's gm turns negative at currents below a picoampere. Vgs, gm/gds, Cgg and Vth are interpolated linearly in gm/Id. Id/W, gds and fT grow exponentially in weak inversion and are interpolated on a log scale.

The swing lookup scans down from 0.6 V and stops at the first point 6 dB down. Where gm/gds recovers at a lower Vds, the first crossing still counts.

Each lookup fails with a plain message on a missing table, a line with the wrong number of fields or a field that is not a number, a header that is not the expected one, a length or target the table does not hold, a value outside the table, or gm/gds that never falls 6 dB.

The tests are in `tests/gmid.test` with hand tables in `tests/cases/gmid_*.csv`, and `make test` runs them without ngspice.

## Cross-check

We compared one table point with a separate single-transistor deck, `crosscheck.cir`. The table gives Vgs = 0.3007 V for sg13_lv_nmos at mos_tt, 27 C, L = 1 um and gm/Id = 15. The deck sets that Vgs on a device of W 20 um in 2 fingers, against the table's 10 um in 1 finger, and reads `@n.xcheck.nsg13_lv_nmos[gm]`, `[ids]` and `[fug]` from an operating point. An AC run at 1 MHz then gives Cgg from the gate current.

```
mkdir -p build/crosscheck && cd build/crosscheck
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && echo 'set num_threads=1' >> .spiceinit
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../study/gmid/crosscheck.cir
```

| Figure | Table lookup, W 10 um, 1 finger | Deck, W 20 um, 2 fingers |
| --- | --- | --- |
| gm/Id | 15 | 15.001 |
| Id/W | 1.833 uA/um | 1.835 uA/um |
| Cgg per W | 6.484 fF/um | 6.285 fF/um |
| fT | 675 MHz | 697 MHz |

gm/Id and Id/W agree within 0.1 %. Cgg per width is 3 % lower in 2 fingers, and fT 3 % higher, because the model's gate capacitance per width depends on the finger count. The same AC run on a single 10 um finger gives 6.485 fF/um, the table's figure. This confirms that the tables' Cgg, PSP's cgg plus the overlaps cgsol and cgdol, is the whole gate capacitance.

## Finger width

The same deck shows that the tables hold for a 10 um finger only. The model's threshold rises as the finger gets narrower, so at the same Vgs a narrower finger carries less current. At 0.3007 V a single 2 um finger gives gm/Id 17.27 and 1.132 uA/um, 38 % below the table.

At the same gm/Id the current density moves much less. The deck's second part finds gm/Id = 15 on single fingers of each width.

| Finger W | Vgs at gm/Id 15 | Id/W |
| --- | --- | --- |
| 1 um | 0.3318 V | 1.723 uA/um |
| 2 um | 0.3275 V | 1.743 uA/um |
| 5 um | 0.3149 V | 1.788 uA/um |
| 10 um | 0.3007 V | 1.835 uA/um |
| 20 um | 0.2847 V | 1.887 uA/um |

Sizing by gm/Id and Id/W is therefore good to about 6 % for fingers from 1 to 10 um, but the table's Vgs is up to 31 mV low for the 1 to 5 um fingers of our mirror cells. Where a headroom sum depends on Vgs to better than that, we should simulate the real finger.

## What the tables show

- The peak gm/Id is about 41 at -40 C, 31 to 32 at 27 C and 22 to 23 at 125 C for long devices, and lower at L = 0.13 um. The smallest peak is 19.68, for the PMOS at mos_ff, 125 C, L = 0.13 um.
- At 125 C the NMOS is still in weak inversion at Vgs = 0 for L of 0.3 um and more at mos_tt, 0.5 um and more at mos_ss and 0.2 um and more at mos_ff. Its gm/Id peak is then the value at 0 V, and a lookup above it fails.
- The 6 dB Vds of the output devices at 125 C is below. It is the Vds at which gm/gds has halved from its value at 0.6 V, so a device whose gm/gds keeps rising with Vds, as the longer PMOS do, gets a larger figure.

| Device | L (um) | gm/Id | mos_tt (V) | mos_ss (V) | mos_ff (V) |
| --- | --- | --- | --- | --- | --- |
| sg13_lv_nmos | 0.13 | 16 | 0.170 | 0.160 | 0.174 |
| sg13_lv_nmos | 0.13 | 20 | 0.188 | 0.172 | 0.191 |
| sg13_lv_nmos | 0.2 | 16 | 0.174 | 0.168 | 0.177 |
| sg13_lv_nmos | 0.2 | 20 | 0.189 | 0.180 | 0.190 |
| sg13_lv_nmos | 0.3 | 16 | 0.167 | 0.162 | 0.170 |
| sg13_lv_nmos | 0.3 | 20 | 0.172 | 0.167 | 0.174 |
| sg13_lv_nmos | 0.5 | 16 | 0.160 | 0.157 | 0.162 |
| sg13_lv_nmos | 0.5 | 20 | 0.158 | 0.154 | 0.160 |
| sg13_lv_pmos | 0.13 | 16 | 0.163 | 0.162 | 0.164 |
| sg13_lv_pmos | 0.13 | 20 | 0.141 | 0.139 | none |
| sg13_lv_pmos | 0.2 | 16 | 0.230 | 0.230 | 0.231 |
| sg13_lv_pmos | 0.2 | 20 | 0.204 | 0.203 | 0.204 |
| sg13_lv_pmos | 0.3 | 16 | 0.275 | 0.274 | 0.275 |
| sg13_lv_pmos | 0.3 | 20 | 0.253 | 0.252 | 0.253 |
| sg13_lv_pmos | 0.5 | 16 | 0.307 | 0.307 | 0.307 |
| sg13_lv_pmos | 0.5 | 20 | 0.293 | 0.293 | 0.293 |

At 1.08 V the swing row needs 0.8 V, and 0.84 V with our 5 % headroom, which leaves 0.24 V for both rails together. By this measure the shortest devices take 0.30 to 0.36 V together. The stage gain depends on gds6 + gds7 together and not on each device's own gm/gds, so the measure is a pessimistic one, but it tells us to expect the swing row to be tight and to check it on the dcsweep bench early.
