Design review findings
======================

This table follows the findings of the design review of the first release, and the cases of a second review of the plan that held. Each row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the row says so, and the part stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase margin does not close without a nulling resistor
     - ac bench at every corner, with M6 at M4's current density and M3/M4 at L = 2 um
     - high
     - A triode sg13_lv_pmos Rz on the n2 side of Cc at about 2/gm6, M3/M4 at L = 1 um, a phase margin budget per corner in the sizing study
     - The ac bench on the schematic at the three corners, 59.4 degrees at worst (fast), with the phase-margin budget in ``doc/sizing.md``. Rz is a kit rhigh resistor rather than a triode PMOS, as the review of the cascoded first stage requires (its finding 13). The layout is pending (``opamp:spec:*``).
   * - 2
     - Output swing fails at the slow corner with M6 at M4's current density
     - dcsweep bench at mos_ss, 1.08 V, 125 C
     - high
     - M6 and M7 in weak inversion at short L, no density tie between M6 and M4, gain from the first stage, each rail budgeted from gds tables at 125 C
     - The dcsweep bench on the schematic, 0.842 V at worst (slow), and each rail budgeted from the gds tables at 125 C in ``doc/sizing.md``. The layout is pending (``opamp:spec:*``).
   * - 3
     - A fault's rebuild runs the whole flow, sign-off included
     - The Miller-cap fault, whose build was ``make``
     - high
     - The Makefile has separate ``build``, ``signoff``, ``klayout-lvs`` and ``datasheet`` targets. ``make build`` runs only Magic and xschem. Each step's time goes to ``build/step_times.txt``, which CI prints.
     - The Makefile targets are built. The faults that will use ``make build`` are pending (``release1:fault:*``).
   * - 4
     - The kit's KLayout LVS keeps dummies that the schematic leaves out
     - KLayout LVS on any cell with dummies
     - high
     - Every schematic lists its dummies on their real nets. ``make klayout-lvs`` runs the kit's deck on every built GDS and fails CI on a mismatch.
     - ``make klayout-lvs`` on mirror_n and mirror_p, both matched. In our runs the deck purges an all-one-net device only where its tie is in the same cell, so rows and rings stay in separate cells (doc/primitives.md). The op-amp's run is pending (``release1:lvs:klayout``).
   * - 5
     - A wrapped phase reads the op-amp without Cc as stable
     - The Miller-cap fault, about 350 degrees read from a wrapped phase
     - medium
     - pm_deg is 180 degrees plus the continuous phase at the crossing, with a test on a two-pole model below 0 degrees
     - Tests ``bench-ac-margin-45`` and ``bench-ac-margin-negative`` in ``tests/benches.test`` (``benches/README.md``). The Miller-cap fault is pending (``release1:fault:miller_cap_removed``).
   * - 6
     - UGF at the slow corner lands marginal
     - ac bench at the slow corner with gm1 = 60 uS and Cc at cap_wcs
     - medium
     - gm1 of at least 66 uS at the slow corner
     - The ac bench on the schematic at the slow corner, 18.7 MHz, with gm1 in the budget of ``doc/sizing.md``.
   * - 7
     - Odd mirror ratios and row ends cannot be drawn as planned
     - ``mirror_row`` for 1 : 2 : 7 fingers, and ``diff_pair`` with one finger a letter
     - medium
     - Even finger counts, rows that start and end on a source, dummies on the neighbouring source net with the gate on the off rail, and refusals of odd counts and of rows that would end on a drain. Even counts alone do not give 2 : 4 : 14 a common centroid, because its units of two are 1 : 2 : 7 with two odd counts. The mirror row adds three single dummy fingers between units for it, and it refuses 2 : 2, which no row can centre, so the PMOS load mirror is 4 : 4.
     - Tests ``row-odd-run``, ``row-single-fingers``, ``row-ends``, ``mirror-odd-ratio``, ``mirror-no-centroid``, ``mirror-ends``, ``mirror-opamp-nmos``, ``mirror-opamp-nmos-reversed``, ``cells-mirror-n`` and ``cells-mirror-p``. The diff pair is not built yet (``release1:cell:diff_pair``).
   * - 8
     - Stand-alone primitive cells have no ties
     - signoff drc and lvs on a diff pair or mirror row cell alone
     - medium
     - Each primitive is signed off inside a guard ring of its type, with the body pin in its schematic
     - ``signoff run signoff/opamp.toml``, drc and lvs of mirror_n (ptap ring) and mirror_p (ntap ring), both passed
   * - 9
     - A 2% agreement cannot hold for mismatch figures or different extractions
     - Comparing CACE with signoff at the typical corner
     - medium
     - CACE simulates the netlist that ``signoff extract`` writes. Deterministic figures agree within 2%, mismatch figures within their sampling bands.
     - Not built yet (``release1:datasheet:crosscheck``).
   * - 10
     - Settling to 1 mV cannot meet 37 ns at the slow corner
     - step bench at the slow corner, tau = Cc/gm1 near 9 ns
     - low
     - None to the design. It is a stretch row, measured and printed as a miss.
     - The step bench at the three corners, 54.8 ns at the slow corner, printed by signoff as a stretch miss (``doc/sizing.md``).

Second review
-------------

The second review read the plan and the specification and simulated nothing. We ran the shortest simulation for the first two cases with ``study/review/run.sh``, whose decks and figures are in ``study/review/README.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 30 30

   * - #
     - Case
     - What we found
     - Severity
     - Rule or fix
     - Covered by
   * - S1
     - The PMOS nulling resistor Rz turns off at slow, cold and low supply
     - Wrong at the sign-off corners. M6 runs in weak inversion, so Vsg6 is 0.40 V rather than the 0.49 V the case assumed, and the slow corner is hot. A 6 um / 0.5 um Rz keeps at least 0.29 V of overdrive and Rz gm6 stays between 1.40 and 2.80. The mechanism is real at the slow-cold crossing, which is no sign-off corner. There the 0.5 um Rz rises to 12 kOhm, 4.4 times its typical value, and a minimum-length Rz reaches 57 kOhm.
     - medium, at the crossing only
     - Rz at L of 0.5 um or more, and phase margin checked at mos_ss, 1.08 V, -40 C
     - Rz is now a kit rhigh resistor, 0.5 um by 2 um, so the PMOS overdrive no longer sets it. The phase margin at mos_ss, 1.08 V, -40 C is part of the crossings run, still pending (``release1:study:crossings``).
   * - S2
     - Bias mirror mismatch can break binding rows, but only offset is run under mismatch
     - The sigma holds. The provisional mirror (finger 5 um / 0.3 um) gives 6.8 % sigma in I(M5)/I(M8) at typical and 8.3 % at fast, where it is worst. L = 1 um halves it. The runs also show a larger systematic error. With M8's drain at 0.28 V and M7's at 0.6 V, I(M7)/I(M8) is 10.4 instead of 7.
     - high
     - A bound on the M8 gate area, ac and step over mismatch at the slow and fast corners, and the sink ratio set for the real output level
     - The ac and step runs over 30 mismatch samples at slow and fast are in ``doc/sizing.md``. They cross the power, phase margin and falling slew limits in some samples, so the case still holds and stays listed under ``release1:study:sizing``. M7 now takes its current from a reference M7R held by a follower loop, but the reference's drain sits 0.09 to 0.30 V below OUT at the sign-off corners, so I(M7)/IBIAS runs 6 % low at slow and 11 % high at fast against typical (the op bench in ``study/sizing/results/opamp``).
   * - S3
     - No command runs our own rule checks on the built op-amp layout
     - Holds for the plan. ``make`` runs build, signoff, klayout-lvs and datasheet, and none of them runs our own LU.b or wide-line spacing check.
     - high
     - A ``make rules`` target that checks every built GDS, runs inside ``make`` after build, and fails CI on a violation or a missing layout
     - Not built yet. Listed under ``release1:rules:lu_b`` and ``release1:rules:wide_space``.
