# Own rule checks

We measure two of the kit's rules in scripts of our own, because the kit's deck judges one of them too loosely and misses a case of the other. `make rules` runs both on every layout that `make build` writes, and `make` runs it after the build, so CI fails on a violation or on a missing layout. Both scripts run on the klayout module in `PYTHON_EXE`, take a GDS and its top cell, read the layer numbers and rule values from the kit's files when they run, both through `rules/kit.py`, which also reads the layout, and exit 0 when clean, 1 on a violation and 2 when they cannot judge.

## LU.b, substrate ties

`rules/lu_b.py` checks that every part of an N+ area outside NWell lies within the kit's LU.b distance of a connected substrate tie. It reads the layer numbers from the kit's `sg13g2.lyp` and the 20 um limit from `LU_b` in the deck's `sg13g2_tech_default.json`, and flattens the top cell.

- An N+ area is Activ not covered by pSD or nSD.block, outside NWell and PWell.block, which is the kit's `nact_fet`. Magic writes no nSD on our layouts, so a check keyed on nSD would find no N+ at all.
- Gate regions are included, as the kit counts the channel as N+ Activ too. The channel lies between its source and drain, so this can only add a few nanometres.
- A tie is Activ with pSD outside NWell and PWell.block that holds a contact covered by Metal1. pSD Activ inside NWell, or a tie with no Metal1 on its contact, is not a tie. The script does not trace the Metal1 to VSS.
- Each tie's edges are swept by the limit, with a 1024-point disc on each corner. Any N+ outside that reach is a violation, even when the rest of its area is in range. The disc's error is under 0.1 nm and the vertex rounding under 0.5 nm at 20 um.
- The largest distance comes from bisection to one database unit (1 nm), rounded up, so a corner at 19.9995 um passes but reads 20.000.

The script prints one line per violating N+ area, with the centre of the part beyond the limit, its area and its largest distance, and a closing line with the count and the cell's largest distance. A layout with N+ but no tie at all is a violation (exit 1), not an undecided run, which is the deleted-ring fault that `tests/cases/rules_ring_deleted.patch` plants on a copy of `lib/ardmesh/ring.tcl` in `make test`.

## Wide-line spacing

`rules/wide_space.py` checks the spacing rules beside wide lines on the Metal1 to Metal5 and TopMetal2 drawing layers (the `NET` rows of the kit's `sg13g2.map`), with every value from `sg13g2_tech_default.json`. We name the rules as the kit's deck reports them.

| Rule | Layer | Beside a line wider than | Parallel run above | Space at least |
| --- | --- | --- | --- | --- |
| M1.e | Metal1 | 0.30 um (`M1_e_w`) | 1.0 um (`M1_e_cr`) | 0.22 um (`M1_e`) |
| M1.f | Metal1 | 10.0 um (`M1_f_w`) | 10.0 um (`M1_f_cr`) | 0.60 um (`M1_f`) |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um (`Mn_e_w`) | 1.0 um (`Mn_e_cr`) | 0.24 um (`Mn_e`) |
| M2.f to M5.f | Metal2 to Metal5 | 10.0 um (`Mn_f_w`) | 10.0 um (`Mn_f_cr`) | 0.60 um (`Mn_f`) |
| TM2.bR | TopMetal2 | 5.0 um (`TM2_bR_w`) | 50.0 um (`TM2_bR_cr`) | 5.0 um (`TM2_bR`) |

We take a line's width and the parallel run as follows.

- Each metal is flattened and merged. Its wide part is where a square of side just above the threshold fits inside it, found by shrinking the metal by half the threshold and growing it back. A 0.30 um Metal1 line is therefore not wide and a 0.305 um line is, and an L-shaped or necked line is wide only along its wide stretch.
- We keep the wide part's edges that lie on the metal's own boundary, and look for any metal edge that faces each one, parallel and opposite, closer than the required space, on the same polygon or another.
- The run is the overlap of the two edges' projections, and the pair violates when it is above the threshold. Metal between the two edges does not hide the pair. When both lines are wide, the gap is found from both sides and reported once.

Edges at 45 degrees are measured the same way, at right angles to the edges. The width of a 45-degree line is taken across it, the space is the distance between the two parallel edges, and the run is the overlap of their projections along the edge direction.

- A 45-degree line with its corners on the 1 nm grid is n / sqrt(2) nm wide or apart for a whole n, never a round figure. We compare such distances exactly, through their squares in whole units, so 219.91 nm is below 0.22 um and 220.62 nm is not.
- Shrinking and growing a 45-degree edge snaps its corners to the grid. At 1 nm that loses lines up to 1.3 nm past the width threshold, depending on the threshold, so we size each polygon with 45-degree edges on a grid 1000 times finer, around its own centre. A polygon too large for that grid, over about 2 mm across, stops the check with exit 2.
- A 45-degree edge and an edge on the axes never form a run. Two edges at 45 degrees to each other part by as much as they run side by side, so they cannot stay within the space over the run limit, which is longer than the space for every rule here.

The script stops with exit 2 on an edge at any other angle. Unlike the kit's deck, it does not leave inductor areas out of TM2.bR.

## Results on the built cells

These come from `make rules` on this machine.

| Cell | LU.b violations | Largest distance to a tie | Wide-spacing violations |
| --- | --- | --- | --- |
| mirror_n | 0 | 5.155 um | 0 |
| mirror_n_small | 0 | 3.155 um | 0 |
| mirror_p | 0 | no N+ outside NWell | 0 |
| mirror_p_long | 0 | no N+ outside NWell | 0 |
| pair_n | 0 | 3.830 um | 0 |
| pair_n_small | 0 | 3.830 um | 0 |
| cc_cap | 0 | no Activ | 0 |
| cap_binary | 0 | no Activ | 0 |

The mirror and pair cells hold no Metal1 or Metal2 wider than the thresholds, so the wide-spacing check has nothing to measure there. Only cc_cap and cap_binary exercise it, through their wide Metal5, whose closest space is 0.6 um against 0.24 um.

## Planted cases against the kit's deck

`tests/cases/rules_lu_b_cases.py` and `tests/cases/rules_wide_cases.py` draw the planted cases at test time, and `tests/rules_lu_b.test` and `tests/rules_wide_space.test` check each verdict in `make test`. We also ran the same cases through the kit's KLayout deck, `run_drc.py` with its LU tables and with `--table=metal1 --table=metaln --table=topmetal2`, outside CI. The 45-degree cases ran one case at a time with `--mp=1 --density_thr=1`, which keeps KLayout to one thread.

The 45-degree cases are pairs of lines rising at 45 degrees, with stepped ends so that no corner is acute. Their figures below are measured across the lines, in um, and the first line of each pair is 0.49992 um wide except in the width cases. Where a pair is closer than 0.22 um on Metal1 or 0.24 um on Metal2, the deck also reports M1.i or M2.i, its space beside any 45-degree edge, which we do not check. The table gives that rule in brackets.

| Case | Ours | Kit deck | Reason for a difference |
| --- | --- | --- | --- |
| lub_at_limit, N+ to 20.000 um | clean, 20.000 | clean | |
| lub_past_limit, N+ to 20.005 um | 1, 20.005 | clean | the kit flags only N+ that touches no tie reach, and this strip's near end is in reach |
| lub_diagonal_inside, corner at 19.9995 um | clean, 20.000 | clean | |
| lub_diagonal_beyond, corner at 20.005 um | 1, 20.005 | clean | as lub_past_limit |
| lub_partly_beyond, strip from 1 to 40 um away | 1, 40.000 | clean | as lub_past_limit |
| lub_in_nwell, N+ in NWell at 39 um and N+ at 6 um | clean, 6.000 | clean | |
| lub_tie_in_nwell | 1 | 1 | |
| lub_tie_without_metal | 1 | clean | the kit's tie needs no contact or Metal1 |
| lub_near_first and lub_far_first, 10 and 15 um | clean, 15.000 | clean | |
| lub_beyond_near_first and lub_beyond_far_first, 25 and 30 um | 2 violations, 30.000 | 2 | |
| lub_no_psd_layer | 1 | 1 | |
| lub_no_diffusion | clean | clean | |
| garbled GDS, missing file, unknown cell | exit 2 | run fails | neither passes it |
| m1_space_220 (0.5 and 0.2 at 0.22) | clean | clean | |
| m1_space_215 | M1.e | M1.e | |
| m1_width_300 (0.30 at 0.20) | clean | clean | |
| m1_width_305 | M1.e | M1.e | |
| m1_run_1000 | clean | clean | |
| m1_run_1005 | M1.e | M1.e | |
| m1_wider_left (0.305 then 0.2) and m1_wider_right (0.2 then 0.305) | M1.e | M1.e | |
| m1_both_wide (0.5 and 0.5 at 0.2) | M1.e | clean | the kit's check ignores a pair of edges with another edge between them, and each line's own edge lies on its wide part's edge and hides the pair |
| m1_narrow_left and m1_narrow_right (0.30 and 0.2) | clean | clean | |
| m1_very_wide_10000, m1_very_run_10000, m1_very_space_600 | clean | clean | |
| m1_very_wide_10005, m1_very_wide_right, m1_very_run_10005, m1_very_space_595 | M1.f | M1.f | |
| m2_space_240, m2_width_390, m2_run_1000 | clean | clean | |
| m2_space_235, m2_width_395, m2_run_1005 | M2.e | M2.e | |
| m5_space_240, m5_width_390, m5_very_wide_10000 | clean | clean | |
| m5_space_235, m5_width_395, m5_wider_right | M5.e | M5.e | |
| m5_very_wide_10005 | M5.f | M5.f | |
| tm2_space_5000, tm2_width_5000, tm2_run_50000 | clean | clean | |
| tm2_space_4995, tm2_width_5005, tm2_wider_right, tm2_run_50005 | TM2.bR | TM2.bR | |
| m1_diagonal_space_2100, 0.28991 beside the wide line at 0.21001 | M1.e | M1.e (M1.i) | |
| m1_diagonal_space_2298, at 0.22981 | clean | clean | |
| m1_diagonal_space_2199, at 0.21991 | M1.e | clean (M1.i at two corners) | the deck rounds the distance between two 45-degree edges to the nearest nm, here to 0.220 |
| m1_diagonal_space_2206, at 0.22062 | clean | clean | |
| m1_diagonal_width_2998, 0.29981 and 0.28991 at 0.20011 | clean | clean (M1.i) | |
| m1_diagonal_width_3005, 0.30052 and 0.28991 at 0.20011 | M1.e | M1.e (M1.i) | |
| m1_diagonal_run_9998, at 0.20011 over a run of 0.99985 | clean | clean (M1.i) | |
| m1_diagonal_run_10012, at 0.20011 over a run of 1.00126 | M1.e | M1.e (M1.i) | |
| m1_diagonal_leaving, a 0.25032 line at 45 degrees that leaves a 0.5 line on the axes from 0.2 away | clean | M1.e (M1.i) | the deck takes the projection of a whole edge as the run, even where the edges part, and we take parallel edges only |
| m2_diagonal_space_2347, 0.28991 beside the wide line at 0.23476 | M2.e | M2.e (M2.i) | |
| m2_diagonal_space_2453, at 0.24537 | clean | clean | |
| m2_diagonal_space_2397, at 0.23971 | M2.e | clean (M2.i at two corners) | as m1_diagonal_space_2199, rounded to 0.240 |
| m2_diagonal_space_2404, at 0.24042 | clean | clean | |
| m2_diagonal_width_3896, 0.38962 and 0.28991 at 0.21991 | clean | clean (M2.i) | |
| m2_diagonal_width_3903, 0.39032 and 0.28991 at 0.21991 | M2.e | clean (M2.i) | the deck sizes on the 1 nm grid and loses this line, 0.32 nm past the threshold |
| m1_angle_30, a Metal1 line with edges at 30 degrees | exit 2 | M1.a | the tables we ran have no angle rule, and M1.a marks the acute corners |

Every difference is explained. The LU.b differences are the partial-region cases the kit's deck passes, and the tie without Metal1. On lines on the axes the one wide-spacing difference is a gap in the kit's deck, which misses two wide Metal1 lines at 0.18 to 0.22 um, above M1.b but below M1.e. A small KLayout check of that case found no pair with the deck's setting and two without it. The same construction applies to Mn.e, Mn.f and TM2.bR, for which we planted no case.

The 45-degree differences come from the 1 nm grid and from the deck's run. The deck misses a space less than 0.5 nm under the limit, where its M1.i and M2.i mark only the pair's corners, and it may miss a line up to 1.3 nm over the width threshold. Its run also counts a 45-degree edge that leaves a wide line, which we pass. On Metal1 to Metal5 such a pair is an M1.i or Mn.i violation in the deck as well, as those rules ask the same space beside any 45-degree edge. Beside lines wider than 10 um or 5 um no i rule applies, and there we planted no case.
