=======================
DROVA design review
=======================

1 Scope
=======

This table carries every finding against the plan, with its failing case, severity, fix and the test or run that covers it. Findings DR1 to DR11 come from the review of the plan before any design work. Findings P1 and P2 were met while the first primitives were built, S1 to S3 are the cases of the second review of the plan, and CR1 onwards come from the review of the changes made since. A finding whose test is not built yet says so and names the issue part that will build it.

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
     - Not built yet. The supply_current row at three corners (issue 7), the sizing script's report at both conditions (issue 6 part 3) and the slow_hot_rlow crossing run (issue 10 part 1). See also S1.
   * - DR4
     - With a simple mirror load the output conductance of the input stage stays 0.3 to 0.5 uS, so its gain is at most 34 and R_X about 216 ohm at slow_hot.
     - medium
     - Cascoded mirror load, and M7 sized for at least 150 uS at slow_hot, with its gate capacitance in the bandwidth check.
     - Not built yet. The x_resistance row (issue 7) and the sizing script's R_X against simulation at tt (issue 6, issue 9 part 2).
   * - DR5
     - Magic writes the time of saving into every .mag, so a committed cell never equals a rebuilt one.
     - high
     - The cell build pins the timestamp line to 0 (drova::cell_save).
     - tests/run.tcl builds every cell twice and compares the files byte for byte, and sign-off's rebuilt check passed for all four cells (run of 2026-12-25).
   * - DR6
     - Magic's comment layer has no GDS output, so array labels placed there vanish and a rule script relying on them fails on every layout.
     - high
     - The rule script finds devices and arrays from layers and connectivity alone. The generators place no comment-layer marks, and port labels are on metal.
     - Not built yet. The rule script's tests on GDS written by Magic (issue 5 part 1).
   * - DR7
     - In a one-finger ABBA row both row ends are drains of A, so an end dummy is an extra device from the drain to the rail.
     - high
     - Rows are built of two-finger groups (AA BB BB AA) or on two rows, and every row ends on the source node. See P1 for the dummy's gate.
     - LVS of pair_cc, pair_cc_p, pair_cc_split and guard_ring (2 devices matched in each, the dummies dropped), run of 2026-12-25.
   * - DR8
     - With the reference off, X sits clamped and stays within 5 mV of its final value from the start, so a block that never starts passes.
     - medium
     - X is measured against vY1 - vY2 + vY3, the ramp starts from the zero-current state at iX 0 and 8 uA, and a run where X never arrives is void.
     - Not built yet. The planted fault no_startup (issue 7 part 3).
   * - DR9
     - missing_dummies is undefined for MiM and PNP arrays, so the script either fails a correct array or passes a deleted dummy ring.
     - medium
     - Each class has its own dummy form.
     - Not built yet. The planted faults drop_mim_dummies and drop_pnp_dummies and the rule script's cases for each class (issues 4 and 5).
   * - DR10
     - Rings were planned only round the input pairs, the PMOS devices and the reference, so the NMOS sinks sat in none.
     - medium
     - Every device lies in a ring of its type.
     - Not built yet. The unguarded_devices row on the DDCC (issue 8). guard_ring and the ring option of pair_cc are built.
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
     - LVS of all four test instances, run of 2026-12-25. The rule script that checks the form (issue 5) must test for the gate on the source node, not on the rail.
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
     - The block draws most at 125 C with resistors low, but the sign-off corners pair 125 C only with resistors high. A resistor-set reference at 50 uA at slow_hot draws about 67 uA with resistors low (1.15/0.85), over the 60 uA limit. Only the shortest bench runs at the crossings, no crossing joins 125 C with 1.98 V, and start-up at ss, -40 C and 1.62 V escapes the same way. The case holds for the plan by its own numbers.
     - high
     - The DDCC configuration adds a corner fast_hot_rlow (ff, 1.98 V, 125 C, resistors and capacitors low), every bench runs at every crossing, and a miss in the CACE grid is treated as a missed crossing (mended and added as a corner, or listed as pending).
     - Not built yet. The DDCC configuration and benches (issue 7 part 2) and the crossing runs (issue 10 parts 1 and 2). Listed in signoff/pending under ddcc:spec:supply_current and ddcc:spec:startup.
   * - S2
     - A common-source pair_cc joins the two sources that a degenerated input pair keeps apart, shorting its resistor and removing the degeneration that tracking rests on. A test instance with a common source passes LVS, so the conflict would surface only at DDCC assembly.
     - high
     - pair_cc has a split-source form (``source split``), with separate strips for A and B and end dummies on each strip's own source.
     - LVS of pair_cc_split (SA and SB apart, 2 devices and 7 ports matched), run of 2026-12-25. Its area is 91.6 um2 against 57.9 um2 for the common form of the same devices (section 4.2 of the primitive reference).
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
     - Not built yet. LVS of the res_array, mim_array and pnp_array test instances (issues 3 and 4). The rule is written into their rows in signoff/pending.
   * - CR2
     - One pair_cc test instance cannot prove both source forms, and a common-source instance with S on the ring would pass the old dummy form as well.
     - medium
     - One test instance for each form, with S kept on its own pin.
     - Already handled. pair_cc (common, S apart from B) and pair_cc_split (SA, SB) are separate instances with their own LVS, run of 2026-12-25. The planted fault drop_dummy is to go on pair_cc_split (issue 5), as its pending row says.
   * - CR3
     - The one-row split form with nf = 4 gave strips AA, BBBB and AA, so A had both row-end strips, four dummies and more source regions, and B the long inner strip. The systematic offset has one sign in both DDCC pairs, and since the transfer adds them X ends near vY1 - vY2 + vY3 - 2 Vos. No mismatch sample shows it.
     - medium
     - On one row the split form gives every two-finger group a strip of its own (AA, BB, BB, AA). On two rows the second row repeats the first's strips with the devices swapped, which is symmetric.
     - Fixed. tests/run.tcl counts the strips each device owns in every split form (one row with nf 4 and 8, two rows with nf 4, 8 and 12) and requires A and B to match, and it shows that the count tells the old one-row form apart.
   * - CR4
     - The mirror's cascode devices share only their gate, so an interdigitated cascode row can share no diffusion, and every inner strip end lacks its dummy. Drawing dummies per strip for an ABCCBA row of 32/0.35 cascodes lengthens it from 16.7 um to 31.2 um, about 70 um2 the area plan does not carry.
     - medium
     - Each cascode is drawn as one strip with end dummies on its own source, and the strips sit side by side, not interdigitated.
     - Not built yet. LVS, missing_dummies and area of a cascoded mirror test instance with at least two outputs (issue 3). The rule is written into the library:mirror row of signoff/pending.
   * - CR5
     - If the generator checked only the pitch against ring_gap_max, a 0.40 um pitch would give a 0.4045 um corner step, and a fixed 0.06 um corner offset would break licon.7 on a 0.26 um ring.
     - low
     - The corner offset is computed from licon.1 and licon.7 for the ring's width, and the check bounds the corner step, not the pitch. The rule script is to measure straight centre-to-centre distance.
     - Already handled. tests/cases/params.txt accepts a 0.395 um pitch and refuses 0.40 um on a 0.29 um ring, and the test of ring contacts measures every nearest-neighbour distance. pair_cc_p's ring is 0.26 um wide and passed DRC in the run of 2026-12-25.
