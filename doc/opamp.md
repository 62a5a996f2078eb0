# The op-amp

The op-amp is a two-stage Miller amplifier with a folded-cascode first stage, a level shift and a class-A second stage, for 1.2 V and 1 pF. It is drawn in `xschem/opamp.sch`, which `xschem/opamp.tcl` writes from the device list in `xschem/opamp_devices.tcl`. The sizes, the budget and the simulated figures are in `doc/sizing.md`, and the attempts that led here in `doc/sizing_attempts.md`.

| Port | Direction | Description |
| --- | --- | --- |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and ground |
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | drives 1 pF |
| IBIAS | input | 5 µA reference current sunk into the block |

## Normal operation

IBIAS flows down through MNC8 and the diode M8. M8's gate, net nb, sets the NMOS mirrors: the tail M5 (2 : 4 with M8), the vbp leg MB1, and three long legs at L = 16 µm for vcp, the level shift and the M7 reference loop. The top of the stack, the IBIAS node itself, is the gate of every NMOS cascode (M9C, M10C and MB1C). The vbp leg ends in the PMOS diode MPB, from which the fold sources M3 and M4 take twice its current.

The NMOS pair M1/M2 folds into M3/M4 and their cascodes M3C/M4C. The low-voltage cascode mirror M9/M10 with M9C/M10C turns the stage single-ended at o1. An NMOS follower MLN and a PMOS follower MLP take o1 up to g6, the gate of the PMOS common source M6. M7 sinks M6's current. Cc (cap_cmim, 19 µm square) in series with Rz (rhigh, 0.5 µm by 2 µm) runs from o1 to OUT, with the capacitor's bottom plate on OUT.

M7 takes its current from M7R, two fingers beside its fourteen. MP7 feeds M7R's drain, net zt, from vbp, and the NMOS follower MF drives the gate net vn7 from zt, so that M7R carries MP7's current at a drain voltage set by the loop. CZ (cap_cmim, 8 µm square) on zt keeps that loop stable.

The op bench (`benches/op.sp`) gives the operating point in the follower with INP at vdd − 0.4 V. These figures are from the runs in `study/sizing/results/opamp/op_*.txt`.

| Figure | typical | slow | fast |
| --- | --- | --- | --- |
| I(M7), µA | 25.2 | 21.3 | 30.9 |
| tail, µA | 11.0 | 9.55 | 12.8 |
| fold source M4, µA | 9.29 | 8.48 | 10.1 |
| NMOS mirror M10, µA | 3.82 | 3.73 | 3.69 |
| o1, V | 0.697 | 0.582 | 0.854 |
| g6 − o1, V | 0.099 | 0.115 | 0.070 |
| fold node fb, V | 1.062 | 0.920 | 1.200 |
| M7R drain zt, V | 0.632 | 0.587 | 0.622 |
| OUT, V | 0.801 | 0.681 | 0.921 |

## Where the design departs from the plan

- Rz is a kit rhigh resistor, as the review of the cascoded first stage requires (its finding 13). The issue that asked for the schematic still named a triode PMOS, and we followed the review.
- The plan's separate vcn leg is gone. The IBIAS node at the top of the MNC8 and M8 stack is the cascode gate, so the vbp leg MB1 sees the same drain voltage as M8. The fold current then tracks IBIAS within 2 % over the three corners (9.29, 8.48 and 10.1 µA against 5, 4.5 and 5.5 µA). With the lifted-drain diode of attempt 1 the same ratio ran 2 % low at slow and 6 % high at fast.
- The level shift is 0.07 to 0.12 V at the sign-off corners, not the planned 0.16 to 0.24 V. Both followers are wide and in weak inversion at L = 0.3 µm, and the PMOS follower's body is tied to its source, so it needs a well of its own in the layout. In scratch runs during the study, which we did not keep, the follower with its body on VDD left its sink without headroom at slow-cold. Whether the smaller shift holds at fast-hot-low is part of the crossings run (`release1:study:crossings`).
- M7's reference drain sits 0.09 to 0.30 V below OUT at the sign-off corners rather than close to it. I(M7)/IBIAS therefore runs 6 % low at slow and 11 % high at fast against typical, which puts the fast power at 95.4 µW. A cascode on M7R gated by OUT (attempt 2) held the ratio within 3 % but left 51.8° of phase margin at fast.
- The tail is 2 × IBIAS (11 µA) from the 2 : 4 fingers with M8, not the 7.6 µA of the budget, and Cc is 0.54 pF rather than 0.3 pF to hold the unity-gain frequency.
- MPC (the vcp diode) and MF are single fingers. They sit in no mirror row.

## Rows and dummies

MD1 to MD12 are the dummy fingers of the rows the layout will draw, listed on their real nets.

| Row | Devices and fingers | Dummies |
| --- | --- | --- |
| input pair, ABBA over BAAB | M1 8, M2 8 | MD1 to MD4 on tail, gates on VSS |
| NMOS bias mirror | M8 2, M5 4, MB1 2 | MD5, MD6 on VSS |
| M7 and its reference | M7R 2, M7 14 | MD7, MD8 on VSS |
| NMOS load mirror | M9 4, M10 4 | MD9, MD10 on VSS |
| PMOS fold sources | MPB 4, M3 8, M4 8 | MD11, MD12 on VDD |
