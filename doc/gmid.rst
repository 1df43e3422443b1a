=====================
DROVA gm/Id tables
=====================

1 Tables
========

The gm/Id tables give the current density, output conductance and gate capacitance of the kit's four 1.8 V MOS devices (nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 and pfet_01v8) against gm/Id, at six channel lengths and nine conditions. They are what the DDCC's sizing script reads. ``make gmid`` netlists the testbench, runs it at every condition, writes one table per device and condition into build/gmid/, and then runs tests/gmid.tcl. The whole target took 17.8 s of wall time on two cores (``make gmid`` at e7c26e6).

Each table holds the columns listed below, one row per length and gm/Id.

=======  ======  ==================================================================
column   unit    meaning
=======  ======  ==================================================================
l        um      drawn channel length
gm_id    1/V     gm/Id, on a grid from 3 to 28 in steps of 0.5
id_w     A/um    drain current per um of width
gds_id   1/V     output conductance over drain current
cgg_w    F/um    gate capacitance per um of width, overlaps included
vgs      V       gate-source voltage, as a magnitude for the PMOS devices
=======  ======  ==================================================================

2 Testbench
===========

benches/gmid.sch holds every device at every length, 24 instances in all, and ``make benches`` netlists it into build/benches/gmid.spice. The lengths are 0.15, 0.5, 1, 2, 4 and 8 um, with 0.35 um in place of 0.15 um for pfet_01v8_lvt, whose least length it is. Each device is 5 um wide in one finger, with its drain at vdd/2 and its body tied to its source. One source sweeps Vgs of every NMOS from 0 to vdd in 5 mV steps, and a voltage-controlled source holds every PMOS gate at vdd less the same voltage, so one DC sweep per condition covers all 24 devices. The deck writes each device's id, gm, gds, cgg, cgso and cgdo as ngspice reports them from the BSIM4 model (wrdata to gmid.dat in the run folder), and benches/gmid.tcl turns them into the tables.

The gate capacitance is the model's intrinsic cgg plus the two overlap capacitances cgso and cgdo. It leaves out the bias-dependent part of the overlap, which is largest at short lengths in strong inversion. At L 1 um and gm/Id 15 it agrees with the capacitance that an AC run measures at the gate within 0.12 % (section 6). At gm/Id 3 and L 1 um or longer it comes to 5.7 to 6.5 fF per um2 of gate, against 8.2 to 8.3 fF/um2 for the models' oxides of 4.15 nm (NMOS) and 4.23 nm (PMOS), as poly depletion and the inversion layer's own capacitance lower it.

The kit's models are binned by finger width, with bin edges at 3, 5 and 7 um, and ngspice takes the 5 to 7 um bin for a 5 um finger. The tables therefore hold for any device drawn with 5 um fingers, whatever their number, which section 6 checks with two fingers. Fingers of other widths fall in other bins, and their values per um differ by several percent.

3 Conditions
============

The tables are made at the MOS points of the five locked corners and at both temperature ends (-40 C and 125 C) at both supply ends (1.62 V and 1.98 V) of the ss and ff processes. slow_hot and slow_hot_rlow differ only in the resistor corner, and slow_hot, fast_cold and fast_hot_low each coincide with one of the ends, so nine distinct points remain. Each is named by its grid name from benches/conditions.tcl, and the locked corners' names lead to the same tables. The conditions are listed below.

=============  =======  ======  ======  ===============================
grid name      process  temp    vdd     locked corner
=============  =======  ======  ======  ===============================
tt_27_1v80     tt       27      1.80    tt
ss_125_1v62    ss       125     1.62    slow_hot, slow_hot_rlow
ff_m40_1v98    ff       -40     1.98    fast_cold
ff_125_1v62    ff       125     1.62    fast_hot_low
ss_m40_1v62    ss       -40     1.62
ss_m40_1v98    ss       -40     1.98
ss_125_1v98    ss       125     1.98
ff_m40_1v62    ff       -40     1.62
ff_125_1v98    ff       125     1.98
=============  =======  ======  ======  ===============================

Every run goes through the bench runner (benches/spice.tcl) with one ngspice thread, seed 1 and no mismatch, two runs at a time.

4 Table files
=============

A table is named DEVICE.CONDITION.tbl after the grid name (for example build/gmid/nfet_01v8_lvt.tt_27_1v80.tbl). It begins with header lines of the form ``# key value``, which are listed below, and continues with one row of six numbers per length and gm/Id, in rising gm/Id within each length.

==========  ====================================================================
key         value
==========  ====================================================================
device      the device's model name without the kit prefix
condition   the grid name
process     tt, ss or ff
temp        temperature in C
vdd         supply in V
vds         drain-source voltage in V (vdd/2)
w           width of the swept device in um
nf          fingers of the swept device
lengths     every length that has rows
generated   the command, script and ngspice version that wrote the table
columns     l gm_id id_w gds_id cgg_w vgs
units       um 1/V A/um 1/V F/um V
==========  ====================================================================

A gm/Id is tabulated only where the sweep reaches it. Each length's rows are taken from the sweep walked down from vdd, where gm/Id rises as Vgs falls, and they end at the first point where gm/Id falls again by more than 0.01 1/V. Where no such point comes, they end at the sweep's start, Vgs 0, or at the grid's top of 28. The low-threshold devices at 125 C still conduct well at Vgs 0, so their top rows lie below the weak-inversion plateau (pfet_01v8_lvt at ff and 125 C ends at 12.5 for L 0.35 um and 17.5 for L 8 um). Between sweep points Vgs, gds/Id and Cgg/W are interpolated linearly in gm/Id and Id/W on a log scale.

5 Reader
========

benches/gmid_tables.tcl holds the writer and the reader in the namespace ``gmid``, and a sizing script sources it. ``gmid::folder`` names the folder of the tables and defaults to build/gmid of the checkout. The procedures for the sizing script are listed below.

=====================================================  ============================================================
procedure                                              result
=====================================================  ============================================================
``gmid::lookup device condition length gm_id column``  one column at one gm/Id, interpolated between the rows
``gmid::least device conditions length gm_id column``  {condition value} with the least value over the conditions
``gmid::most device conditions length gm_id column``   {condition value} with the most value over the conditions
``gmid::read path``                                    a table as a dictionary of header and rows by length
``gmid::table device condition``                       the checked table, read once and then kept
``gmid::forget``                                       drops the kept tables, after gmid::folder is changed
``gmid::condition name``                               the grid point of a corner name or a grid name
``gmid::conditions``                                   the nine grid points, in the order of section 3
``gmid::lengths device``                               the device's six lengths
=====================================================  ============================================================

``lookup`` interpolates like the writer, linearly in gm/Id and on a log scale for id_w. The length must be one of the table's, and ties in ``least`` and ``most`` go to the condition listed first. The reader fails with a message on a missing table, a line that is not six numbers, an Id/W or Cgg/W that is not positive, a header key missing or unknown, a table whose device, condition, process, temperature or supply differs from the one asked for, a listed length without rows, a length not in the table, a gm/Id outside the length's rows and an unknown column, device or condition.

6 Check against an operating point
==================================

tests/gmid.tcl takes the tt entry at L 1 um and gm/Id 15 of every device and biases a single device of benches/gmid_op.spice at the table's Vgs with vds of vdd/2. Each device there is 10 um wide in two fingers of 5 um. An operating point gives gm, Id and gds, and an AC run at 1 MHz gives the gate capacitance from the gate current. Every figure must lie within 2 % of the table. The figures of ``make gmid`` at e7c26e6 are listed below, with the table's value and the operating point's error against it.

===============  ===========  ============  =======  ==============  =======  ============  =======
device           gm/Id of op  Id/W, table   error    gds/Id, table   error    Cgg/W, table  error
===============  ===========  ============  =======  ==============  =======  ============  =======
nfet_01v8_lvt    14.990 1/V   1.6046e-06    +0.22 %  0.16152 1/V     -0.08 %  5.4708e-15    -0.12 %
pfet_01v8_lvt    14.999 1/V   1.3445e-07    +0.07 %  0.26238 1/V     -0.02 %  2.7109e-15    -0.01 %
nfet_01v8        14.991 1/V   1.5303e-06    +0.22 %  0.085508 1/V    -0.08 %  5.7041e-15    -0.11 %
pfet_01v8        14.998 1/V   2.7264e-07    +0.13 %  0.029023 1/V    -0.02 %  4.5816e-15    -0.06 %
===============  ===========  ============  =======  ==============  =======  ============  =======

Id/W is in A/um and Cgg/W in F/um. The gm/Id column is the operating point's, against the 15 asked for, so its largest error is -0.07 %.

7 Sample values
===============

The current density at L 1 um for gm/Id 10 and 20 at three of the locked corners is listed below (``make gmid`` at e7c26e6). A dash marks a gm/Id above the table's top row, which is given in the last column.

==============  ==========  ==============  ==============  =============
device          corner      Id/W at 10      Id/W at 20      top gm/Id
==============  ==========  ==============  ==============  =============
nfet_01v8_lvt   tt          4.66e-06 A/um   4.54e-07 A/um   28.0
nfet_01v8_lvt   slow_hot    3.02e-06 A/um   3.71e-08 A/um   22.5
nfet_01v8_lvt   fast_cold   7.02e-06 A/um   9.50e-07 A/um   28.0
pfet_01v8_lvt   tt          7.43e-07 A/um   8.73e-09 A/um   27.0
pfet_01v8_lvt   slow_hot    4.88e-07 A/um   \-              19.5
pfet_01v8_lvt   fast_cold   1.07e-06 A/um   2.07e-08 A/um   28.0
nfet_01v8       tt          4.48e-06 A/um   3.87e-07 A/um   27.0
nfet_01v8       slow_hot    3.03e-06 A/um   1.34e-09 A/um   20.5
nfet_01v8       fast_cold   6.46e-06 A/um   8.69e-07 A/um   28.0
pfet_01v8       tt          1.17e-06 A/um   3.00e-09 A/um   28.0
pfet_01v8       slow_hot    6.64e-07 A/um   9.94e-10 A/um   22.5
pfet_01v8       fast_cold   1.72e-06 A/um   1.63e-07 A/um   21.0
==============  ==========  ==============  ==============  =============

Near the top row gm/Id barely changes with Vgs, so Id/W falls steeply there (nfet_01v8 at slow_hot).

8 Limits
========

The pfet_01v8 models have a hump in gm/Id in weak inversion, where gm/Id rises again as Vgs grows. Its rows therefore end below the weak-inversion plateau, and the gm/Id above the hump is missing from the table. The affected lengths and the top rows of ``make gmid`` at e7c26e6 are listed below. nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt have no hump at any condition.

====================================  ================  ============
conditions                            lengths           top gm/Id
====================================  ================  ============
tt_27_1v80                            0.15              15.0
tt_27_1v80                            2, 4, 8           17.0 to 17.5
all four at -40 C                     0.15              19.5
all four at -40 C                     0.5 to 8          21.0 to 22.0
all four at 125 C                     0.15              11.5
====================================  ================  ============

``make gmid`` lists every such stop in build/logs/gmid.log. A sizing script that asks for a gm/Id above the top row is refused, so the hump never passes unnoticed.
