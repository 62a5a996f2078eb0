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
     - The ac bench on the schematic at the three corners, 83.5 degrees at worst (fast), with the phase-margin budget in ``doc/sizing.md``, and 74.5 degrees at fast with the layout's wiring allowance (finding 16). Rz is a kit rppd resistor rather than a triode PMOS, as finding 13 requires (see below). The layout is pending (``opamp:spec:*``).
   * - 2
     - Output swing fails at the slow corner with M6 at M4's current density
     - dcsweep bench at mos_ss, 1.08 V, 125 C
     - high
     - M6 and M7 in weak inversion at short L, no density tie between M6 and M4, gain from the first stage, each rail budgeted from gds tables at 125 C
     - The dcsweep bench on the schematic, 0.841 V at worst (slow), and each rail budgeted from the gds tables at 125 C in ``doc/sizing.md``. The layout is pending (``opamp:spec:*``).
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
     - ``make klayout-lvs`` on every built cell, all matched. It includes cap_binary, whose ring of 28 dummies the deck keeps and matches as one device of m = 28. In our runs the deck purges an all-one-net device only where its tie is in the same cell, so rows and rings stay in separate cells, and each cap unit is an instance of a unit cell whose plates meet only in the array (doc/primitives.md). The op-amp's run is pending (``release1:lvs:klayout``).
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
     - The ac bench on the schematic at the slow corner, 17.6 MHz, with gm1 in the budget of ``doc/sizing.md``.
   * - 7
     - Odd mirror ratios and row ends cannot be drawn as planned
     - ``mirror_row`` for 1 : 2 : 7 fingers, and ``diff_pair`` with one finger a letter
     - medium
     - Even finger counts, rows that start and end on a source, dummies on the neighbouring source net with the gate on the off rail, and refusals of odd counts and of rows that would end on a drain. Even counts alone do not give 2 : 4 : 14 a common centroid, because its units of two are 1 : 2 : 7 with two odd counts. The mirror row adds three single dummy fingers between units for it, and it refuses 2 : 2, which no row can centre, so the PMOS load mirror is 4 : 4. The diff pair takes a multiple of 4 fingers per device, in two rows of two-finger units, ABBA over BAAB, with a dummy at each row end on the tail and its gate on VSS.
     - Tests ``row-odd-run``, ``row-single-fingers``, ``row-ends``, ``mirror-odd-ratio``, ``mirror-no-centroid``, ``mirror-ends``, ``mirror-opamp-nmos``, ``mirror-opamp-nmos-reversed``, ``cells-mirror-n``, ``cells-mirror-p``, ``pair-eight``, ``pair-four``, ``pair-twelve``, ``pair-fingers-six``, ``pair-fingers-two``, ``pair-cell-pair-n``, ``pair-cell-pair-n-small`` and ``pair-every-drawn``. pair_n and pair_n_small pass signoff drc, lvs and pex and the kit's KLayout LVS.
   * - 8
     - Stand-alone primitive cells have no ties
     - signoff drc and lvs on a diff pair or mirror row cell alone
     - medium
     - Each primitive is signed off inside a guard ring of its type, with the body pin in its schematic
     - ``signoff run signoff/opamp.toml``, drc and lvs of mirror_n, mirror_n_small, pair_n and pair_n_small (ptap ring) and mirror_p and mirror_p_long (ntap ring), all passed. cc_cap and cap_binary have no ring, because they hold no diffusion and cap_cmim has no body, and pass drc and lvs without one.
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
     - The step bench at the three corners, 60.4 ns at the slow corner, printed by signoff as a stretch miss (``doc/sizing.md``).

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
     - Rz is now a kit rppd resistor, 0.5 um by 24 um, so no overdrive sets it. The crossings run gives 96.9 degrees at mos_ss, 1.08 V, -40 C (``doc/crossings.md``).
   * - S2
     - Bias mirror mismatch can break binding rows, but only offset is run under mismatch
     - The sigma holds. The provisional mirror (finger 5 um / 0.3 um) gives 6.8 % sigma in I(M5)/I(M8) at typical and 8.3 % at fast, where it is worst. L = 1 um halves it. The runs also show a larger systematic error. With M8's drain at 0.28 V and M7's at 0.6 V, I(M7)/I(M8) is 10.4 instead of 7.
     - high
     - A bound on the M8 gate area, ac and step over mismatch at the slow and fast corners, and the sink ratio set for the real output level
     - The ac and step runs over 50 mismatch samples at slow and fast are in ``doc/crossings.md``, with the sigma of the tail ratio against a Pelgrom estimate (1.62 % sampled, 1.77 % estimated). No sample misses a binding limit. The least phase margin at fast is 78.2 degrees and the greatest power 94.9 uW, and with the layout's wiring allowance 67.96 degrees and 94.89 uW (``doc/parasitics.md``), so ``release1:study:sizing`` is off the pending list. M8 has 16 um of width in 4 fingers at L = 2 um.
   * - S3
     - No command runs our own rule checks on the built op-amp layout
     - Holds for the plan. ``make`` runs build, signoff, klayout-lvs and datasheet, and none of them runs our own LU.b or wide-line spacing check.
     - high
     - A ``make rules`` target that checks every built GDS, runs inside ``make`` after build, and fails CI on a violation or a missing layout
     - ``make rules``, which ``make`` runs after ``build``, measures LU.b with ``rules/lu_b.py`` and the wide-line spacing with ``rules/wide_space.py`` on every built GDS and fails on a violation or a missing layout. Tests in ``tests/rules_lu_b.test`` and ``tests/rules_wide_space.test``, including a mirror cell with its guard ring deleted on a copy (``doc/rules.md``).

Review of the cascoded first stage
----------------------------------

The review of the cascoded first stage read the changed plan, and we simulated each finding on the probe's circuit. We ran each fix on our schematic at the three sign-off corners and the four crossings with ``study/crossings/run.sh``, whose figures are in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The follower step's high level lies above the telescopic stage's input range
     - ac and step benches with the input at vdd - 0.2 V, mos_ss at 1.08 V, where the telescopic probe's loop gain fell to 38 to 41 dB
     - high
     - A folded-cascode first stage, and an ac bench that reports gain, UGF and phase margin at vcm and at both step levels and grades the least
     - ``doc/crossings.md`` sets the three levels side by side at the seven conditions. The high level gives the least phase margin at every condition (96.9 degrees against 99.7 at vcm at slow-cold), and the low level the least gain and UGF. Tests ``bench-ac-worst-low``, ``bench-ac-worst-high`` and ``bench-ac-worst-vcm``.
   * - 12
     - A reference diode with a lifted drain starves the tail at slow-cold
     - step bench at mos_ss, 1.08 V, -40 C, 6.0 to 8.1 V/us in the probes
     - high
     - The tail's reference is a plain diode at L = 2 um, checked for slew at slow-cold
     - M8 is a plain diode with MNC8 stacked above it. The slews at slow-cold are 13.3 and 11.7 V/us (``doc/crossings.md``). The tail ratio still falls to 0.85 of typical there.
   * - 13
     - A triode-PMOS Rz collapses the phase margin at slow-cold
     - ac bench at mos_ss, 1.08 V, -40 C, with Rz 4 to 12 times its typical value
     - high
     - Rz is a kit resistor, budgeted over res_wcs and res_bcs
     - Rz is a kit rppd resistor rather than the planned rhigh, whose spread over the passive corners and temperature moved the zero too far (``doc/opamp.md``). Phase margin at slow-cold 96.9 degrees, and 79.4 degrees at worst over the seven conditions (``doc/crossings.md``).
   * - 14
     - The PMOS devices above o1 have no headroom at the fast-hot-low crossing
     - ac and dcsweep benches at mos_ff, 1.08 V, 125 C, 47.8 dB and 0.611 V in the folded probe without a shift
     - medium, high once seen
     - A level shift of 0.16 to 0.24 V between o1 and M6's gate, with its pole at three times the UGF or more
     - The level shift is gone since finding 16. The headroom comes from fold sources of 48 um at L = 1 um and cascodes of 24 um at L = 0.3 um above o1, and from M6 at 20 um, whose Vsg sets o1. At fast-hot-low the gain is 58.6 dB and the swing 0.802 V, which meets the limit with 0.3 % to spare, a marginal grade that stays listed under ``release1:study:crossings`` (``doc/crossings.md``).
   * - 15
     - M7's reference at a lower drain voltage runs M7 near twice its nominal current
     - ac bench at the fast corner, where the probe's M7 ran 1.9 times its nominal current
     - high
     - Every NMOS mirror device sees a drain voltage close to its reference's, so that each branch tracks IBIAS within about 8 %
     - The tracking table of ``doc/crossings.md``. I(M7), the fold sources, the vbp leg and M7's reference stay within 8 % of their typical ratio since finding 21's mend, but the tail spreads by 22 %, the folded branch by 38 %, the vcp leg by 29 % and MF's current by 17 %, so the case still holds for those and stays listed under ``release1:study:crossings``. Every binding row meets its limit at all seven conditions with that spread.

Review before the op-amp layout
-------------------------------

The review before the op-amp layout read the requirements, the plan, our design notes, device list, benches and library, and measured its cases on the schematic that had landed. We reproduced its phase-margin table with ``study/parasitics/allowance.tcl`` and closed the design again on the schematic with the layout's wiring allowance, at the three sign-off corners and the four crossings (``doc/parasitics.md``, ``doc/crossings.md``, ``doc/sizing_attempts.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 30 30

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The phase margin has no room for the layout's wiring
     - ac bench with 30 fF on fa, fb, ls and g6, 20 fF on o1 and OUT and 10 fF on tail and nz, 33.6 degrees at fast and 29.0 at slow-cold
     - high
     - No level shift, so o1 drives M6 directly and carries g6's share of the allowance (50 fF). M4 kept out of triode by a narrow vcp diode, fold sources and cascodes wide enough for the headroom of finding 14, and a narrow M6. The allowance lives in ``study/parasitics/allowance.txt`` and goes only into a study copy of the netlist.
     - The reproduction of the review's table, within 0.05 degrees at each of its six conditions. With the allowance the phase margin is 74.5 degrees at fast and 73.8 at worst (fast-hot-low), and over 50 mismatch samples at fast and at slow-cold the least phase margin is 67.96 degrees and the greatest power 94.89 uW, both at fast (``doc/parasitics.md``, run by ``study/parasitics/run.sh``). The sensitivity of each inner net is in the same note. Tests ``allowance-*`` in ``tests/parasitics.test`` cover the script's refusals. The extracted wiring is set against the allowance when the layout lands (``release1:cell:opamp``).
   * - 17
     - The library cannot draw the device list as it stands
     - MF and MPC had one finger, M7R 2 : M7 14 needed three inner dummies, and sixteen devices sat in no row, some with a dummy on a signal net
     - high
     - Every device has an even finger count and a row in the plan that ``xschem/opamp_devices.tcl`` holds and ``doc/opamp.md`` tabulates. M7R 4 : M7 28 is two runs of fourteen about M7R, with no inner dummy. Five rows carry the twelve dummies MD1 to MD12, listed on their real nets, and the eleven devices that match nothing sit in rows with no end dummy, so that no dummy sits on fa, fb or o1.
     - Tests ``rowplan-opamp`` and ``rowplan-opamp-dummies`` in ``tests/rowplan.test``, with the check's own cases there. Rows with no end dummy and a test that draws each row of the plan come with the library's part of the layout (``release1:cell:opamp``).
   * - 18
     - A private well for MLP loads g6 where extraction cannot see it
     - MLP's body on g6, 10 to 16 fF of NWell junction that the kit's Magic extraction leaves out
     - medium
     - MLP is gone with the level shift. Every PMOS, MF included, has its body on VDD in the PMOS section's well.
     - Test ``schematic-opamp-bodies`` in ``tests/schematic.test``.
   * - 19
     - Cc drawn as four units fails the kit's KLayout LVS
     - One 17 um cap_cmim in the schematic against the four 8.5 um units that cc_cap draws
     - high
     - The schematic lists Cc as CC1 to CC4, four 8.5 um units from nz to OUT, and the sizing budget sums their areas and perimeters. The three corners and the crossings were run again with them.
     - Tests ``schematic-opamp-cc-units`` in ``tests/schematic.test``, which reads the units from ``cells/cc_cap.tcl``, and ``sizing-cc-units`` in ``tests/sizing.test``. The kit's KLayout LVS of the op-amp comes with its layout (``release1:lvs:klayout``).
   * - 20
     - A wildcard pending row hides a regression once the layout lands
     - ``opamp:spec:*`` on the pending list while a row fails after extraction
     - high
     - The landing that brings the layout narrows the row to one row for each item that fails, with its figure.
     - Not built yet. The op-amp has no layout, so the wildcard row still stands, and its reason says that it goes when the layout lands (``signoff/pending``).
   * - 21
     - M7's ratio follows OUT minus its reference's drain voltage
     - op bench, I7/I(MP7) 7.05 at slow-cold and 9.73 at fast-hot-low against 7 by fingers
     - medium
     - MF, a PMOS with its gate on the pair's tail and its source on M7R's drain, holds that drain one Vsg above the tail, which follows the input and so OUT in the follower. The drain sits 0.06 to 0.10 V above OUT at all seven conditions. It senses no output node, so the swing and a single start-up state stay.
     - The tracking table of ``doc/crossings.md``, where I(M7)/IBIAS stays between 0.97 and 1.05 of its typical ratio over the seven conditions (36 % of spread before), the start-up table there, and the op figures of ``doc/opamp.md``. Power at fast is 85.6 uW, against 94.5 uW before.

Repairs of the primitives and rule checks
-----------------------------------------

A review of the primitives and of our own rule checks found two parts that could not serve the next release or layouts from elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 8 30 30

   * - #
     - Case
     - What we found
     - Severity
     - Fix
     - Covered by
   * - R1
     - cap_binary cannot put its five groups on one centroid
     - Groups of 1, 1, 2, 4 and 8 whole units in a 4 x 4 grid. A one-unit group has its centroid at its own unit, so A and B sat apart, point-symmetric about the centre, and the listed miss ``tests:cmim-binary-centroids`` stood. Each group also had its own top plate, while the compute-in-memory column sums all units on one plate, and the TopMetal1 straps in the channels left 16.5 % of the cell as MIM.
     - high for the next release
     - ``ardmesh::cmim_common`` draws the array on one TopMetal1 top plate with a bottom plate for each group, and refuses a pattern with any group's centroid off the centre. cap_binary holds 2, 2, 4, 8 and 16 units of 5 um in 4 x 8, each unit paired with one at its mirror point, inside a ring of 28 dummies, with 46.3 % of its bounding box as MIM (doc/primitives.md).
     - Tests ``cmim-binary-centroids``, which now passes and is off ``signoff/pending``, ``cmim-binary-point-symmetric``, ``cmim-binary-density``, ``cmim-binary-farads`` and ``cmim-binary-wrong-unit`` in ``tests/cmim.test``, and the refusals ``cmim-common-off-centre`` and ``cmim-common-off-centre-rows``. cap_binary passes signoff drc, lvs and pex, the kit's KLayout LVS and ``make rules``.
   * - R2
     - ``rules/wide_space.py`` cannot judge 45-degree metal
     - The check stopped with exit 2 on every edge off the axes, so pads, bond cells and inductors brought in from elsewhere, which have 45-degree metal, got no wide-line spacing check from us.
     - medium
     - Edges at 45 degrees are judged as the kit's deck does, with space and width taken at right angles to the edges and the run along them, compared exactly on the 1 nm grid. Polygons with 45-degree edges are sized on a finer grid, so that a line just past a width threshold is not lost. Other angles still stop the check with exit 2 (doc/rules.md).
     - Tests ``rules-wide-m1_diagonal_space_2100`` to ``rules-wide-m2_diagonal_width_3903``, one for each of the fifteen 45-degree planted cases in ``tests/cases/rules_wide_cases.py`` (Metal1 at 0.21001 and 0.22981 um, Metal2 at 0.23476 and 0.24537 um, each just under and just past the width thresholds and the run), ``rules-wide-diagonal-across`` and ``rules-wide-angle-30``. The kit's deck ran on the same cases outside CI, and the comparison table of doc/rules.md explains each of its four differences.

