# The op-amp

The op-amp is a two-stage Miller amplifier with a folded-cascode first stage, a level shift and a class-A second stage, for 1.2 V and 1 pF. It is drawn in `xschem/opamp.sch`, which `xschem/opamp.tcl` writes from the device list in `xschem/opamp_devices.tcl`. The sizes, the budget and the simulated figures are in `doc/sizing.md`, the attempts that led here in `doc/sizing_attempts.md`, and the seven conditions of the crossings run in `doc/crossings.md`.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives 1 pF |
| IBIAS | input | 5 µA reference current sunk into the block |

## Normal operation

IBIAS flows down through MNC8 and the diode M8. M8's gate, net nb, sets the NMOS mirrors: the tail M5 (4 : 8 with M8), the vbp leg MB1 (2 fingers, half of IBIAS), and three long legs at L = 8 µm for vcp, the level shift and the M7 reference loop. The top of the stack, the IBIAS node itself, is the gate of every NMOS cascode (M9C, M10C and MB1C). The vbp leg ends in the PMOS diode MPB, from which the fold sources M3 and M4 take four times its current.

The NMOS pair M1/M2 folds into M3/M4 and their cascodes M3C/M4C. The low-voltage cascode mirror M9/M10 with M9C/M10C turns the stage single-ended at o1. An NMOS follower MLN and a PMOS follower MLP take o1 up to g6, the gate of the PMOS common source M6. M7 sinks M6's current. Cc (cap_cmim, 17 µm square) in series with Rz (rppd, 0.5 µm by 15 µm) runs from o1 to OUT, with the capacitor's bottom plate on OUT.

M7 takes its current from M7R, two fingers beside its fourteen at L = 1 µm. MP7 feeds M7R's drain, net zt, from vbp, and the NMOS follower MF drives the gate net vn7 from zt, so that M7R carries MP7's current. CZ (cap_cmim, 8 µm square) from vn7 to VSS and M7's own gate capacitance make that loop slow, so that it holds vn7 still at the frequencies of the main loop.

The op bench (`benches/op.sp`) gives the operating point in the follower with INP at vdd − 0.4 V. These figures are from the runs in `study/sizing/results/opamp/op_*.txt`.

| Figure | typical | slow | fast |
| --- | --- | --- | --- |
| I(M7), µA | 27.4 | 24.2 | 32.2 |
| tail, µA | 11.5 | 9.94 | 13.5 |
| fold source M4, µA | 9.05 | 8.23 | 9.84 |
| NMOS mirror M10, µA | 3.35 | 3.30 | 3.15 |
| o1, V | 0.653 | 0.522 | 0.821 |
| g6 − o1, V | 0.140 | 0.168 | 0.101 |
| fold node fb, V | 1.083 | 0.945 | 1.215 |
| M7R drain zt, V | 0.478 | 0.399 | 0.492 |
| OUT, V | 0.801 | 0.681 | 0.921 |

## Where the design departs from the plan

- Rz is a kit rppd resistor, not the triode PMOS that the issue for the schematic named, and not the rhigh of the plan. The review of the cascoded first stage rules the PMOS out (its finding 13). rhigh moves its sheet resistance by 25 % either way over the passive corners and by 38 % from −40 to 125 °C, and in our scratch runs of the crossings no single rhigh length held the phase margin both at slow with fast passives and at fast with slow passives. rppd moves by 10 % and 3 %.
- The plan's separate vcn leg is gone. The IBIAS node at the top of the MNC8 and M8 stack is the cascode gate, so the vbp leg MB1 sees the same drain voltage as M8. The fold current then tracks IBIAS within 3.1 % over all seven conditions (`doc/crossings.md`).
- The level shift is 0.10 to 0.17 V at the sign-off corners, at the low end of the planned 0.16 to 0.24 V or under it. Both followers are wide and in weak inversion at L = 0.3 µm, and the PMOS follower's body is tied to its source, so it needs a well of its own in the layout. A larger shift, from a wider MLN at a smaller current, cost phase margin at slow-cold in our scratch runs, and the swing at fast-hot-low meets its limit with this one.
- M7's reference drain sits 0.28 to 0.43 V below OUT at the sign-off corners rather than close to it, so I(M7)/IBIAS still spreads by 36 % over the seven conditions, from 0.78 of its typical ratio at slow-cold to 1.14 at fast-hot-low. Every binding row passes at all seven conditions with that spread, but finding 15 asks for about 8 %.
- The tail is 2 × IBIAS (11.5 µA) from the 4 : 8 fingers with M8, not the 7.6 µA of the budget, and Cc is 0.44 pF rather than 0.3 pF.
- MPC (the vcp diode) and MF are single fingers. They sit in no mirror row.

## Rows and dummies

MD1 to MD12 are the dummy fingers of the rows the layout will draw, listed on their real nets.

| Row | Devices and fingers | Dummies |
| --- | --- | --- |
| input pair, ABBA over BAAB | M1 8, M2 8 | MD1 to MD4 on tail, gates on VSS |
| NMOS bias mirror | M8 4, M5 8, MB1 2 | MD5, MD6 on VSS |
| M7 and its reference | M7R 2, M7 14 | MD7, MD8 on VSS |
| NMOS load mirror | M9 4, M10 4 | MD9, MD10 on VSS |
| PMOS fold sources | MPB 2, M3 8, M4 8 | MD11, MD12 on VDD |
