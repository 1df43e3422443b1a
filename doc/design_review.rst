=======================
DROVA design review
=======================

1 Scope
=======

This table carries every finding against the plan, with its failing case, severity, fix and the test or run that covers it. Findings DR1 to DR11 come from the review of the plan before any design work. Findings P1 and P2 were met while the first primitives were built, S1 to S3 are the cases of the second review of the plan, and CR1 onwards come from the review of the changes made since. W1 to W5 come from the review of the first signed-off primitives, AR1 to AR7 from the review of the X-stage change in the plan, WR1 onwards from the review of the balanced pair wiring, MR1 onwards from the review of the mirror and res_array generators, MA1 onwards from the review of the mim_array and pnp_array generators, LU1 onwards from a random sweep over all six generators, the repairs that followed it and the review of those repairs, and RS1 onwards from the review of the layout rule script. A finding whose test is not built yet says so and names the issue part that will build it.

2 Review of the plan
====================

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The tracking bench drives both input pairs with 0.2 V differential. An undegenerated weak-inversion pair is then almost fully steered, and a 1 % tail error moves the slope to 0.90 or rails X. Thirty samples of a schematic model spread the slope from 0.948 to 1.133.
     - high
     - Source-degenerated pairs with a matched res_array resistor between the sources and split tails, so the slope rests on a resistor ratio. M9/M10 drawn as one common-centroid pair. The sizing script models each pair large-signal with 3-sigma mismatch. The Y inputs sit at 1.0 V.
     - Not built yet. The 30-sample tracking row (DDCC benches, issue 7 part 1), a 300-sample run on the schematic and the sizing script's large-signal test (issue 6 part 3). pair_cc's split-source form, which the degenerated pairs need, is built and signed off (pair_cc_split).
   * - DR2
     - A slope of vX against each Y input reads -1.0 for Y2, and with only a minimum an X stuck at a rail passes.
     - high
     - The figure is dvX/d(vY1 - vY2 + vY3), held between 0.98 and 1.02.
     - Not built yet. The dc bench and the planted fault stuck_x (issue 7 parts 1 and 3).
   * - DR3
     - A constant-gm reference's current goes as T/R. At 125 C with resistors low the planned 52 uA became 61 to 83 uA, and the plan left out the cascode bias and start-up branches.
     - high
     - Every branch is budgeted at the most-drawing condition, and the reference keeps its spread small. slow_hot_rlow joins the crossings.
     - The reference is built without a resistor and draws at most 5.31 uA with its start-up (section 13). The supply_current row at the locked corners (issue 7), the sizing script's report at both conditions (issue 21) and the slow_hot_rlow crossing run (issue 10 part 1) are not built yet. See also S1.
   * - DR4
     - With a simple mirror load the output conductance of the input stage stays 0.3 to 0.5 uS, so its gain is at most 34 and R_X about 216 ohm at slow_hot.
     - medium
     - Cascoded mirror load, and M7 sized for at least 150 uS at slow_hot, with its gate capacitance in the bandwidth check.
     - Not built yet. The x_resistance row (issue 7) and the sizing script's R_X against simulation at tt (issue 6, issue 9 part 2).
   * - DR5
     - Magic writes the time of saving into every .mag, so a committed cell never equals a rebuilt one.
     - high
     - The cell build pins the timestamp line to 0 (drova::cell_save).
     - tests/run.tcl builds every cell twice and compares the files byte for byte, and sign-off's rebuilt check passed for all seven cells (``signoff run signoff/primitives.toml`` at d95c91b).
   * - DR6
     - Magic's comment layer has no GDS output, so array labels placed there vanish and a rule script relying on them fails on every layout.
     - high
     - The rule script finds devices and arrays from layers and connectivity alone. The generators place no comment-layer marks, and port labels are on metal.
     - rules/guard_dummy.py finds devices, rings and arrays from the GDS layers and KLayout's connectivity alone. tests/guard_dummy.tcl draws its cases in Magic with the generators and judges the GDS that Magic writes, and every test instance gave 0 unguarded devices and 0 missing dummies (``signoff run signoff/primitives.toml`` at 8cbcec1).
   * - DR7
     - In a one-finger ABBA row both row ends are drains of A, so an end dummy is an extra device from the drain to the rail.
     - high
     - Rows are built of two-finger groups (AA BB BB AA) or on two rows, and every row ends on the source node. See P1 for the dummy's gate.
     - LVS of every pair test instance (2 devices matched in each, the dummies dropped), ``signoff run signoff/primitives.toml`` at d95c91b.
   * - DR8
     - With the reference off, X sits clamped and stays within 5 mV of its final value from the start, so a block that never starts passes.
     - medium
     - X is measured against vY1 - vY2 + vY3, the ramp starts from the zero-current state at iX 0 and 8 uA, and a run where X never arrives is void.
     - Not built yet. The planted fault no_startup (issue 7 part 3).
   * - DR9
     - missing_dummies is undefined for MiM and PNP arrays, so the script either fails a correct array or passes a deleted dummy ring.
     - medium
     - Each class has its own dummy form.
     - Partly built. mim_array and pnp_array draw the two forms, a closed ring of dummy units with both plates on the rail and a closed ring of dummy units with emitter, base and collector on B, and LVS of their four test instances drops every dummy (``signoff run signoff/primitives.toml`` at 26428e6). tests/run.tcl checks that the dummies take exactly the outer rings of the grid and that every PNP dummy shares met1 with the collector ring, and sees a PNP dummy whose tie is cut. The rule script checks each class's form (primitive reference section 9), tests/guard_dummy.tcl holds a case with one dummy missing for each class, and the planted faults drop_mim_dummies and drop_pnp_dummies are caught with missing_dummies = 1 (``signoff run signoff/primitives.toml`` at 8cbcec1).
   * - DR10
     - Rings were planned only round the input pairs, the PMOS devices and the reference, so the NMOS sinks sat in none.
     - medium
     - Every device lies in a ring of its type.
     - Partly built. The rule script counts every MOS finger, resistor segment and PNP unit outside a closed, contacted ring of its type, the unguarded_devices row judges every test instance at 0, and the planted fault ring_gap is caught with 20 unguarded fingers (``signoff run signoff/primitives.toml`` at 8cbcec1). The same row on the DDCC comes with its layout (issue 8).
   * - DR11
     - CACE's placeholders stay in a netlist until CACE fills them, so one testbench cannot serve as a CACE template and a plain deck.
     - low
     - Testbenches use plain .param names, and a short script writes the CACE templates from them.
     - Not built yet. A CACE run of one figure compared with ``signoff sim`` at tt (issue 7).

3 Findings while building
=========================

The findings below were met while guard_ring and pair_cc were built.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The plan's MOS dummy has both diffusions on the row's source node and its gate on the rail. Sign-off drops a device as a shorted dummy only when its drain, gate and source share one net. The first pair_cc build, with the gates on the ring, failed LVS with a third nfet_01v8_lvt (the four dummies in parallel) on S and B.
     - high
     - Each dummy's gate is tied on li1 to the outermost source region of its strip, so all three terminals share the source node. The body stays on the ring. The dummy still draws no current, because its drain and source are one node.
     - LVS of every test instance, ``signoff run signoff/primitives.toml`` at d95c91b. The rule script counts an end dummy as missing unless its gate is on the node of its two diffusions, and tests/guard_dummy.tcl holds a row whose end dummy has its gate on the rail.
   * - P2
     - A generator error inside a cell script left Magic exiting 0, so a broken generator kept the old .mag and GDS and the build went on with them.
     - medium
     - drova::cell_build catches every error and exits 1, and the make rule deletes a cell's old files before it builds.
     - tests/run.tcl builds tests/cases/bad_cell.tcl (nf 7) and requires a non-zero exit and no cell file.

4 Second review of the plan
===========================

The cases below were found by reading the plan, and each was checked by the shortest means at hand.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The block draws most at 125 C with resistors low, but the first sign-off corners paired 125 C only with resistors high. A resistor-set reference at 50 uA at slow_hot draws about 67 uA with resistors low (1.15/0.85), over the 60 uA limit. Only the shortest bench ran at the crossings, no crossing joined 125 C with 1.98 V, and start-up at ss, -40 C and 1.62 V escaped the same way. The case holds for the plan by its own numbers.
     - high
     - The lock now judges supply_current and startup at every corner also at -40 C and 125 C with 1.62 V and 1.98 V (its ``at`` key). At fast_cold this judges ff, 1.98 V, 125 C with resistors and capacitors low, and at slow_hot it judges start-up at ss, 1.62 V, -40 C. Every bench runs at every crossing, and a miss in the CACE grid is treated as a missed crossing.
     - Not built yet. The supply_current and startup rows of the DDCC configuration (issue 7 part 2) and the crossing runs (issue 10 parts 1 and 2). The project's copy of the lock carries the ``at`` key (``signoff lock`` passes at fcb41d8). Listed in signoff/pending under ddcc:spec:supply_current and ddcc:spec:startup.
   * - S2
     - A common-source pair_cc joins the two sources that a degenerated input pair keeps apart, shorting its resistor and removing the degeneration that tracking rests on. A test instance with a common source passes LVS, so the conflict would surface only at DDCC assembly.
     - high
     - pair_cc has a split-source form (``source split``), with separate strips for A and B and end dummies on each strip's own source.
     - LVS of pair_cc_split (SA and SB apart, 2 devices and 7 ports matched), ``signoff run signoff/primitives.toml`` at d95c91b. Its area is 101.7 um2 against 66.0 um2 for the common form of the same devices (section 4.2 of the primitive reference).
   * - S3
     - Each input pair has a 4 uA tail and must stay linear over 0.2 V, so its transconductance is at most about 20 uS, and 15 MHz of loop gain gives CC of 0.21 pF. With gm7 150 uS, CL 1.1 pF and C1 0.1 pF the plan's own pole formula gives 150e-6 x 0.21e-12 / (0.1e-12 x 1.1e-12 + 0.21e-12 x 1.2e-12) = 8.7e7 rad/s, about 14 MHz, where about 19 MHz is needed. The hand calculation confirms the case for the plan.
     - high
     - The sizing script closes one slow_hot budget that links tail current, degeneration, CC, C1 and gm7 before any layout, and adopts the push-pull X stage or another input stage if 20 MHz does not close.
     - Not built yet. The sizing script (issue 6 part 3) and the bandwidth row (issue 7). Listed in signoff/pending under study:sizing and ddcc:spec:bandwidth.

5 Review of the changes
=======================

The changes made while building (the dummy form of P1, the split-source form of S2, the pair_cc geometry and the guard-ring contact pitch) were given, with the plan's requirements alone, to a separate review that hunted for faults. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - The resistor, MiM and PNP dummy forms were not checked against the rule that sign-off drops a device only when its first three terminals share a net. A pnp_array dummy with its emitter tied to a base ring that has its own port extracts as (VSS, BASE, BASE) and is kept, so a 1:8 array in a 5 x 5 ring counts 25 devices against 9. A resistor dummy with its heads on VDD is kept as well.
     - medium
     - Every terminal of a dummy goes on one net. The resistor's heads go on its body net, and the PNP's emitter and base on the collector net. The mim_array test instance must show in LVS whether a unit with both plates on one net is dropped.
     - Covered. res_array joins both heads of every dummy segment to the ring on met1, and LVS of res_array, res_array_min and res_array_wide passes with the dummies dropped (``signoff run signoff/primitives.toml`` at 56899c9). tests/run.tcl follows the met1 from every dummy head to the ring, or without a ring to the frame labelled B, and sees a frame opened on one side. A MiM unit with both plates on one net is dropped: LVS of mim_array and mim_array_tall matches 2 devices each against 15 and 48 drawn units. pnp_array joins every base ring to the collector ring, so each unit is diode-connected, and ties each dummy's emitter to its base, so a dummy has all three terminals on B. LVS of pnp_array and pnp_array_wide matches 2 devices each against 25 and 16 drawn units. Both runs are ``signoff run signoff/primitives.toml`` at 26428e6.
   * - CR2
     - One pair_cc test instance cannot prove both source forms, and a common-source instance with S on the ring would pass the old dummy form as well.
     - medium
     - One test instance for each form, with S kept on its own pin.
     - Already handled. pair_cc (common, S apart from B) and pair_cc_split (SA, SB) are separate instances with their own LVS, ``signoff run signoff/primitives.toml`` at d95c91b. The planted fault drop_dummy is to go on pair_cc_split (issue 5), as its pending row says.
   * - CR3
     - The one-row split form with nf = 4 gave strips AA, BBBB and AA, so A had both row-end strips, four dummies and more source regions, and B the long inner strip. The systematic offset has one sign in both DDCC pairs, and since the transfer adds them X ends near vY1 - vY2 + vY3 - 2 Vos. No mismatch sample shows it.
     - medium
     - On one row the split form first gave every two-finger group a strip of its own (AA, BB, BB, AA). On two rows the second row repeats the first's strips with the devices swapped, which is symmetric.
     - Fixed, and since changed (W2). The split form grows each letter of its order to nf/8 groups and breaks the diffusion only where the device changes, and the one-row split form needs nf a multiple of 8. tests/run.tcl counts the strips each device owns in every split form (one row with nf 8, 16 and 64, two rows with nf 4, 8, 12 and 16) and requires A and B to match, and it shows that the count tells ABBA split on one row apart.
   * - CR4
     - The mirror's cascode devices share only their gate, so an interdigitated cascode row can share no diffusion, and every inner strip end lacks its dummy. Drawing dummies per strip for an ABCCBA row of 32/0.35 cascodes lengthens it from 16.7 um to 31.2 um, about 70 um2 the area plan does not carry.
     - medium
     - Each cascode is drawn as one strip with end dummies on its own source, and the strips sit side by side, not interdigitated.
     - Built. The mirror test instance (1:1:1, cascoded) has three cascode strips side by side, each with its dummies on its own Ni, and passes DRC and LVS in ``signoff run signoff/primitives.toml`` at 56899c9. Its area is 169.95 um2 against 146.57 um2 for the six bare kit devices (primitive reference section 8.2). tests/run.tcl checks that each cascode has its mirror device's finger count. missing_dummies waits for the rule script (issue 5).
   * - CR5
     - If the generator checked only the pitch against ring_gap_max, a 0.40 um pitch would give a 0.4045 um corner step, and a fixed 0.06 um corner offset would break licon.7 on a 0.26 um ring.
     - low
     - The corner offset is computed from licon.1 and licon.7 for the ring's width, and the check bounds the corner step, not the pitch. The rule script is to measure straight centre-to-centre distance.
     - Already handled. tests/cases/params.txt accepts a 0.395 um pitch and refuses 0.40 um on a 0.29 um ring, and the test of ring contacts measures every nearest-neighbour distance. pair_cc_p's ring is 0.26 um wide and passed DRC in ``signoff run signoff/primitives.toml`` at d95c91b.

6 Review of the first primitives
================================

The findings below come from a review of the first signed-off primitives that built forty random legal pair_cc parameter sets (Tcl ``expr srand(20261225)``) and signed them off. That sweep was not repeated here, and the figures measured here are named with each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The tracks were stacked from the B side with DA next to GB, and two rows shared one GB track between them while each had its own GA track. pfet_01v8_lvt 4.925/3.435, nf 8, one row, split, dummies 2 coupled DA-GB 18.6 fF against DB-GA 3.4 fF. Over the forty draws the DA and DB totals differed by up to 23 % and GA and GB by up to 38 %. Measured at ae255b2 with rules/balance.tcl, pair_cc had GA 6.71 fF against GB 4.21 fF (37.3 %) and pair_cc_nwide DA-GB 7.92 fF against DB-GA 1.88 fF.
     - high
     - Source and drain tracks centred on the diffusion (DB, S, DA from the bottom), GA and GB at equal distances above and below, every strap the same height, two rows the same way up with their own gate tracks, and jumpers in the same order at both ends. One row of a multiple of 8 fingers takes ABBA BAAB, which with these tracks makes the layout symmetric under a half turn with A and B exchanged. Dummies are barred away from the neighbouring gate bar.
     - The rows net_balance and coupling_balance in signoff/primitives.toml, run by rules/balance.tcl on every pair test instance. In ``signoff run signoff/primitives.toml`` at d95c91b the worst figures were 3.18 % on nets (guard_ring, GA against GB) and 0.65 % on couplings (pair_cc_p), against 5 %. tests/run.tcl checks that the drawn shapes of seven balanced forms turn onto themselves. The measurement's own tests are in tests/balance.tcl, with a Magic extraction of four met2 strips compared with a hand calculation.
   * - W2
     - The one-row split form gave every group a strip with its own dummies, which cost 8 to 18 times its gate area in the sweep, with up to 419 um long rows.
     - medium
     - The split form grows each letter of its order to nf/8 groups, three strips a row at any size, and is drawn on two rows only. The one-row split form is refused with a message that names rows 2 (WR1).
     - tests/cases/params.txt refuses split sources on one row. Before the refusal, 300 one-row split pairs drawn with dummies 1 and w of 1 um or more (tests/run.tcl at fcb41d8, seed 20261225) took 1.23 to 4.71 times their gate area, with 3 above 4, and the same draws on two rows 1.21 to 5.65 (primitive reference section 8.2).
   * - W3
     - pair_cc_shapes was one procedure of 335 lines, whose rows, strips, dummies, straps and tracks the mirror would have to copy.
     - low
     - lib/mos_row.tcl draws one row from a list of strips and groups, and pair_cc_shapes chains named steps (rows, jumpers, ring, ports).
     - Every pair test instance was rebuilt and passed DRC, LVS and the rebuilt check in ``signoff run signoff/primitives.toml`` at d95c91b.
   * - W4
     - Figures in the documents named their run by its date alone.
     - low
     - Every figure names its command and the commit it ran at.
     - doc/primitives.rst and this table.
   * - W5
     - A pair drawn with ring 0 fails DRC by itself (PMOS nwell.4 and LU.3, NMOS LU.2), and the primitive reference did not say that such a cell is not signed off alone.
     - low
     - The reference says that a ring-0 cell is a part of a ringed block, never signed off alone.
     - doc/primitives.rst section 3.4. The guard_ring test instance signs off a ring-0 pair inside its rings.

7 Review of the X-stage change
==============================

The plan's class-A X stage was replaced by a class-AB buffer with a floating control, a telescopic first stage with bleeds under the mirror, indirect compensation and regulated cascodes on the Z copies, and two corners were added to the lock. The findings of the review of that change are carried below. None is covered yet, because the DDCC has no sizing script, schematic or bench. Each names the test or run that will cover it and the issue part that builds it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AR1
     - C1 was budgeted at 0.1 pF, but the mirror output carries the gates of M7, M8, M18 and through the class-AB control those of M11, M12 and M11's copy, about 0.13 pF. With gm 210 uS, CC 0.12 pF and CL 1.1 pF the second pole is 13.8 MHz, damping 0.42 and peaking 2.4 dB at slow_hot.
     - high
     - Indirect compensation from X to the cascode's source keeps the buffer's gates off the compensation node. The sizing script counts every gate and junction on both buffer nodes, and the Z- copies run at a fraction of the buffer current.
     - Not built yet. The sizing script's predicted poles against an AC run at slow_hot and slow_hot_rlow (issue 6 part 3), and the bandwidth and peaking rows (issue 7 parts 1 and 2).
   * - AR2
     - With a MOS-only reference the buffer's gm does not follow the degeneration resistor, so at ss, 1.62 V, 125 C with resistors and capacitors low the loop's unity-gain frequency rises and the second study's design peaked 5.60 to 6.10 dB. With the degeneration restored, the MiM corner alone left 2.62 to 3.91 dB.
     - high
     - slow_hot_rlow is a locked corner. Gm1 and the buffer's gm are drawn from the same physics, and the sizing script checks damping of at least 0.45 at the lowest degeneration and 20 MHz at the highest.
     - Not built yet. The peaking and bandwidth rows at slow_hot_rlow and slow_hot (issue 7 part 2, issue 9 part 1) and the sizing script's damping check (issue 6 part 3). The corner is in the project's copy of the lock at fcb41d8.
   * - AR3
     - The floating control devices see VDD - Vsg7 - Vgs11, which moves 0.36 V over the supply range, so at L 0.5 um the class-AB quiescent current rises 11 to 23 % from 1.62 V to 1.98 V, and five branches draw 60.6 to 65 uA.
     - high
     - Long control devices with replica bias stacks at the same Vds. The sizing script budgets current at 1.98 V against gm at 1.62 V and reports the quiescent current at both.
     - Not built yet. The supply_current row at both supply ends of every corner, the lock's ``at`` key (issue 7 part 2), and the sizing report (issue 6 part 3).
   * - AR4
     - With a telescopic first stage R_X is under 20 ohm, and halving M7 gives only 24 ohm, so shrink_m7 would pass x_resistance and the fault check would fail.
     - medium
     - The fault shrinks M7 by the factor, computed by the sizing script, at which M7 cannot source iX of 8 uA within the mirror output's swing at slow_hot, so the loop opens at iX 8 uA. The design is not weakened.
     - Not built yet. The shrink_m7 fault run (issue 7 part 3) with the predicted R_X in the sizing report (issue 6 part 3).
   * - AR5
     - A load mismatch e sets an input offset of e x 6 uA/Gm1, 7.6 mV at one sigma with 40/2 devices, 23 mV at 3 sigma, against the 10 mV stretch row.
     - low
     - M5/M6 sized for offset with their real area in the budget, and the expected stretch figure stated in the datasheet.
     - Not built yet. The offset_3sigma stretch row, 30 samples in CI (issue 7 part 1, issue 9 part 3) and 300 at review (issue 10 part 3).
   * - AR6
     - At ff, 1.62 V, 125 C with resistors and capacitors low the mirror output sat 0.31 V below VDD, the load's cascode left saturation, and R_X was 866 to 1125 ohm with 4.4 dB of peaking.
     - high
     - fast_hot_low is a locked corner, and the sizing script checks the load's headroom there with the margin of the gm/Id tables.
     - Not built yet. The x_resistance and peaking rows at fast_hot_low (issue 7 part 2) and the sizing script's headroom check (issue 6 part 3). The corner is in the project's copy of the lock at fcb41d8.
   * - AR7
     - The fourth study's 30-sample run at tt gave an X offset of sigma 32.1 mV and tracking slopes of 0.946 to 1.083, 10 of 30 inside the row, because with Gm1 near 13 uS every 1 % of current mismatch under the pairs moves X by about 2 mV.
     - high
     - The current sources under the pairs are sized and drawn for matching well under 1 % in large common-centroid devices, carried in the area budget, and the sizing script closes the offset and the tracking slope together under 3-sigma mismatch.
     - Not built yet. The 30-sample voltage_tracking row (issue 7 parts 1 and 2), the 300-sample run on the schematic before layout (issue 7) and the sizing script's large-signal model (issue 6 part 3).

8 Review of the balanced pair wiring
====================================

The balanced wiring of W1 and W2, the row helper and the balance measurement were given, with the requirements alone, to a separate review that hunted for faults and built its own cells in a copy of the project. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - WR1
     - The one-row split form was neither held to 4 times its gate area nor refused. On a grid of lengths down to 0.15 um, 105 of 270 legal sets exceeded 4 times (nfet_01v8 w 1 l 0.15 nf 8 took 23.9 times), and the unit test drew few short fingers and kept its three breaking draws as listed misses.
     - high
     - The one-row split form is refused with a message that names rows 2. On the same draws it saved little area against two rows.
     - tests/cases/params.txt refuses split sources on one row at nf 4 and 8. The listed misses are gone with the form.
   * - WR2
     - Two-row split pairs with nf of 4 or 12 cannot turn onto themselves, because a first row such as AB does not read the same backwards. nfet_01v8 w 20 l 0.15 nf 4 rows 2 split coupled B-SA 3.545 fF against B-SB 4.196 fF (6.51 %), and nf 12 gave 6.36 %. The committed pair_cc_pmin (nf 4) showed the same pattern within the bound (2.66 %).
     - high
     - Split sources need nf a multiple of 8, and pair_cc_pmin moved to nf 8.
     - tests/cases/params.txt refuses nf 4 and 12 with split sources. tests/run.tcl checks that the drawn shapes of the split forms turn onto themselves. pair_cc_pmin balances to 0.00 % in ``signoff run signoff/primitives.toml`` at d95c91b.
   * - WR3
     - One-row ABBA (nf 4 or 12, common source) is not symmetric, because its end dummies both sit beside A groups. nfet_01v8 w 0.42 l 0.15 nf 4 dummies 4 gave GA 2.131 fF against GB 2.056 fF (3.54 %).
     - low
     - Kept. No ABBA order of four groups both cancels a linear gradient and turns onto itself, and every case tried stayed within the bound. Rows of a multiple of 8 take ABBA BAAB, which is exact.
     - The balance rows on guard_ring (3.18 %) and pair_cc_p (2.21 %) at d95c91b, and a scratch sign-off run of extreme nf 4 and 12 common forms (within 3.6 % on nets, primitive reference section 3.5). A pair whose gate balance matters more should use nf a multiple of 8.
   * - WR4
     - mos_row kept its tracks in a dictionary by net, so a row whose top and bottom gate nets are one net (a mirror's shared gate) lost its top track, and A's gate via was left open without an error.
     - medium
     - Each net keeps a list of track spans, and a net named twice among the source and drain tracks is refused.
     - tests/run.tcl draws such a row and requires two G tracks and five met2 tracks, and refuses DA S DA.
   * - WR5
     - rules/balance.tcl overwrote a subcircuit defined twice, and its hand calculation covered only nets with one capacitor.
     - low
     - A second definition is refused. A test requires the total of a net with two capacitors. A first line that is not a comment is still refused, because sign-off's netlists begin with one and an unread line must fail. A netlist with wire resistance splits its nets into pieces and is refused as a net without capacitance, which the primitives avoid by extracting capacitance only.
     - tests/balance.tcl (twice.spice, and the total of DA in small_over).

9 Review of the mirror and res_array generators
===============================================

The mirror and res_array generators, with the requirements alone, were given to a separate review that built 31 extra instances in a copy of the project and drew 499 random parameter sets in tclsh. 22 of the extra instances passed DRC, LVS and PEX, and every shape of the random sets lay on the 5 nm grid. Its findings are listed below. The fixes were checked again in a scratch copy at 56899c9, where pair_cc and mirror with 3.01 um rings, a cascoded mirror with a 5.0 um ring, res_array with a 3.5 um ring and the two 5.73 um arrays below all passed DRC (``signoff run --only drc``). These cells are not test instances.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - MR1
     - A ring wider than 3 um is wide met1, which must stand 0.28 um from other met1 (m1.3b), but the rings kept 0.14 um. mirror with ring_width 3.01 gave 27 Magic and 7 KLayout errors, ring_width 5.0 gave 22 and 6, and pair_cc with ring_width 3.01 gave 20 and 4.
     - high
     - The met1 gap between a ring and what it encloses is 0.28 um where the ring's strap or an inner met1 box is wider than 3 um in both directions, in ring_around and in pair_cc's ring.
     - The scratch DRC run above. tests/cases/params.txt accepts ring_width 5.0 and refuses 5.01 for mirror and res_array. No test instance has a ring over 3 um.
   * - MR2
     - res_array with 5.73 um segments and seven or more tracks on one side lengthens the heads' met1 past 3 um, so the heads become wide met1 only 0.21 um apart. w 5.73 l 2.0 segments 2 with seven resistors in parallel gave 472 Magic and 30 KLayout errors, and eight resistors of l 100 in series 1930 and 70.
     - high
     - Segments wider than 3 um stand 0.28 um apart, and MR1 keeps such heads 0.28 um from the ring.
     - The scratch DRC run above, on both failing sets. res_array_wide (5.73 um, fewer tracks) passes DRC and LVS at 56899c9.
   * - MR3
     - Without a ring the two met1 bars that held the dummies were never joined and only one was labelled, so the right dummy's heads floated. LVS still passed, because shorted dummies are dropped whatever their net, and no test looked at the dummies' net.
     - medium
     - The dummies hang on a closed met1 frame round the row, labelled B.
     - tests/run.tcl follows the met1 of every dummy head to the ring or the frame for four parameter sets, requires every active head to stay off it, and sees a frame cut open on its right side. A check of the dummies' net in the extracted netlist is not written. Cells without a ring are never signed off alone.
   * - MR4
     - A mirror with ring 0 fails DRC alone (nwell.4 and LU.3 for PMOS, LU.2 for NMOS) and has no B port.
     - low
     - Kept, as for pair_cc. The primitive reference says that such a cell is signed off only inside its parent.
     - Primitive reference sections 4.2 and 5.1. tests/run.tcl checks that a PMOS mirror without a ring keeps its n-well.
   * - MR5
     - Every generator accepted dummies 0, which draws an array without the dummy form, and w 1.41 l 2.0 segments 5 with dummies 0 passed sign-off with no dummy segment.
     - low
     - dummies runs from 1 to 4 in pair_cc, mirror and res_array. A missing dummy is planted as a patch (issue 5), never drawn by a parameter.
     - tests/cases/params.txt refuses dummies 0 and accepts 1 for all three.

The review also found the committed res_array's resistors unequal in wiring. R1 takes both row ends beside the dummies and the longer terminal tracks, with about 4.1 fF to B against 1.9 fF for R0, and 2.90 fF against 1.73 fF on its middle node. This does not touch DC matching, and with resistors near 46 kOhm it puts a pole near 0.9 GHz. No row bounds it, because the balance rows measure only the pairs. The review did not check antenna or density rules, simulation or corners.

10 Review of the mim_array and pnp_array generators
===================================================

The mim_array and pnp_array generators, with the requirements alone, were given to a separate review. It built over 30 parameter sets in Magic, ran Magic's full DRC and the kit's KLayout deck (front end, back end and off-grid rules) on each, and read their extracted netlists. All were clean in both decks, named and sized every device correctly and held every dummy's terminals on one net. It did not run sign-off, netgen (but for MA4) or a simulation. Its findings are listed below, and MA9 was found before the review in the first build's extraction. The figures after the fixes come from the same Magic extraction of the failing sets at 26428e6, run in a scratch folder. Those sets are not test instances.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - MA1
     - With three or more capacitors, neighbouring capacitors' met4 and channel tracks ran side by side at least spacing through the whole array. w 2.54 l 2.0 ratio {1 2 4} coupled P0 to P1 by 20.6 fF against 11.9 fF for C0, and eight capacitors of 51.6 fF each coupled their neighbours by 39 to 41 fF.
     - high
     - The tracks take 2k + 1 slots, alternately the rail's and a capacitor's, so every capacitor's track has the rail's on both sides. The least w grows to 0.635 um per slot.
     - After the fix, w 4.5 l 2.0 ratio {1 2 4} couples different capacitors by at most 1.36 fF (N2 to P1, where a top-plate track crosses a channel), and mim_array couples P0 to P1 by 0.16 fF in sign-off's extraction at 26428e6. tests/run.tcl checks that every capacitor's slot lies between two rail slots for one, two and three capacitors. No test instance has three capacitors.
   * - MA2
     - Every net has its full set of tracks whatever its count, so the wiring between a capacitor's own plates does not scale with its units and moves a ratio. w 2 l 2 ratio {1 8} came about 9 % low by the review's estimate, and the default 1:2 about 1.1 % low.
     - medium
     - Not fixed. Drawing each net only where its units are would give units of one capacitor different surroundings. The error is given in the primitive reference (section 6.1) for the test instances.
     - mim_array's ratio is 0.63 % below 2 at 26428e6, from sign-off's extraction and the unit's 34.62 fF, which a hand calculation from the kit model and ``ngspice -b doc/mim_unit.spice`` give alike. No test bounds it.
   * - MA3
     - Equal capacitors got unequal wiring from their slot. w 3.175 l 2.0 ratio {16 16 16 16} columns 16 gave total top-plate wiring of 143.6 to 223.3 fF, and the own-plate wiring of two equal capacitors in one column differed by 1.5 % of C.
     - medium
     - The slots of MA1 give every capacitor's track the same neighbours.
     - After the fix the same set at w 5.715 gives 290.9 to 304.3 fF of top-plate wiring and own-plate wiring of 1.36 to 1.42 % of C. mim_array_tall's two equal capacitors differ by 0.09 % at 26428e6 (primitive reference section 6.1). The balance rows of the pairs are not applied to the MiM.
   * - MA4
     - The rail check was case-sensitive, so rail p1 was accepted and netgen merged the rail with P1.
     - medium
     - The check ignores case and refuses VSUBS as well.
     - tests/cases/params.txt refuses rail p1, n0 and vsubs, and accepts P.
   * - MA5
     - With w an odd multiple of 5 nm (2.005, 5.715) the unit's centre fell 2.5 nm off the grid, and Magic rounded 198 of 504 shapes silently.
     - low
     - The centre is snapped down to the grid.
     - tests/run.tcl requires every shape of w 2.005 and w 5.715 arrays, and of two PNP arrays, on the 5 nm grid.
   * - MA6
     - The PNP unit differed from the kit cells that its model describes. The base tap stood 0.295 um and 0.415 um from the 0.68 um emitter in a 0.29 um ring, against 0.345 um in a 0.36 um ring, and each kit cell has its own collector ring.
     - low
     - The base ring is square and 0.41 um wide, at 0.355 um from the 0.68 um emitter and 0.345 um from the 3.40 um one. The array keeps one collector ring round all units, as the plan asks. The effect of the missing collector taps between units is not quantified.
     - tests/run.tcl checks the gap and pitch of both base rings against the hand sums 0.68 + 2 x 0.355 + 0.41 = 5 x 0.36 and 3.40 + 2 x 0.345 + 0.41 = 12 x 0.375, and that the ring is square. pnp_array and pnp_array_wide pass DRC and LVS at 26428e6.
   * - MA7
     - Comments said the emitter tracks run over every row, where they run over the rows of active units, the rail comment held for two capacitors only, and the width message read "holds no 4 met4 tracks".
     - low
     - Comments and message reworded.
     - Reading of lib/pnp_array.tcl and lib/mim_array.tcl.
   * - MA8
     - centre_grid keeps every centroid at the centre but spreads some members poorly. With {4 12} on 4 x 4, member 0 sits at the left and right edges only.
     - low
     - Not changed. The pairs are taken by distance from the centre and then by angle, which keeps the centroid exact.
     - tests/run.tcl checks the centroid of every member for 13 grids with unequal counts in both orders.
   * - MA9
     - In the first build the tracks of C0, C1 and the rail stood in that order, and mim_array coupled P0 to P1 by 9.08 fF and N0 to N1 by 10.81 fF against 34.6 fF for C0.
     - medium
     - Superseded by the slots of MA1.
     - The coupling figures of the primitive reference (section 6.1).

11 Review of the sweep over all generators
==========================================

A random sweep of 87 legal parameter sets over all six generators (Tcl ``expr srand(20261226)``, built in a scratch clone at 8ba8c5c and put through one ``signoff run``) found LU1, LM1 and LD1. Every other ringed cell was DRC clean, every cell holding a device was LVS clean, and the pairs' nets stayed within 0.40 % and their couplings within 1.88 %. LU2 and OW1 were found while LU1 was repaired. The Magic DRC runs named below used Magic's full rules on cells built by the generator in scratch folders at 34f560b, and those cells are not test instances.

The repairs, with the requirements alone, were then given to a separate review in a scratch clone at e1c8e55. It ran Magic's full DRC on 402 random legal pair and mirror sets (Tcl ``expr srand(N)`` with N of 101, 202, 404 and 505: of 101 only the 67 sets with a strip and the 25 nearest the limit without one), of which 214 took a strip; every ringed cell was clean, and the 41 cells without a ring had only the LU.2, LU.3 and nwell.4 errors that such a cell has alone. Its 80 two-row pairs with a strip all turned onto themselves. ``tap_reach`` agreed with Magic on both sides of 15 um for an nfet pair, a pfet pair and a cascoded mirror. Ten lone MiM capacitors from 1 to 16 units were DRC clean and extracted to the right number of devices between P0 and N0, and a trimmed ``signoff run`` of the three new test instances and two cells of its own (a split nfet pair with a strip, six lone units of 3.335 x 2.015 um) passed DRC, LVS and PEX, with the pairs' nets at 0.00 % apart. It did not run LVS on other random strip cells, nor the balance of mirrors. Its findings are OW1 (confirmed, with its cause), LU3, LM2 and LD2.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LU1
     - Two stacked rows of wide fingers left their inner diffusion over 15 um from the ring, the only tap. ``pair_cc {device pfet_01v8_lvt w 18.240 l 6.305 nf 56 rows 2 dummies 3 source split ring 1 ring_width 1.400}`` gave 146 LU.3 errors, ``mirror {device pfet_01v8_lvt w 15.0 l 2.0 fpu 16 ratio {1 1} cascode 1 wc 15.0 lc 2.0 dummies 1}`` 51 LU.3 errors and ``pair_cc {device nfet_01v8 w 16.0 l 2.0 nf 32 rows 2 dummies 1 source common ring 1}`` 46 LU.2 errors, while KLayout, LVS and PEX passed.
     - high
     - The generator computes the largest distance from a source or drain to a tap contact from its own shapes (``tap_reach``, primitive reference section 3.2). Where a ringed layout reaches 15 um or more, it draws the rows again with a tap strip of the ring's type between them, joined to the ring on both sides, and ``mos_close`` refuses any ringed layout that is still out of reach.
     - tests/latchup.tcl holds the reach of hand-drawn cases, the cases just below and just past the strip (nfet_01v8 pairs at w 14.015 and 14.195 um, 14.935 and 15.115 um without the strip; cascoded mirrors at wc 7.21 and 7.215 um, 14.940 and 15.120 um), a grid of 49 pairs and mirrors, and the strip's joins and contact pitch. pair_cc_tall and mirror_tall (w and wc 20 um, strips drawn) pass sign-off's DRC and LVS at 34f560b. In Magic's DRC the three failing sets and 48 random legal two-row pairs and cascoded mirrors (``expr srand(20261227)``, 14 with a strip) were clean.
   * - LU2
     - The sweep's own estimate, taken to the diffusion's edge, put the onset at w of about 14.3 um and said the mirror above passes at fpu 4. Magic grows each tap contact by a square of 14.915 um, so the reach counts from the contact's centre along x or y. The nfet_01v8 pair above at w 14.195 um already fails with 46 LU.2 errors, and ``mirror {device pfet_01v8_lvt w 15.0 l 2.0 fpu 4 ratio {1 1} cascode 1 wc 15.0 lc 2.0 dummies 1}`` fails with 3 LU.3 errors.
     - medium
     - ``tap_reach`` measures as Magic does, from contact centres, with gates left out of the diffusion. Both sets take a strip and are clean.
     - The threshold cases of LU1, whose bare reach was compared with Magic's DRC at w 14.015 um (0 errors) and 14.195 um (46 errors).
   * - LM1
     - mim_array took one or two rings of dummy units at any ratio. The DDCC's compensation capacitor, one capacitor with no ratio to protect, took 1,037 um2 as one 7.6 um unit with its ring of eight dummies and its bottom-plate channels (mim_array_shapes at 8ba8c5c).
     - medium
     - ``dummies`` 0 draws a lone capacitor: units at the capm.2a spacing on one met3 plate under one met4 sheet, with no tracks or rail. The check refuses 0 with two or more capacitors and names the reason. The plan's layout rule script counts no missing dummies on a lone capacitor, which the primitive reference (section 6.1) says for the script's issue.
     - tests/cases/params.txt accepts dummies 0 with one capacitor and refuses it with two. tests/run.tcl checks the lone form's units, contacts, plates and ports for three sizes, and that its check fails on a moved contact, a missing met4 sheet and a second met3 plate. mim_array_cc (one 5.75 um unit, 36.36 um2) passes sign-off's DRC and LVS at 34f560b, and its 69.90 fF from ``ngspice -b doc/mim_unit.spice`` matches the hand sum from the kit model within 0.1 % in tests/run.tcl.
   * - LD1
     - The primitive reference (section 5.1) said a res_array without a ring fails DRC alone (LU.2). All five ring-0 arrays of the sweep passed DRC, because such a cell holds no diffusion.
     - low
     - The sentence now gives the run below.
     - Five ring-0 arrays (the default set and four at other widths, lengths, counts and dummies) passed ``signoff run --only drc`` in a scratch project with lib/ at 34f560b.
   * - OW1
     - Where the finger width less the track span was an odd number of 5 nm steps, the tracks stood one grid step nearer one side of the row, and a single dummy's gate bar at l 0.505 um was lifted one half step to the same side at both row ends. A two-row pair then did not turn onto itself, so A and B saw different wiring by one grid step.
     - low
     - The middle track (of three) is drawn one step taller, or the middle gap (of four) one step wider, and the bars' lifts mirror about the strip's middle. On one row the ring's sides lie on the grid and the row's centre line does not, so the ring stays one step nearer one side. That case is not fixed.
     - tests/run.tcl turns two-row pairs of odd widths and lengths onto themselves. ``pair_cc {nf 8 rows 1 w 1.005}`` is a listed miss of tests/run.tcl, reported by every unit run and not failing CI. The review found the cause: the ring grows each side's run of contacts by whole pitches of 0.36 um, so its inside is always an even number of grid steps tall, and a row of odd width cannot sit in its middle. Centring it would take one contact gap of 0.365 um on the sides, against the plan's rule that a ring is contacted at the pitch of lib/rules.tcl.
   * - LU3
     - A cell without a ring draws no strip, so ``pair_cc {device pfet_01v8_lvt w 20 l 0.5 nf 48 rows 2 ring 0}`` leaves the middle of its rows out of reach of any tap that its parent can draw outside it. The same cell with its ring reaches 20.83 um before its strip.
     - medium
     - Not fixed. The DDCC's pairs and mirrors are far smaller, and each stands in a ring of its own or a shared one. A strip in a cell without a ring needs its own B port, joined by the parent, which the layout assembly (issue 8) must decide with the rest of the shared rings.
     - A listed miss of tests/latchup.tcl, which wants a strip in the cell without a ring wherever its ringed twin needs one.
   * - LM2
     - The refusal of ``dummies`` 0 did not always name its reason. ``mim_array {dummies 0 ratio {1 1}}`` and ``{dummies 0 ratio {1 2 1}}`` were refused because two counts were odd, and ``{dummies 0 ratio {2 2} columns 3}`` because the units did not fill three columns.
     - low
     - The check for a lone capacitor runs before the grid's checks.
     - tests/cases/params.txt wants the word lone for those three sets and for dummies 00.
   * - LD2
     - The primitive reference (section 3.2) said a two-row pair needs a strip from a finger width of about 14.1 um whatever the length of its rows. Short rows are reached from the ring's sides at any width: ``pair_cc {device nfet_01v8 w 20 l 0.5 nf 16 rows 2}`` reaches 8.70 um without a strip. The mirror's figure held for one set only.
     - low
     - The sentence names the long rows, gives the short-row case and names the mirror's set.
     - The figures were computed with ``pair_cc_shapes`` and ``tap_reach`` at 690ac61.
   * - LD3
     - Section 6.1 swapped mim_array_cc's plate parasitics (N0 has 1.44 fF, P0 0.83 fF to substrate); section 8.1 omitted that schematics simulate unlike layouts.
     - medium
     - Sentence corrected; paragraph added.
     - Extraction at 96ac342 gives the plates; schematics not simulated.

12 Review of the layout rule script
===================================

The layout rule script and its requirements were given to a separate review in a scratch clone at 5c2d48d. It built altered layouts in Magic and by editing GDS with KLayout, applied the four planted faults (each caught) and ran the bench through ``signoff sim``. The guard ring and MOS row checks held under every edit it made: li1 removed over the contacts, the tap cut under whole li1 and met1, one contact dropped, psdm cut across the ring, a PMOS ring's n-well split from its devices, and outer diffusions moved or left floating. Cells rotated, mirrored, arrayed and moved by 2000 um gave the same figures. It did not try nested rings with an uncontacted inner ring, contacts partly off the tap, two arrays of 3.40 um PNP units together, or the refusals of thick oxide, deep n-well, npn and capm2. Its findings are listed below, with the repairs made at 8cbcec1.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RS1
     - A legal eight-capacitor array, ``mim_array {w 11.0 l 4.0 ratio {2 2 2 2 2 2 2 2} dummies 1}``, gave missing_dummies = 4. Its rows stand 13.09 um apart, over the first grouping distance of 13.0 um, whose comment took a 0.30 um channel track where the generator draws 0.33 um, so the array split into four groups.
     - high
     - ``unit_group_gap`` is 14.0 um, above the 13.09 um channel.
     - The case mim_eight of tests/guard_dummy.tcl (0 and 0), which also holds the channel of ``mim_array_pitch`` for eight capacitors within ``unit_group_gap``.
   * - RS2
     - Units of different sizes were never grouped, so the array of the fault drop_mim_dummies with its centre unit 0.1 um shorter gave 0 groups and missing_dummies = 0, as did a 4 x 4 and a 4 x 3.9 um capacitor 1.48 um apart.
     - high
     - Units group whatever their size, and a group of two or more capacitors with units of more than one size lacks its form.
     - The case mim_mixed_sizes (1 missing).
   * - RS3
     - A MiM dummy was judged by its two plates being one net, so a grid whose dummies each short their own plates and float passed, as would dummies on a capacitor's net.
     - medium
     - Every dummy of a group must be on one net, and for MiM that net must be no capacitor's plate.
     - The cases mim_grid_ring (0), mim_grid_floating (1, dummies on 10 nets). No case has dummies on a capacitor's net.
   * - RS4
     - Grouping by distance alone merged two correct arrays placed 2 um apart with an offset into one group with empty places (false fail), hid a missing column when two arrays stood with open sides facing, and passed a dummy column 10 um clear of the active units.
     - medium
     - A group's rows and columns must stand at one pitch each, within 0.01 um. Separate groups must stand over 14.0 um apart in a block (primitive reference section 9.1), so the false fail of two close arrays remains.
     - The case mim_grid_far_column (1, column pitch varies). No case holds two close arrays.
   * - RS5
     - Four resistor segments without dummies 1.05 um or 2.0 um apart were no row, so their missing dummies went uncounted.
     - medium
     - ``res_row_gap`` is 3.0 um. Segments further apart are still judged as no row.
     - The cases res_apart_3000 (1) and res_apart_3005 (0).
   * - RS6
     - A layout with nothing the script knows passed with 0 and 0: an empty cell, text alone, pair_cc written on datatype 0, and a Magic .mag under a GDS name, which KLayout reads.
     - medium
     - The script refuses a file without a GDS header, a top cell with no shapes, and a layout with no device or MiM unit of the library.
     - The cases empty_cell and metal_only and the input Magic file as GDS, each exiting 1. Text alone and datatype 0 fall under the same refusal and have no case of their own.
   * - RS7
     - Device markers outside the script's list (metal and li1 resistor markers, SONOS, hvntm) passed, and a SONOS gate counted as an nfet.
     - low
     - The script refuses the kit's other device markers as well.
     - The case deep_nwell (exit 1) for the mechanism. No case for each marker, because Magic draws few of them.
   * - RS8
     - A res_array drawn with ring 0 and judged alone gave unguarded_devices = 10 and missing_dummies = 1, because its dummy heads sit on the met1 frame, which is no tap until the block joins it to its ring.
     - low
     - Not fixed. A ring-0 array is a part of a ringed block and is never signed off alone. In a block with the frame joined to the ring the review's layout gave 0 and 0.
     - No case.
   * - RS9
     - With li1 removed over a ring's contacts, the reason printed was a contact gap over 0.40 um.
     - low
     - The reason names contacts that close the ring only where li1 is left out.
     - No case, because Magic removes the contact with its li1. The count itself is covered by the ring cases.
   * - RS10
     - The primitive reference had no section on the script and section 6.1 still called it not built, in the clone the review started from.
     - low
     - Section 9 describes the script, and section 6.1 refers to it.
     - Reading the reference at this commit.

13 Bias reference
=================

XREF, the DDCC's bias reference, was built as a MOS-only self-cascode reference with regular-threshold matching devices and a weak-inversion pair at a current-density ratio of 32 (doc/ddcc_reference.rst). The findings of the plan that it answers are carried below, with the figures of ``make xref`` on the commit that added the cascode MCB. One reviewer who had no part in the reference then got the requirements and the change and hunted faults in ordinary operation, at limits and in the measurement code, in a clone at 1669899. Its five findings follow the plan's (XR1 to XR5).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR3
     - A constant-gm reference's current goes as T/R, so at 125 C with resistors low every mirrored branch drew 1.63 to 2.82 times its typical current.
     - high
     - XREF holds the inversion level without a resistor. Its NB rail moves from 0.873 (ss, -40 C, 1.62 V) to 1.184 (ff, 125 C, 1.98 V) against tt, and it draws at most 4.99 uA with its start-up, at ff, 125 C, 1.98 V.
     - ``make xref``: the factor table at 23 conditions and the test "supply current at most 6 uA everywhere" in tests/xref.tcl. The block's supply_current row is not built yet.
   * - AR9
     - The reference study's output had a sigma of 10.7 % over 30 samples at tt, because 69 mV across its weak-inversion pair made the current move about 3 % per mV of offset. At 3 sigma the block's supply would move by about 30 %.
     - medium
     - More voltage across the pair (a density ratio of 32 gives about 120 mV at tt), a self-cascode pair deeper in strong inversion (1.6 % per mV), and regular-threshold devices for the pair, the self-cascode pair and the mirror. The NB rail's sigma is 3.64 % and the PB rail's 4.33 % over 30 samples at tt, for 249.1 um2 of gate. That leaves 0.9 um2 of the 250 um2 that the plan gives the reference and the bias stacks together, which stays pending.
     - ``make xref``: the mismatch runs (seeds 1 to 30) and the tests "NB rail sigma at most 5 %", "PB rail sigma at most 5 %" and "reference gate area within 250 um2". The bias stacks' share and the crossings fast_hot_high_mc and slow_hot_mc are not built or run yet.
   * - AR10
     - The studies budgeted the block's supply with the reference's factor of 1.372 at ff, 125 C, while the reference study measured 1.417 there, and had no room for the reference's spread.
     - high
     - XREF's own factor at ff, 125 C, 1.98 V is 1.184 (NB) and 1.216 (PB), below both, with its spread as in AR9. The sizing script is to read the measured factor table in build/xref/factors.tbl, which a test holds equal to the datasheet. The factors are flatter in temperature than the plan's (up to +18.2 % at ff, -40 C, 1.98 V and -14.2 % at ff, 125 C, 1.62 V), so the plan's 10 % match is missed and stays pending; the bias at slow_hot is 8 to 9 % below what the studies assumed.
     - ``make xref`` and the listed miss "NB factor within 10 % of the plan's factors" in tests/xref.tcl. The sizing script's use of the table is not built yet (issue 21).
   * - XR1
     - At -40 C and 1.62 V the mirror's gate sits so low that MC3 collapses (1.4 mV across it at sf, 3.6 mV at ss, 3.7 mV at tt) and the NB feed units reach the edge of saturation (Vsd 0.186 V against Vdsat 0.194 V at sf). The NB rail is 5.4 % lower at 1.62 V than at 1.80 V at sf, -40 C, and about 1 % lower for each further 10 mV.
     - medium
     - Partly fixed. The branch cascodes at L 0.5 leave the NB feed units 0.27 V against 0.19 V at sf, -40 C, 1.62 V, but MC3 still collapses there (1.4 mV), so the pair's drain follows the supply. A lower mirror Vsg (lvt or wider units) or a lower gate for MC3 would cure it, at area that the reference does not have (AR9).
     - The report's largest supply move in ``make xref`` (2.9 % NB and 4.2 % PB at sf, -40 C, from 5.9 % NB before). No test holds a limit on it, because no figure of the plan bounds it.
   * - XR2
     - The dc bench's two starts were operating points with node sets, and gmin stepping leaves node sets behind. With the start-up kicker MK removed they still reported one state, identical to the intact circuit.
     - medium
     - The starts are 300 us transients under a static supply from every inner node at 0 V and at VDD, with tightened tolerances. With MK removed the start from 0 V now stays at 2.9e-6 of the static current at tt and 3.8e-8 at ss, -40 C, 1.62 V.
     - The test "one state from both starts" in tests/xref.tcl on ``make xref``, and a run of the bench with MK removed recorded in the datasheet. The planted fault no_startup is not built yet and stays pending.
   * - XR3
     - The plan comparison judged the NB rail alone. The PB rail, which has no cascode on MNP, deviates by -10.7 % at ss, 125 C, 1.62 V (NB -8.7 %) and +22.3 % at ff, -40 C, 1.98 V (NB +18.2 %), and moves about 5 % with the supply at tt.
     - medium
     - Both rails are judged and reported, worst first, and MNP has the cascode MCB with its gate at G. The PB rail now moves 1.9 % from 1.62 to 1.98 V at tt and deviates from the plan by at most +17.6 %.
     - The case "plan deviation of the PB rail alone" in tests/xref.tcl and the listed miss "both rails within 10 % of the plan's factors".
   * - XR4
     - A listed miss passes however far its figure moves, and nothing judges the supply dependence, so a fault that tied MC3's gate to VDD (supply dependence +4.6 % at tt, +10.3 % at sf, -40 C) failed no test.
     - medium
     - The report now gives the largest supply move of either rail. It gates nothing, because no figure of the plan bounds it, and the listed miss keeps the plan's 10 %. The pending row names the miss's figure.
     - The supply-move cases in tests/xref.tcl test the figure's pick, and the test "plan deviation no worse than recorded" fails if the largest deviation grows past the datasheet's +18.2 %. No test fails on a planted MC3 fault at tt.
   * - XR5
     - With the PB line missing from the report, its sigma check read NB's value and passed. The 6 uA, 5 % and 1e-3 limits have no case just past them.
     - low
     - The figures are judged by one procedure, xref::targets, which fails on a figure missing from the report or not a number.
     - The cases in tests/xref.tcl at each limit and just past it (6.001 uA, 1.1e-3, 5.01 % on each rail, -10.1 %, 250.1 um2, a ramp not settled), a report without the PB sigma and one with a garbled area.
