# The op-amp

The op-amp is a two-stage Miller amplifier with a folded-cascode first stage and a class-A second stage, for 1.2 V and 1 pF. The first stage drives the gate of the output device directly, with no level shift between them. It is drawn in `xschem/opamp.sch`, which `xschem/opamp.tcl` writes from the device list in `xschem/opamp_devices.tcl`. The sizes, the budget and the simulated figures are in `doc/sizing.md`, the attempts that led here in `doc/sizing_attempts.md`, the seven conditions of the crossings run in `doc/crossings.md`, and the design with the layout's wiring allowance in `doc/parasitics.md`.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives 1 pF |
| IBIAS | input | 5 µA reference current sunk into the block |

The specification's rows are met with the reference 10 % low at the slow corners and 10 % high at the fast ones, as a reference that follows the process would be. With fast transistors at 1.08 V and 125 °C, a reference 10 % low misses the output swing row.

## Normal operation

IBIAS flows down through MNC8 and the diode M8. M8's gate, net nb, sets the NMOS mirrors at L = 2 µm: the tail M5 (8 : 4 with M8), the vbp leg MB1 (half of IBIAS) and the sink MFB of the M7 reference loop. A long leg at L = 8 µm, MB2, feeds the vcp diode MPC. The top of the stack, the IBIAS node itself, is the gate of every NMOS cascode (M9C, M10C and MB1C). The vbp leg ends in the PMOS diode MPB, from which the fold sources M3 and M4 take four times its current and MP7 twice.

The NMOS pair M1/M2 folds into M3/M4 and their cascodes M3C/M4C. The low-voltage cascode mirror M9/M10 with M9C/M10C turns the stage single-ended at o1, which is the gate of the PMOS common source M6. M7 sinks M6's current. Cc, four cap_cmim units of 8.5 µm square in parallel, in series with Rz (rppd, 0.5 µm by 24 µm) runs from o1 to OUT, with the capacitors' bottom plates on OUT.

M7 takes its current from M7R, four fingers beside its twenty-eight, both at L = 0.7 µm. MP7 feeds M7R's drain, net zt. The PMOS MF has its gate on the pair's tail and its source on zt, so zt sits one Vsg above the tail, which is one Vgs below the input and so close to OUT in the follower. MF's drain current, which MFB sets, flows into vn7, the gate of M7 and M7R, and the loop makes M7R carry MP7's current less MF's. CZ (cap_cmim, 8 µm square) from vn7 to VSS and M7's gate capacitance keep that loop slow against the main loop.

The op bench (`benches/op.sp`) gives the operating point in the follower with INP at vdd − 0.4 V. These figures are from the runs in `study/sizing/results/opamp/op_*.txt`.

| Figure | typical | slow | fast |
| --- | --- | --- | --- |
| I(M7), µA | 28.6 | 25.8 | 31.8 |
| tail, µA | 11.5 | 9.95 | 13.5 |
| fold source M4, µA | 8.64 | 8.00 | 9.19 |
| NMOS mirror M10, µA | 2.97 | 3.10 | 2.55 |
| MP7, µA | 4.99 | 4.52 | 5.51 |
| MF, µA | 0.705 | 0.633 | 0.796 |
| o1, V | 0.757 | 0.647 | 0.892 |
| fold node fb, V | 1.124 | 0.985 | 1.258 |
| M7R drain zt, V | 0.881 | 0.762 | 0.987 |
| OUT, V | 0.801 | 0.682 | 0.921 |

## Where the design departs from the plan

- There is no level shift. With the layout's wiring on ls and g6 the followers cost more phase margin than any mend of them gave back (design review before the op-amp layout, finding 16). The headroom above o1 that the followers gave (finding 14) now comes from wide fold sources and cascodes and a narrow M6, whose Vsg sets o1. It is the output swing at slow and at fast-hot-low that this leaves tight (0.841 V and 0.802 V, `doc/crossings.md`).
- The vcp diode MPC is 2 µm by 2 µm in two fingers and runs at a current density well above M4C's, so that M4 keeps about 0.1 V across it at slow. With the probe's 4/1.5 diode M4 sat at 0.08 V at slow, in triode, and took about a third of the pair's signal current. The unity-gain frequency at slow was 15.5 MHz with it and 22.2 MHz with the narrower diode (`doc/sizing_attempts.md`, attempts 7 and 8).
- M7R's drain follows OUT's operating level within 0.06 to 0.10 V at all seven conditions instead of sitting 0.28 to 0.43 V below it, so I(M7)/IBIAS no longer follows OUT minus zt (finding 21). The current that MF takes out of zt gives M7 a ratio of 7 to M7R's share of MP7 without odd finger counts.
- Rz is a kit rppd resistor, not the triode PMOS that the issue for the schematic named, and not the rhigh of the plan. The review of the cascoded first stage rules the PMOS out (its finding 13), and rhigh spreads by 25 % over the passive corners against 10 % for rppd.
- The plan's separate vcn leg is gone. The IBIAS node at the top of the MNC8 and M8 stack is the cascode gate, so the vbp leg MB1 sees the same drain voltage as M8.
- The tail is 2 × IBIAS from the 8 : 4 fingers with M5 and M8, not the 7.6 µA of the budget.

## Rows and dummies

Every device has an even finger count and sits in one row of the layout plan, which `xschem/opamp_devices.tcl` holds as the list `rows`. A row holds fingers of one type, length and width that share their source. MD1 to MD12 are the dummy fingers that the rows draw, listed in the device list on their real nets, with drain and source on the row's source strip and the gate on the off rail. The test `rowplan-opamp` in `tests/rowplan.test` checks the plan against the device list, with its centroids, and `xschem/rows.tcl` is the check it uses.

In a pattern each letter is one finger and D a dummy finger. The centroids of the devices in one row coincide, in x and, for the pair's two rows, in y.

| Row | Devices | Finger pattern | Dummies |
| --- | --- | --- | --- |
| pair | A M1, B M2, 1 µm at L = 1 µm | DAABBBBAAD over DBBAAAABBD | MD1 to MD4 on tail, gates on VSS |
| bias | A M8, B M5, C MB1, 4 µm at L = 2 µm | DBBBBAACCAABBBBD | MD5, MD6 on VSS |
| sink | A M7R, B M7, 5 µm at L = 0.7 µm | D, 14 B, AAAA, 14 B, D | MD7, MD8 on VSS |
| load | A M9, B M10, 0.5 µm at L = 1 µm | DBBAAAABBD | MD9, MD10 on VSS |
| sources | A MPB, B M3, C M4, E MP7, 6 µm at L = 1 µm | DCCBBCCBBEEAAEEBBCCBBCCD | MD11, MD12 on VDD |

The other eleven devices match nothing in their row, so each sits alone in a row that ends on a source strip with no dummy. This keeps every dummy off fa, fb and o1, and off zt, vn7 and the cascodes' sources.

| Row | Device | Fingers | Width and length |
| --- | --- | --- | --- |
| reference | MNC8 | 4 | 4 µm, L = 0.5 µm |
| vbp_cascode | MB1C | 2 | 4 µm, L = 0.5 µm |
| vcp_sink | MB2 | 2 | 2 µm, L = 8 µm |
| loop_sink | MFB | 2 | 1.5 µm, L = 2 µm |
| cascode_9 | M9C | 2 | 2 µm, L = 0.3 µm |
| cascode_10 | M10C | 2 | 2 µm, L = 0.3 µm |
| cascode_3 | M3C | 4 | 6 µm, L = 0.3 µm |
| cascode_4 | M4C | 4 | 6 µm, L = 0.3 µm |
| vcp_diode | MPC | 2 | 1 µm, L = 2 µm |
| loop_follower | MF | 2 | 2 µm, L = 0.5 µm |
| output | M6 | 4 | 5 µm, L = 0.13 µm |

- The sink row's ratio of 7 is 4 : 28 fingers, two runs of fourteen about M7R's four, so it needs no inner dummy. With 2 : 14 fingers the library's arrangement search asked for three inner dummies (finding 17).
- M3C and M4C, and M9C and M10C, are matched pairs on different sources, so each pair is two rows side by side rather than one.
- MF and M6 sit in the NWell of the PMOS section with their bodies on VDD. No device has a private well (finding 18).
- The library draws rows with end dummies today. Rows that end on a source strip with no dummy, and the test that draws every row of this plan, come with the library's part of finding 17.
