=========================================
XREF, the DDCC's bias reference
=========================================

XREF sets every bias current of the DDCC. It is a MOS-only self-cascode reference whose current follows the specific current of its NMOS devices (mu Cox VT squared), so that it holds the inversion level rather than a resistor's value. It takes no resistor and no capacitor. It gives two rails, NB and PB, which the DDCC's mirrors copy with nfet_01v8_lvt and pfet_01v8_lvt devices of W/L 4/4, at about 1.1 uA per copy at tt.

The figures below come from ``make xref`` (benches/xref.tcl with 2 jobs) run on 2026-12-25 at the commit that added the cascode MCB, unless a section names another run. The factor table of section 3 is the one the sizing script reads, from build/xref/factors.tbl, and a unit test holds this datasheet equal to a fresh run.

1 Circuit
=========

A self-cascode pair MR1 and MR2 (gates joined, MR2 stacked on MR1) sets the current. The voltage across MR1, at node X, comes from the weak-inversion pair MR4 and MR3A to MR3H. MR4 runs at four units of current in one 4/2 device and MR3 at one unit in eight 4/2 devices, a current-density ratio of 32, so X is about the thermal voltage times ln 32, with a little more from the pair's moderate inversion (about 100 mV at -40 C to 160 mV at 125 C in the trial runs of section 6). The current through MR1 and MR2 then settles where the self-cascode pair drops exactly that voltage, which fixes its inversion level.

A regular-threshold PMOS mirror (eleven 1/8 units) feeds the branches: one unit into MR3 through the cascode MC3 as the mirror's diode, two units into MR2, four into MR4 and four into the NB rail. Each branch has a pfet_01v8_lvt cascode with its gate at H. MC3 (gate at G) holds the drain of MR3 still, so the supply does not reach the pair, except at -40 C and 1.62 V (below). The NB rail is the diode MNB. MNP copies it, under the cascode MCB, into the diode MPB, which is the PB rail. From 1.62 to 1.98 V at tt and 27 C the NB rail moves by 0.8 % and the PB rail by 1.9 %.

At -40 C and 1.62 V the regular-threshold mirror's gate P sits at 0.28 to 0.32 V, so low that MC3 collapses (1.4 mV across it at sf, 3.4 mV at ss and 3.7 mV at tt). MR3 stays in saturation (0.18 V across it at sf) and the NB feed units keep 0.27 V against a saturation voltage of 0.19 V, but the pair's drain then follows the supply. The largest supply dependence of the factor table, 2.9 % (NB) and 4.2 % (PB) from 1.62 to 1.98 V at sf, -40 C, comes from there. These figures come from an operating-point print of the schematic's netlist at those conditions with the bench runner, a deck that is not in the repository.

The start-up senses the NB rail. A long PMOS device MW pulls node S up, and MSN, a copy of NB, pulls it down once the reference runs. While S is high, MK pulls the mirror's gate P low, which starts every branch. MW's gate is at G, which sits at 0 V in the zero-current state and near 0.9 V once the reference runs, so MW pulls up hard at the start and draws little afterwards. In the zero-current state nothing pulls S down, so the state cannot hold. MW's steady current is part of the supply figures below.

The ports are listed below.

==== ====== ==========================================================
port type   use
==== ====== ==========================================================
VDD  supply 1.62 to 1.98 V
VSS  supply 0 V, the substrate
NB   output NMOS rail, the gate of a 4/4 nfet_01v8_lvt diode at about 1.1 uA
PB   output PMOS rail, the gate of a 4/4 pfet_01v8_lvt diode at about 1.1 uA
==== ====== ==========================================================

The devices are listed below (xschem/ddcc_xref.sch, written by xschem/ddcc_xref.tcl). Widths and lengths are in um. Every device has one finger.

==================== ============== ====== ===== ===========================================
devices              type           W      L     role
==================== ============== ====== ===== ===========================================
MP0                  pfet_01v8      1      8     mirror unit, diode branch through MC3
MPG0, MPG1           pfet_01v8      1      8     mirror units into MR2
MPH0 to MPH3         pfet_01v8      1      8     mirror units into MR4
MPN0 to MPN3         pfet_01v8      1      8     mirror units into the NB rail
MCP, MCG, MCH, MCN   pfet_01v8_lvt  1 to 4 0.5   branch cascodes, gates at H
MR1, MR2             nfet_01v8      0.8    8     self-cascode pair
MR3A to MR3H         nfet_01v8      4      2     weak-inversion pair, wide side
MR4                  nfet_01v8      4      2     weak-inversion pair, diode side
MC3                  nfet_01v8_lvt  8      0.5   cascode on MR3's drain
MNB                  nfet_01v8_lvt  4      4     NB rail diode
MNP                  nfet_01v8_lvt  4      4     copy of NB into the PB rail
MCB                  nfet_01v8_lvt  4      0.5   cascode on MNP, gate at G
MPB                  pfet_01v8_lvt  4      4     PB rail diode
MW                   pfet_01v8      0.42   20    start-up weak pull-up, gate at G
MSN                  nfet_01v8_lvt  2      4     start-up sense, a copy of NB
MK                   nfet_01v8_lvt  0.42   1     start-up kick on the mirror's gate
==================== ============== ====== ===== ===========================================

Regular-threshold devices take the matching roles because they match better in this kit's models. Forty mismatch samples of single diodes in weak inversion at tt gave a sigma of the gate voltage of 0.85 mV for a 4/4 nfet_01v8 against 1.20 mV for a 4/4 nfet_01v8_lvt, and 1.52 mV for a 4/4 pfet_01v8 against 2.22 mV for a 4/4 pfet_01v8_lvt. These probes ran from a trial deck that is not in the repository.

2 Benches
=========

Two xschem testbenches under benches/ are netlisted by make into ngspice decks, which benches/xref.tcl runs at each condition with the kit's models of that process (the combined library, as sign-off loads it).

- xref_dc prints the rail currents per 4/4 unit, measured with copies ten units wide into 0.6 V (NMOS) and 1.0 V (PMOS) so that the copies' own mismatch stays small, and the reference's own supply current. Two more instances start a 300 us transient under a static supply, one with every inner node at 0 V and one with every inner node at VDD, and their NB currents at its end are printed too.
- xref_ramp ramps VDD from 0 V in 1 us and in 1 ms, from a start with every node at 0 V, and prints the time after the end of the ramp until the NB copy stays within 1 % of a static instance's, and the final ratio.

The mismatch runs are the dc bench at tt with seeds 1 to 30.

3 Factor table and supply current
=================================

The table below gives the NB and PB rail currents against tt at 27 C and 1.8 V, and the reference's own supply current in uA with its start-up, at every condition.

+----------------+---------+------+------+-------+-------+-------+
| condition      | process | temp | vdd  | NB    | PB    | uA    |
+================+=========+======+======+=======+=======+=======+
| tt_27_1v80     | tt      |   27 | 1.80 | 1.000 | 1.000 |  4.14 |
+----------------+---------+------+------+-------+-------+-------+
| tt_27_1v62     | tt      |   27 | 1.62 | 0.992 | 0.987 |  4.10 |
+----------------+---------+------+------+-------+-------+-------+
| tt_27_1v98     | tt      |   27 | 1.98 | 1.001 | 1.005 |  4.16 |
+----------------+---------+------+------+-------+-------+-------+
| tt_m40_1v62    | tt      |  -40 | 1.62 | 0.939 | 0.918 |  3.87 |
+----------------+---------+------+------+-------+-------+-------+
| tt_m40_1v98    | tt      |  -40 | 1.98 | 0.953 | 0.943 |  3.94 |
+----------------+---------+------+------+-------+-------+-------+
| tt_125_1v62    | tt      |  125 | 1.62 | 1.103 | 1.116 |  4.57 |
+----------------+---------+------+------+-------+-------+-------+
| tt_125_1v98    | tt      |  125 | 1.98 | 1.109 | 1.133 |  4.63 |
+----------------+---------+------+------+-------+-------+-------+
| ss_m40_1v62    | ss      |  -40 | 1.62 | 0.873 | 0.851 |  3.56 |
+----------------+---------+------+------+-------+-------+-------+
| ss_m40_1v98    | ss      |  -40 | 1.98 | 0.889 | 0.878 |  3.64 |
+----------------+---------+------+------+-------+-------+-------+
| ss_125_1v62    | ss      |  125 | 1.62 | 1.030 | 1.039 |  4.24 |
+----------------+---------+------+------+-------+-------+-------+
| ss_125_1v98    | ss      |  125 | 1.98 | 1.036 | 1.054 |  4.29 |
+----------------+---------+------+------+-------+-------+-------+
| ff_m40_1v62    | ff      |  -40 | 1.62 | 1.004 | 0.987 |  4.18 |
+----------------+---------+------+------+-------+-------+-------+
| ff_m40_1v98    | ff      |  -40 | 1.98 | 1.017 | 1.011 |  4.25 |
+----------------+---------+------+------+-------+-------+-------+
| ff_125_1v62    | ff      |  125 | 1.62 | 1.177 | 1.198 |  4.91 |
+----------------+---------+------+------+-------+-------+-------+
| ff_125_1v98    | ff      |  125 | 1.98 | 1.184 | 1.216 |  4.99 |
+----------------+---------+------+------+-------+-------+-------+
| sf_m40_1v62    | sf      |  -40 | 1.62 | 0.923 | 0.931 |  3.86 |
+----------------+---------+------+------+-------+-------+-------+
| sf_m40_1v98    | sf      |  -40 | 1.98 | 0.949 | 0.970 |  3.98 |
+----------------+---------+------+------+-------+-------+-------+
| sf_125_1v62    | sf      |  125 | 1.62 | 1.102 | 1.136 |  4.61 |
+----------------+---------+------+------+-------+-------+-------+
| sf_125_1v98    | sf      |  125 | 1.98 | 1.112 | 1.158 |  4.68 |
+----------------+---------+------+------+-------+-------+-------+
| fs_m40_1v62    | fs      |  -40 | 1.62 | 0.949 | 0.903 |  3.86 |
+----------------+---------+------+------+-------+-------+-------+
| fs_m40_1v98    | fs      |  -40 | 1.98 | 0.955 | 0.919 |  3.91 |
+----------------+---------+------+------+-------+-------+-------+
| fs_125_1v62    | fs      |  125 | 1.62 | 1.103 | 1.104 |  4.53 |
+----------------+---------+------+------+-------+-------+-------+
| fs_125_1v98    | fs      |  125 | 1.98 | 1.106 | 1.117 |  4.58 |
+----------------+---------+------+------+-------+-------+-------+

The locked corners fall on this grid: tt is tt_27_1v80, slow_hot and slow_hot_rlow are ss_125_1v62, fast_cold is ff_m40_1v98 and fast_hot_low is ff_125_1v62. At tt, 27 C and 1.8 V the NB rail gives 1.116 uA and the PB rail 1.100 uA per 4/4 copy. The largest supply current is 4.99 uA at ff, 125 C, 1.98 V, under the 6 uA that the plan allows the reference with its start-up.

The reference is flatter in temperature than the factors that the DDCC's studies scaled their bias by. The comparison is given below, with the deviation of each rail's factor from the plan's.

=========== ====== ===== ======== ===== ========
condition   plan   NB    NB dev.  PB    PB dev.
=========== ====== ===== ======== ===== ========
ss, 125 C   1.128  1.030 -8.7 %   1.039 -7.9 %
(1.62 V)
ss, 125 C   1.128  1.036 -8.2 %   1.054 -6.6 %
(1.98 V)
ff, 125 C   1.372  1.177 -14.2 %  1.198 -12.7 %
(1.62 V)
ff, 125 C   1.372  1.184 -13.7 %  1.216 -11.4 %
(1.98 V)
ff, -40 C   0.860  1.004 +16.7 %  0.987 +14.7 %
(1.62 V)
ff, -40 C   0.860  1.017 +18.2 %  1.011 +17.6 %
(1.98 V)
=========== ====== ===== ======== ===== ========

Eight of the twelve figures miss the 10 % that the plan asks for, the worst by +18.2 % (NB rail, ff, -40 C, 1.98 V). The current of a specific-current reference goes as mu T squared, and with the kit's regular-threshold NMOS mobility that gives about T to the power 0.45 over the range, so the reference moves 1.18 times from -40 C to 125 C at ff where the plan's factors move 1.60 times. The trial with lvt devices and a density ratio of 8 (section 6) followed the plan's factors more closely, at a sigma of 15.7 %. For the DDCC the flatter reference draws less at the most-drawing condition and gives 8 to 9 % less bias at slow_hot than the studies assumed, which the sizing script must carry. This miss stays in signoff/pending.

4 Start-up and operating point
==============================

Every start from a supply ramp reached the static current, at every process and temperature end at 1.62 V. The times after the end of each ramp until the NB copy stayed within 1 % are given below, in us. A zero means that the rail was within 1 % before the ramp ended.

=========== ======= ===== =========
process     temp    1 us  1 ms
=========== ======= ===== =========
tt          -40 C   2.54  0
tt          125 C   1.95  0
ss          -40 C   2.86  0
ss          125 C   2.14  0
ff          -40 C   2.30  0
ff          125 C   1.76  0
sf          -40 C   2.85  0
sf          125 C   1.97  0
fs          -40 C   2.29  0
fs          125 C   1.89  0
=========== ======= ===== =========

The slowest start is 2.86 us after a 1 us ramp at ss, -40 C. The DDCC's start-up row allows 10 us for the whole block.

Both starts of the dc bench, with every inner node at 0 V and at VDD under a static supply and run for 300 us, reached the static current at every condition, and their currents at the end agreed with the operating point in every printed digit. An operating point with node sets, which this bench used at first, could not show the zero-current state, because gmin stepping leaves the node sets behind: with MK removed it still gave one state. With the transient starts and MK removed, the start from 0 V stays at 2.9e-6 of the static current at tt and 3.8e-8 at ss, -40 C, 1.62 V, while at ff, 125 C, 1.98 V leakage starts the reference without MK.

5 Mismatch
==========

Over 30 mismatch samples at tt (seeds 1 to 30) the NB rail had a sigma of 3.64 % (1.036 to 1.219 uA) and the PB rail 4.33 % (1.019 to 1.207 uA). The supply current had a sigma of 3.86 %. Both rails meet the plan's figure of about 5 %. A sigma from 30 samples has a relative standard error of about 13 %, so the PB rail's true sigma may lie anywhere from about 3.8 to 4.9 %. The PB rail carries the mismatch of MNP and MPB on top of NB's.

The sensitivity of the NB current to an offset in the gate of the wide side of the pair is 1.6 % per mV at tt (2.2 % per mV at -40 C), against about 3 % per mV in the reference study, because X is about 120 mV instead of 69 mV and the self-cascode pair runs deeper in strong inversion. These sensitivities come from the trial decks of section 6.

The gate area is 249.1 um2. The mirror takes 93.5 um2 with its cascodes, the weak-inversion pair 72 um2, the rails 50 um2, the start-up 16.8 um2 and the self-cascode pair with MC3 16.8 um2. The plan gives 250 um2 to the reference and the DDCC's bias stacks together, so 0.9 um2 is left for the bias stacks, which the DDCC's sizing has not drawn yet. This stays in signoff/pending.

6 Design attempts
=================

Each attempt below was run at nine conditions and over 30 mismatch samples at tt from a trial deck written for this study. The trial decks are not in the repository, and their NB rail was read through the same ten-unit copy as the bench's. They leave out the junction areas that the schematic's netlist gives each device, and on this design their sigmas read about 0.2 points higher than the bench's. The gate areas are summed over each trial netlist by the same procedure as the datasheet's, without the probe copies. The first three trials still had a start-up sense device of 16/4 (64 um2), later cut to 2/4.

=============================================== ======== ======== ========= ==========================
attempt                                         NB sigma PB sigma gate area result
=============================================== ======== ======== ========= ==========================
lvt devices, density ratio 8, no cascodes       15.7 %   15.0 %   319.6     follows the plan's factors; supply moves 10 to 20 %
PMOS pair in its own n-well (body at source)    17.2 %   18.0 %   319.6     more voltage across the pair, but pfet_01v8_lvt matches worse
regular-threshold pair and self-cascode pair,   3.6 %    5.7 %    509.6     meets the NB sigma, far over the area
density ratio 32, mirror 2/8
as above with a 1/8 mirror and a smaller pair   4.4 %    5.0 %    269.4     first built (the bench gave 4.15 and 4.81 %)
same with a 1/6 mirror and six MR3 devices      5.9 %    6.5 %    231.4     over the sigma
same with a 1/8 mirror and six MR3 devices      5.4 %    6.1 %    253.4     over the sigma
first built with a 2/4 NB diode fed by 2 units  4.8 %    5.3 %    243.4     PB rail over the sigma
first built with one pull-up gated at G,        3.6 %    4.3 %    249.1     this design, from the bench
cascodes of L 0.5 and a cascode on MNP
=============================================== ======== ======== ========= ==========================

Putting the cascodes' gates at H rather than G took the supply dependence from up to 20 % to about 1 % at tt. A cascode on MR3's drain was needed, because without it the pair's drain followed the mirror's gate and the supply.
