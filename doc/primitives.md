# Primitives and their stand-alone cells

## Device row

`ardmesh::device_row` draws one row of fingers of one device type. The pattern has one letter a finger, and `D` is a dummy. Strip k is the shared diffusion left of finger k. A run of one device's fingers must be even, so that its drains are shared inside the run and the run starts and ends on its source. Devices that meet share that source strip, so they must have the same source net. A dummy takes the source net of its neighbours and its gate goes to the off rail, so it is a real device on real nets.

Every finger's gate rises on poly to its own contact above the row, and a Metal1 riser takes it to the Metal2 track of its gate net. Every strip drops on a Metal1 riser to the Metal2 track of its net below the row. A net that is both a gate and a diffusion net, such as a diode-connected mirror input or the source net of a row whose dummies are gated to it, is joined by a Metal1 riser past the right end of the row.

| Geometry | Value | Rule |
| --- | --- | --- |
| Strip between gates | 0.38 um | Cnt.a + 2 Cnt.f |
| Strip at a row end | 0.34 um | Cnt.c + Cnt.a + Cnt.f |
| Gate contact above the diffusion | 0.30 um | above Cnt.e, so that the gate pad's Metal1 clears the strips' Metal1 by M1.b |
| Metal2 track width and pitch | 0.30 um and 0.60 um | under the 0.39 um width of M2.e |
| Smallest finger width | 0.30 um | Cnt.a + 2 Cnt.c, a contacted finger |
| Smallest length | 0.13 um | Gat.a |

## Mirror in one row

`ardmesh::mirror_row` takes devices of one gate and one source net with an even finger count each. It works in units of two fingers that share a drain. When at most one device has an odd number of units, the row is mirror-symmetric about its centre and every centroid falls on the centre.

The op-amp's NMOS mirror, M8 : M5 : M7 = 2 : 4 : 14 fingers, is 1 : 2 : 7 units. Two devices have an odd count there, and no row of ten units puts all three centroids on one point, because the single M8 unit would have to sit at unit 4.5. The generator then searches for the fewest single dummy fingers between units that bring the centroids together, and takes the most symmetric of those rows. For 2 : 4 : 14 it finds three, in the pattern `DCCCCBBCCCCAADDCCBBDCCCCD` with A = M8, B = M5 and C = M7. The search is bounded at 12 units and 4 inner dummies, and a ratio it cannot place is refused.

Two devices of one unit each, such as M3 : M4 = 2 : 2, can never share a centroid in one row, so the generator refuses 2 : 2. The PMOS load mirror is drawn as 4 : 4 fingers of half the width instead, `DAABBBBAAD`, which keeps W = 8 um a side.

## Differential pair

`ardmesh::diff_pair` draws two matched devices of one type with a common source, on a common centroid in x and y. It takes the fingers per device, the finger width and length, the two drain nets, the two gate nets, the source net and the off rail of the dummies.

The fingers come in units of two that share a drain, as in the mirror. Each device puts half of its fingers in each of two rows. The upper row orders its units A B B A and repeats, and the lower row swaps A and B, so wherever A sits in one row, B sits in the other. Both centroids then fall on the middle of the pair. For 8 fingers per device the rows are `DAABBBBAAD` over `DBBAAAABBD`, and for 4 they are `DAABBD` over `DBBAAD`. A count that is not a multiple of 4 is refused, because a row would need an odd finger of a device or more of one device than the other.

Each row ends in a dummy on the source net with its gate on the off rail, so the pair's dummies sit on the tail and VSS and are kept by both LVS runs.

Each row is a device row with its own Metal2 tracks. We flip the lower row, so the diffusion tracks of both rows lie between them and the gate tracks outside. A Metal1 riser with a via at each end joins each net's two tracks. A's drain and gate risers sit left of the rows and B's right, at the same distance from the track ends, so both devices get the same Metal1 area, Metal2 area and via count. The tests measure this on the drawn cell, and a copy of the generator with B's gate riser moved one step out, applied from `tests/cases/pair_unequal_wiring.patch`, must be caught. The pair returns two tracks for each net, one by each row.

The drain tracks run side by side between the rows and the gate tracks side by side outside them. In pair_n this couples FA to FB by 7.1 fF and INP to INN by 5.1 fF, and the two drains see 0.99 and 0.87 fF to VSS because their risers have different neighbours.

![pair_n](pictures/pair_n.png)

## Cap array

`ardmesh::cmim_array` draws a grid of equal cap_cmim units from a pattern of group letters, one string a row with the top row first, and the top and bottom nets of each group. A unit is a MIM on a Metal5 plate that encloses it by 0.6 um (MIM.c), with its TopMetal1 plate over it and Vmim cuts 0.36 um inside its edge (MIM.d). Magic and the kit's KLayout LVS both extract it as cap_cmim. Every unit is an instance of one unit cell. With a net for `-dummy`, a ring of dummy units surrounds the grid, with both plates on that net.

- Columns are 1.8 um apart, which is two Metal5 rims and the wide-line space of M5.f. Rows sit on one pitch, so the centroids follow the pattern exactly.
- The channel above a row holds a TopMetal1 strap for each top net of the row, 1.64 um wide at a 3.28 um pitch (TM1.a, TM1.b). The channel below it holds a Metal5 strap for each bottom net. The net with the most units in the row takes the nearest strap, which its units reach straight on their plate's metal. A unit of another net reaches its strap over a jumper, on Metal5 under the top straps or on Metal4 under the bottom straps. A group's top plates are joined on TopMetal1 and its bottom plates on Metal5.
- Every strap runs left to a Metal4 trunk of its net. The top trunks sit nearest the array and the bottom trunks beyond them, which keeps the coupling between a group's two trunks low.
- A dummy ties its top plate to its own bottom plate through TopVia1, so it needs only a bottom strap. Its plates meet only in the array cell, so the kit's KLayout LVS keeps it.
- A unit under 1.14 um in width or length (MIM.a), under 1.3 um² (MIM.f) or over 5625 um² (MIM.g), or off the 5 nm grid, is refused. So are rows of unequal length, a group with no unit, a letter that names no group and a group with both plates on one net. Nothing is drawn then. A 1.14 um square misses MIM.f at 1.2996 um², so the smallest square unit is 1.145 um.

`ardmesh::cmim_cell` puts an array in a new top cell and labels each net as a port on its first strap. A cap array holds no diffusion and cap_cmim has no body, so the cap cells need no guard ring.

cc_cap is the op-amp's Cc: four 8.5 um units from NZ (top, to Rz) to OUT (bottom). It has the area of the 17 um square in doc/sizing.md but twice its edge, so it holds 438.94 fF at typical against 436.2 fF.

### Common plate array

`ardmesh::cmim_common` draws the charge-domain form of the array, in which every group shares one top plate, the summing node, and has a bottom plate of its own, the switched side. It takes the unit, the pattern, the top net, a bottom net for each group and the dummy net, and draws the same unit cell as `cmim_array`.

- Each group's centroid must fall on the centre of the array, judged on the pattern, or the array is refused. In a grid of even rows and columns that makes every group's count even, with each unit paired to one at its mirror point through the centre.
- The top plate is a TopMetal1 mesh, a 1.64 um strap over each row and each column of units, running on past the outer units by one rim. Every unit's Metal5 rim then lies under the same four pieces of strap. One sheet over the whole array would cover the rims of inner units whole and those of outer units only in part.
- Each unit's Metal5 plate has a tab on its right with a Via4 down to a Metal4 strap of its net, which runs under the row. A net has one strap height in every row, so all units of a group have the same tab. The straps run left, under the dummy column, to a Metal5 trunk of their net, where the net's port is labelled.
- Columns are 2.26 um apart, which holds the tab with its Via4 0.81 um from the MIM (Magic's MIM.i), the wide-line space of M5.f and the next rim. Rows are 2.24 um apart, which holds the rim that the top plate covers and TM1.b to the dummy ring's TopMetal1.
- The dummies share one Metal5 ring and one TopMetal1 ring, tied by a TopVia1 in each row beyond the right column, 1.17 um from the MIM as Magic's rules ask. Both plates of a dummy are on the dummy net, and they meet only in the array cell, so the kit's KLayout LVS keeps the dummies.
- Besides the refusals of `cmim_array`, it refuses a group whose centroid is off the centre, two groups on one bottom net, a bottom or dummy net on the top plate, and more bottom nets than straps fit beside one plate at a 0.6 um pitch (four beside a 1.145 um unit, ten beside a 5 um one).

cap_binary is the array that the compute-in-memory column will use. Groups A to E hold 2, 2, 4, 8 and 16 units of 5 um (38.3 fF each), which gives the binary weights 1 : 1 : 2 : 4 : 8, on the top plate T with the bottom plates BA to BE. The pattern, top row first, is `EDECEDED DEBEAECE ECEAEBED DEDECEDE`. E takes the even squares of the 4 x 8 grid, A and B sit next to the centre, and every unit has one of its group at its mirror point, so all five centroids fall on the centre. A ring of 28 dummies on VSS surrounds the grid.

The cell holds 1500 um² of MIM in a bounding box of 76.35 by 42.4 um, so 46.3 % of its area is MIM (`make build` and `signoff run signoff/opamp.toml` on this machine). The former cap_binary held 900 um² in 5461.8 um², 16.5 %. The groups alone hold 800 um², and the ring the other 700 um². Three things set the figure.

- The pitch of 7.26 by 7.24 um holds 47.6 % of MIM. Both gaps hold two Metal5 rims of 0.6 um (MIM.c). The x gap adds the tab and the wide-line space, and the y gap the reach of the top plate and TM1.b.
- The trunks add 3.3 um on the left, and the TopVia1 landing of the ring 1.51 um on the right.
- A larger unit would raise the share, since the gaps stay the same. We kept the 5 um unit, whose weight of one is two units of 38.3 fF.

![cap_binary](pictures/cap_binary.png)

## Guard ring

`ardmesh::guard_ring` draws a closed ptap ring (psd, to VSS) or an ntap ring (nsd in NWell, to VDD) around a clear box. The contact strip runs the whole length of every side, through the corners, so no tie Activ lies more than a contact pitch from a contact (LU.d1 allows 6 um). Its Metal1 is 0.30 um wide, which stays under the 0.3 um width of M1.e. An ntap ring's NWell covers the ring with NW.e to spare and the whole box inside it.

## Stand-alone cells

`ardmesh::enclose` puts a primitive at the origin of a new top cell inside a ring of its type, 0.6 um clear of the primitive's bounding box. The tie net's tracks run out over the ring's left side and drop to its Metal1. The other tracks are labelled as ports on Metal2, and the tie net on the ring's Metal1.

| Cell | Ports | Devices | Fingers | Finger W / L |
| --- | --- | --- | --- | --- |
| mirror_n | IBIAS, TAIL, OUT, VSS | M8 (diode), M5, M7, 5 dummies | 2 : 4 : 14, dummies 1 each | 5 um / 0.3 um |
| mirror_p | N1, N2, VDD | M3 (diode), M4, 2 dummies | 4 : 4, dummies 1 each | 2 um / 1 um |
| mirror_n_small | IBIAS, TAIL, OUT, VSS | as mirror_n | as mirror_n | 1 um / 0.13 um |
| mirror_p_long | N1, N2, VDD | as mirror_p | as mirror_p | 4 um / 2 um |
| pair_n | INP, INN, FB, FA, TAIL, VSS | M1 (gate INP, drain FB), M2 (gate INN, drain FA), 4 dummies | 8 : 8 in two rows, dummies 1 each | 1 um / 1 um |
| pair_n_small | as pair_n | as pair_n | 4 : 4 in two rows, dummies 1 each | 1 um / 0.5 um |
| cc_cap | NZ, OUT | C1 to C4 (Cc), no dummy | 4 units in 2 x 2 | 8.5 um / 8.5 um |
| cap_binary | T, BA, BB, BC, BD, BE, VSS | groups A to E on T, 28 dummies | 2 : 2 : 4 : 8 : 16 units in 4 x 8, ring of 28 | 5 um / 5 um |

The widths and lengths of mirror_n and mirror_p are the op-amp's provisional sizes from before the sizing study. pair_n is the op-amp's input pair as doc/sizing.md sizes it. mirror_n_small, mirror_p_long and pair_n_small prove the same primitives at one more size each.

## Results

These figures come from `make` on this machine, with `signoff run signoff/opamp.toml` and `make klayout-lvs`. The pictures in `doc/pictures` are drawn from the built layouts by `make pictures`.

| Cell | DRC | LVS (signoff) | KLayout LVS | Area | Wiring capacitance |
| --- | --- | --- | --- | --- | --- |
| mirror_n | no violation | 8 devices and 4 ports match | matched | 239.32 um² | 33.92 fF |
| mirror_p | no violation | 4 devices and 3 ports match | matched | 148.71 um² | 16.82 fF |
| mirror_n_small | no violation | 8 devices and 4 ports match | matched | 122.87 um² | 20.83 fF |
| mirror_p_long | no violation | 4 devices and 3 ports match | matched | 285.41 um² | 29.41 fF |
| pair_n | no violation | 6 devices and 6 ports match | matched | 244.75 um² | 39.43 fF |
| pair_n_small | no violation | 6 devices and 6 ports match | matched | 138.25 um² | 19.57 fF |
| cc_cap | no violation | 4 devices and 2 ports match | matched | 534.69 um² | 16.51 fF |
| cap_binary | no violation | 60 devices and 7 ports match | matched | 3237.2 um² | 236.27 fF |

### Capacitance of the arrays

`tests/cmim.test` draws both cap cells, runs `signoff extract` on them and sums each group's capacitance in the extracted netlist at typical. It compares the sum with a hand value, units times (1.5 fF/um² times the unit's area plus 40 aF/um times its perimeter), both numbers read from the kit's model files, within 3 %. A single unit on the wrong net moves a group by at least 6.25 %, which is one unit of E's sixteen. The figures are from the `make test` run of this change.

| Group | Units | By hand | Extracted | Off |
| --- | --- | --- | --- | --- |
| cc_cap NZ to OUT | 4 | 438.94 fF | 444.61 fF | +1.29 % |
| cap_binary A | 2 | 76.60 fF | 78.53 fF | +2.52 % |
| cap_binary B | 2 | 76.60 fF | 78.46 fF | +2.43 % |
| cap_binary C | 4 | 153.20 fF | 156.87 fF | +2.39 % |
| cap_binary D | 8 | 306.40 fF | 313.18 fF | +2.21 % |
| cap_binary E | 16 | 612.80 fF | 626.78 fF | +2.28 % |

The wiring between T and a bottom plate adds 0.85 to 0.97 fF a unit. Magic's extraction rules give 65.9 aF/um of fringe from a TopMetal1 edge onto Metal5 below it, and every unit's TopMetal1 edge lies over its own rim, which alone comes to 1.3 fF before shielding. The former cap_binary, whose top plates only met in channels, added 0.67 fF a unit, so we put the rest down to the mesh's pieces over the rims. A unit on the outer row or column has no strap beyond its outer rim, so D, whose units all sit on the border, adds the least. The per-unit spread of 0.12 fF is 0.3 % of a unit, and it leaves the weights within 0.3 % of binary. The margin to the 3 % bound is 0.5 % at A.

The largest wiring capacitance in cap_binary lies between bottom plates, up to 52 fF between BD and BE, since the Metal4 straps of a row run side by side under its plates. The bottom plates are driven, so this loads the drivers and moves no charge on T. T has 11.1 fF to VSS, mostly to the dummy ring.

A copy of the library and of the schematic's generator with `tests/cases/cap_binary_wrong_unit.patch` applied wires one D unit to E's strap and moves a unit from D to E in the schematic as well. Both then match in signoff's LVS, and the capacitance test finds D at -10.56 % and E at +8.67 %, while A, B and C stay as above (`cmim-binary-wrong-unit`). signoff's LVS merges parallel capacitors by total area, so a unit swapped between two positions is caught only by our centroid and mirror-point tests.

## The kit's KLayout LVS and dummies

In our runs the kit's deck, in deep mode, purges devices whose terminals all sit on one net, judged in the cell where the device is drawn, on the layout side only. Our dummies are drawn in the row cell and reach their body only through the ring cell, so they are kept and matched against the dummies in the schematic, merged by total width. In a flattened layout, or in the deck's flat mode, the same dummies are purged and a schematic that lists them fails. A cell that draws dummies and their tie in one cell would have to drop them from its schematic, so we keep rows and rings in separate cells.
