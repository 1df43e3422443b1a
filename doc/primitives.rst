=====================
DROVA primitives
=====================

1 Conventions
=============

Every primitive is drawn by a Tcl generator in lib/, inside the namespace ``drova``, and runs in Magic with the sky130A technology loaded (``package require drova``). A generator paints diffusion, poly, contacts, li1, metal, wells and tap implants itself and instances no kit cell. Coordinates are in um on the 5 nm grid, and a primitive's boundary has its lower-left corner at the origin. Geometry is computed in integer nm, so every edge lands on the grid.

Each primitive NAME has the procedures listed below.

================  ==========================================================
procedure         action
================  ==========================================================
NAME_defaults     returns the parameter dictionary
NAME_check        validates and snaps a dictionary, fails on a value out of range
NAME_shapes       returns the boxes and labels without painting, for composition
NAME_draw         paints into the edit cell and returns the port boxes
NAME              chains NAME_check and NAME_draw
================  ==========================================================

Rule values come from lib/rules.tcl, which names the kit rule behind each one. The one project value there is ``ring_gap_max``, the largest centre distance between neighbouring guard-ring contacts.

2 guard_ring
============

2.1 Description
---------------

A closed rectangular tap ring around an inner box. A p-tap ring sits in the substrate and an n-tap ring in an n-well, which covers the inner box as well unless ``fill`` is 0. The tap, li1 and (by default) met1 are each the full ring width, and licon and mcon are stacked at every contact. The ring is contacted at exactly ``pitch`` along each side. The inner box is grown until each side's run of contacts is a whole number of pitches, so the ring may be up to one pitch larger than asked. A contact needs 0.12 um of tap beyond it along the ring (licon.7), so in a ring narrower than 0.41 um the corner contacts sit off the corner and the step round each corner is slightly longer than the pitch. The check refuses a pitch whose corner step would pass ``ring_gap_max`` (0.40 um).

2.2 Parameters
--------------

The parameters are listed below, with lengths in um.

=======  ============  ==================================================  =================================
name     default       range                                               meaning
=======  ============  ==================================================  =================================
inner    {0 0 2 2}     x0 y0 x1 y1, at least 0.27 across                   inner edge of the tap
type     p             p, n                                                p-tap or n-tap
width    0.29          0.26 to 5.0, a multiple of 0.01                     tap, li1 and met1 width
pitch    0.36          0.36 up to a corner step of 0.40                    contact pitch along the sides
strap    met1          li, met1                                            strap layers above the tap
fill     1             0, 1                                                n-well over the inner box (n-tap)
label    (none)        any net name                                        label put on the ring's bottom side
=======  ============  ==================================================  =================================

An n-tap ring with ``fill`` 0 must be at least 0.48 um wide, so that its n-well band meets nwell.1. The 0.26 um least width lets via1 land on the met1 strap. A primitive drawn with its ring keeps the met1 inside 0.14 um from the ring's strap, or 0.28 um where the strap or an inner met1 box is wider than 3 um in both directions (m1.3b, design review MR1).

2.3 Ports
---------

The ring has one port, which is listed below.

======  ======================  ==================================
port    layer                   net
======  ======================  ==================================
ring    met1 (li1 if strap li)  body of the enclosed devices
======  ======================  ==================================

3 pair_cc
=========

3.1 Description
---------------

Two matched MOS devices, A and B, in common centroid. Each device has ``nf`` fingers, drawn as two-finger groups that share their drain (S gA D gA S), so every group starts and ends on the source and ``nf`` is a multiple of 4. The group order on each row is listed below, one letter for each group.

=================  ===========================  ===============================================
form               order                        example
=================  ===========================  ===============================================
one row            ABBA BAAB repeated           nf 8: ABBABAAB
one row, nf 4k     ABBA repeated                nf 4: ABBA, nf 12: ABBAABBAABBA
two rows           ABBA over its complement     nf 8: ABBA over BAAB, nf 4: AB over BA
split source       two rows, each letter nf/8   nf 16: AABBBBAA over BBAAAABB
=================  ===========================  ===============================================

ABBA BAAB cancels linear and quadratic gradients along the row, and the row reads the same when it is turned by 180 degrees with A and B exchanged. Two rows have the same property where the first row reads the same backwards (ABBA). With the wiring of section 3.3 the whole layout then turns onto itself, and A and B see exactly the same wiring. One exception remains on one row with w an odd multiple of 5 nm: the ring's sides lie on the grid and the row's centre line does not, so the ring stands 5 nm nearer one side of the row (a listed miss of tests/run.tcl). Where nf is not a multiple of 8 the common-source forms fall back to ABBA on one row or AB-type rows on two, whose A and B groups sit differently against the row ends and the ring, so their nets differ by up to a few percent (section 3.5).

In the common-source form one diffusion strip holds each row. In the split-source form A and B never share a diffusion, so their sources (SA, SB) stay apart. This is the form for a source-degenerated pair, whose resistor sits between the two sources. The diffusion is broken wherever the device changes, so every letter of the order costs a strip with its own dummies. The split form therefore grows each letter to nf/8 groups, which gives three strips on each of its two rows (A, BB, A over B, AA, B in units of nf/8 groups) at any size, and A and B own the same strip lengths. The split form is drawn on two rows with nf a multiple of 8 only. On one row it needs six strips, which cost over 4 times the gate area for short or narrow fingers, and with nf of 4 or 12 its rows cannot turn onto each other, which left the sources' couplings to the ring 6.5 % apart (design review WR2).

Every strip ends in ``dummies`` dummy fingers at both ends. A dummy has its drain, source and gate all on the strip's source node, tied on li1 to the outermost source region, so that it draws no current and sign-off drops it as a shorted device. Its body is the ring. The dummy is barred on the side of the row away from the neighbouring group's bar, so that no dummy bar runs along a gate bar. The schematic of a pair therefore holds no dummies.

3.2 Rows
--------

lib/mos_row.tcl draws one row of MOS fingers for pair_cc and for the generators that follow. A row is a list of strips, each with its source net and its groups, and each group names its drain net, its gate net and the side (top or bottom) on which its two fingers are barred. The helper places the strips from left to right, draws the fingers, the source and drain columns with their straps and vias, the gate bars with their stacks, the end dummies and their ties, and the met2 tracks across the row. ``mos_stack_pitch`` gives the least rise at which one row clears another on every layer, which pair_cc takes for its second, identical row and mirror for its cascode row.

Every source and drain of a ringed pair or mirror must lie within 15 um of a tap contact of the ring's type (LU.2 for NMOS, LU.3 for PMOS). Magic's full rules grow every tap contact by a square of 14.915 um, so the distance is measured from the contact's centre along x or y. ``tap_reach`` computes it from the shapes in the same way, with the gates left out because Magic does not count them as diffusion. The generator first draws its rows inside the ring alone. Where the reach comes to 15 um or more, it draws them again with a tap strip between the two rows. This happens where two rows of wide fingers stand between the ring's top and bottom and the rows are long enough that the ring's sides are far from the middle fingers. The strip is a 0.29 um tap of the ring's type with an li1 strap and contacts at the ring's 0.36 um pitch. It runs across the ring's inside and abuts the ring on both sides, and it keeps the spaces of difftap.3, poly.5, licon.14 and li.3 to both rows. In a pair it lies exactly halfway between the rows, so the layout still turns onto itself. A two-row pair with rows long enough that the ring's sides cannot reach their middle needs it from a finger width of about 14.1 um (nfet_01v8 of l 2 um with nf 32 from w 14.195 um), while short rows need none at any width (w 20 um with nf 16 and l 0.5 um reaches 8.70 um). A cascoded mirror needs it by w, wc and the length of its rows together (pfet_01v8_lvt 1:1:1 with fpu 16 and w 20 um needs it from wc 7.215 um). The check in ``mos_close`` refuses a ringed layout whose reach is still 15 um or more. Without a ring no strip is drawn, and the level above, which draws the taps, must keep them within reach. It cannot do so from outside where two long rows of wide fingers leave their middle over 15 um from the cell's edge (pfet_01v8_lvt w 20 um, l 0.5 um, nf 48 on two rows), so such a cell without a ring is out of reach inside any parent (design review LU3, a listed miss of tests/latchup.tcl).

The reach was compared with Magic's full DRC of cells built by the generator. Without the strip, nfet_01v8 pairs of l 2 um, nf 32 on two rows gave 14.935 um at w 14.015 um with no LU.2 error, and 15.115 um at w 14.195 um with 46 LU.2 errors. The reach moves in steps of 0.18 um there, because the ring grows by whole contact pitches. With the strip, both cells, the two failing cases of design review LU1 and 48 random legal sets of two-row pairs and cascoded mirrors (Tcl ``expr srand(20261227)``, 14 of them with a strip, the largest reach 14.82 um) had no error in Magic's full rules. These cells were built in scratch folders and are not test instances.

3.3 Wiring
----------

Each source and drain region has a full-width contact column, an li1 strip and a met1 strap. Every strap in a row spans the same height, centred on the diffusion. The source and drain tracks are centred on the diffusion as well, in the order DB, S, DA from the bottom (DB, SB, SA, DA in the split form), so each drain track lies at the same distance from the centre line. The two fingers of an A group are joined by a poly bar above the row and those of a B group by one below it, and each bar is lifted at its middle through li1, mcon, met1 and via1 to a gate track, GA above the row and GB below it at the same distance. A's wiring is therefore B's reflected about the centre line. Where a finger is too narrow for the tracks (under 1.06 um with three tracks, 1.46 um with four), the straps run past the diffusion by the same length on both sides. Where the tracks leave an odd number of 5 nm grid steps on the finger, the centre line falls between two grid points, so the middle track (of three) is drawn one step taller or the middle gap (of four) one step wider, and the tracks stay symmetric about it. A gate bar of odd length in grid steps, such as a single end dummy's at l 0.505 um, is lifted one half step left of its middle in the left half of a strip and right of it in the right half, so the two row ends mirror each other.

Two rows are drawn the same way up, the first above the second, each with its own tracks, and the tap strip of section 3.2 between them where it is needed. A net may have a track on both sides of a row (a shared gate), and the helper keeps both. met1 jumpers beyond the row ends join the rows' tracks. The A nets take the left end and the B nets the right end, in the same order outwards (DA, S, GA against DB, S, GB, or DA, SA, GA against DB, SB, GB), so each A jumper crosses and neighbours what its B partner does.

3.4 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =============  ==========================================================  ===========================
name        default        range                                                       meaning
==========  =============  ==========================================================  ===========================
device      nfet_01v8_lvt  nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt           device type
w           1.0            0.42 to 20                                                  width of one finger
l           0.5            0.15 to 20 (0.35 to 20 for pfet_01v8_lvt)                   gate length
nf          4              4 to 64, a multiple of 4 (of 8 with split sources)          fingers of each device
rows        1              1, 2 (2 with split sources)                                 one row or two
dummies     1              1 to 4                                                      dummy fingers at each strip end
source      common         common, split                                               shared or separate sources
ring        1              0, 1                                                        guard ring of the device's type
ring_width  0.29           as guard_ring width                                         ring width
labels      1              0, 1                                                        port labels in the cell
==========  =============  ==========================================================  ===========================

A PMOS pair with a ring sits in the ring's n-well. Without a ring it gets an n-well 0.18 um beyond its diffusion, and an NMOS pair without a ring has no body contact of its own. A cell drawn with ``ring`` 0 is therefore a part of a ringed block and is never signed off alone. It fails DRC by itself (nwell.4 and LU.3 for PMOS, LU.2 for NMOS) until the level above draws the ring, as the guard_ring test instance does.

3.5 Ports and wiring balance
----------------------------

The ports are labelled on the first row's tracks and on the ring, and are listed below.

=======  =====  ==================================================
port     layer  net
=======  =====  ==================================================
DA, DB   met2   drains of A and B
GA, GB   met2   gates of A and B
S        met2   shared source (common form)
SA, SB   met2   sources of A and B (split form)
B        met1   body, on the ring (only with ``ring`` 1)
=======  =====  ==================================================

rules/balance.tcl reads the extracted netlist of every pair test instance and prints two figures, which two rows of the project's own in signoff/primitives.toml bound. They are listed below.

==================  ============  ==============================================================================
row                 figure        bound
==================  ============  ==============================================================================
net_balance         net_pct       wiring capacitance of DA against DB, GA against GB and SA against SB, within 5 % of the larger
coupling_balance    coupling_pct  every coupling against its image with A and B exchanged (DA-GB against DB-GA), within 5 % or 0.5 fF, whichever is larger
==================  ============  ==============================================================================

coupling_pct is the difference in percent of the larger coupling or of 10 fF, whichever is larger, so one bound of 5 % covers both cases. The capacitance counted is the extracted wiring capacitance. Gate and junction capacitance come from the device models and are equal by construction, because A and B have the same fingers and the same source and drain regions.

The figures from the extracted netlists of ``signoff run signoff/primitives.toml`` are listed below, before the change (at ae255b2) and after it (at d95c91b). pair_cc_pmin had nf 4 before and nf 8 after, pair_cc_nwide nf 8 on one row before and nf 16 on two rows after, and pair_cc_tail is new.

==============  ==================  ==================  ==================  =====================  ==================
cell            DA/DB before        GA/GB before        DA/DB, GA/GB after  worst coupling before  worst coupling after
==============  ==================  ==================  ==================  =====================  ==================
guard_ring      0.11 %              5.30 %              0.09 %, 3.18 %      0.94 %                 0.60 %
pair_cc         8.57 %              37.28 %             0.00 %, 0.00 %      19.16 %                0.00 %
pair_cc_p       11.08 %             9.35 %              0.03 %, 2.21 %      4.84 %                 0.65 %
pair_cc_split   7.98 %              42.08 %             0.00 %, 0.00 %      29.76 %                0.00 %
pair_cc_pmin    18.08 %             56.95 %             0.00 %, 0.00 %      14.65 %                0.00 %
pair_cc_nwide   20.68 %             20.32 %             0.00 %, 0.00 %      60.42 %                0.00 %
pair_cc_tail    (new)               (new)               0.00 %, 0.00 %      (new)                  0.00 %
==============  ==================  ==================  ==================  =====================  ==================

The sources of the split forms moved from 3.05 % (pair_cc_split), 9.35 % (pair_cc_pmin) and 3.09 % (pair_cc_nwide) to 0.00 %. Every form that turns onto itself balances exactly, and tests/run.tcl checks that turn on the drawn shapes of seven such forms. The residues belong to the ABBA rows of guard_ring and pair_cc_p (nf 4 on one row), whose end A bars lie nearer the ring. Extra cells at the extremes of the nf 4 and 12 common forms (w 20 um and l 0.15 um on one and two rows, w 0.42 um with four dummies) stayed within 3.6 % on nets and 0.8 % on couplings in a scratch sign-off run of the generator at fcb41d8, and they are not test instances.

4 mirror
========

4.1 Description
---------------

A MOS current mirror of a reference (device 0) and its copies, sized by a ratio list. Each unit of the list is ``fpu`` fingers, drawn as two-finger groups (S g D g S) on one diffusion strip that every device shares on the source S, with one gate net G. The group order puts half of each device's groups, spread evenly, into the first half of the row, the one device with an odd group count into the middle, and the first half mirrored after it. Every device's centroid therefore lies at the centre of the row, which cancels a linear gradient along it. A quadratic gradient is not cancelled in general. Ties place the reference nearest the middle. Examples are listed below, one digit for each group.

=================  ======  =================
ratio              fpu     order
=================  ======  =================
1:1:1              4       2 1 0 0 1 2
1:2                2       1 0 1
2:1                2       0 1 0
1:1:2              4       2 1 0 2 2 0 1 2
=================  ======  =================

At most one device may have an odd group count, so 1:1:1 needs ``fpu`` 4 and the check refuses it at ``fpu`` 2. The bars alternate above and below the row, so both gate tracks carry G, and a met1 jumper joins them at the left end. The reference's drain track lies next to the source track in the middle of the row, and the copies' tracks alternate below and above them (N1, N0, S, N2 for 1:1:1 with cascodes), so that copies 1 and 2 each have the outermost track beside a gate track. Copies in a 1-D common-centroid row cannot be mirror images of each other (device 2 takes the outer groups of 2 1 0 0 1 2), so their wiring is close but not equal. In the extracted netlist of the mirror test instance N1 couples 2.104 fF to G against 2.138 fF for N2, and D1 and D2 couple 2.042 fF each to GC (``signoff run signoff/primitives.toml`` at 56899c9). No row bounds a mirror's wiring.

With ``cascode`` 1 the cascodes stand on a second row above, with their own ``wc`` and ``lc`` and the finger count of their mirror device. A cascode shares only its gate GC with the others, so each is a strip of its own on its source Ni, with its end dummies on Ni, and the strips sit side by side (design review CR4). The reference's strip is in the middle and the copies' strips alternate right and left of it. The mirror device i drains into Ni, and met1 jumpers join each Ni from the first row to the second (N0, N2 and so on at the left end, N1, N3 and so on at the right, with GC). The narrower row is centred on the wider. Where the two rows would leave a diffusion out of the taps' reach, the tap strip of section 3.2 runs between them.

The reference's diode connection is left to the level above, because it differs between a plain mirror (G to D0), a cascoded one and a regulated cascode, which needs the inner node Ni. Every node is therefore a port. End dummies take the form of pair_cc (section 3.1), on S in the first row and on Ni in the cascode row.

4.2 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =============  ==========================================================  ===========================
name        default        range                                                       meaning
==========  =============  ==========================================================  ===========================
device      pfet_01v8_lvt  nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt           device type of both rows
w, l        2.0, 1.0       as pair_cc                                                  finger of a mirror device
fpu         4              2 to 32, even                                               fingers of one unit
ratio       {1 1}          2 to 8 entries of 1 to 16, reference first                  units of each device
cascode     0              0, 1                                                        cascode row
wc, lc      2.0, 0.5       as w and l                                                  finger of a cascode
dummies     1              1 to 4                                                      dummy fingers at each strip end
ring        1              0, 1                                                        guard ring of the device's type
ring_width  0.29           as guard_ring width                                         ring width
labels      1              0, 1                                                        port labels in the cell
==========  =============  ==========================================================  ===========================

A row holds at most 256 fingers, and at most one device may have an odd number of groups (ratio times ``fpu`` over 2). A mirror drawn with ``ring`` 0 keeps its n-well (PMOS) but has no body contact, so, as for pair_cc, it fails DRC alone and is signed off only inside its parent.

4.3 Ports
---------

The ports are labelled on met2 at the left end of each net's lowest track, and are listed below.

=========  =====  ==================================================
port       layer  net
=========  =====  ==================================================
S          met2   shared source
G          met2   shared gate of the mirror devices
Di         met2   drain of device i (of its cascode with ``cascode`` 1)
GC         met2   shared gate of the cascodes
Ni         met2   inner node of device i (``cascode`` 1 only)
B          met1   body, on the ring (only with ``ring`` 1)
=========  =====  ==================================================

5 res_array
===========

5.1 Description
---------------

Resistors of res_xhigh_po segments standing side by side, interleaved in common centroid. Resistor i has its ratio entry times ``segments`` segments, placed in the order of section 4.1, so every resistor's centroid lies at the centre of the row. A segment's body is drawn ``l`` less 0.16 um long, because extraction adds 0.16 um, so the extracted and the schematic L are ``l``. Each end carries a 2.16 um poly resistor contact (licon.1c with li.5), and the segments are 0.21 um apart (poly.2), where the kit's generator uses 0.48 um. Segments of 5.73 um stand 0.28 um apart, because their heads become wide met1 once their tracks lengthen them past 3 um (m1.3b, design review MR2).

In series the segments of one resistor are chained in their order along the row, turning at alternate ends, from Pi at the bottom of the first to Ni at the last. In parallel every top head is on Pi and every bottom head on Ni. The joins run on met2 tracks over the heads, each from a net's first head to its last, with Pi carried on to the left end of the row and Ni to the right end. Spans that clear each other share a track, so the test instance needs two tracks on each side. The tracks stay off an mcon window of two rows at the far end of each head, because Magic loses a via1 painted over mcon there (the first build of the test instance left every head open in LVS). Four tracks fit on a head before its window, and further ones continue beyond the head on longer met1.

A dummy segment closes each end of the row (``dummies`` of them). Both its heads are joined on met1 to the p-tap ring, so that all three terminals are on the body net B and sign-off drops it (design review CR1). Without a ring the dummy heads are joined to a closed met1 frame round the row, labelled B, which the level above joins to its ring. Such a cell holds no diffusion, so LU.2 has nothing to judge in it. Five ring-0 arrays (the default set, 5.73 um segments with two dummies, 0.35 um segments in parallel, 1.41 um segments of 10 um and 2.85 um segments of 50 um with three dummies) passed ``signoff run --only drc`` in a scratch project with lib/ at 34f560b, whose res_array is unchanged since 8ba8c5c. A ring-0 array is still a part of a ringed block, which gives its body net B a tap, and none is a test instance.

5.2 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =============  ==========================================================  ===========================
name        default        range                                                       meaning
==========  =============  ==========================================================  ===========================
w           0.69           0.35, 0.69, 1.41, 2.85, 5.73                                segment width, one of the kit's models
l           4.0            0.51 to 100                                                 segment length as extracted
segments    4              1 to 16                                                     segments of one unit
ratio       {1 1}          1 to 8 entries of 1 to 16                                   units of each resistor
connect     series         series, parallel                                            joining of a resistor's segments
dummies     1              1 to 4                                                      dummy segments at each end
ring        1              0, 1                                                        p-tap guard ring
ring_width  0.29           as guard_ring width                                         ring width
labels      1              0, 1                                                        port labels in the cell
==========  =============  ==========================================================  ===========================

The least ``l`` keeps the drawn body 0.35 um long (P+ poly.1a). A row holds at most 128 segments, and at most one resistor may have an odd segment count.

5.3 Ports
---------

The ports are listed below.

=========  =====  ==================================================
port       layer  net
=========  =====  ==================================================
Pi         met2   first terminal of resistor i, at the left end
Ni         met2   second terminal of resistor i, at the right end
B          met1   body and dummies, on the ring (on both bars without a ring)
=========  =====  ==================================================

6 mim_array
===========

6.1 Description
---------------

Capacitors of cap_mim_m3_1 units on a grid, in common centroid. Capacitor i has its ratio entry of units, all of size ``w`` by ``l``, and its units are point-symmetric about the centre of the grid, so every capacitor's centroid lies there. The cells are taken in mirrored pairs from the centre outwards, nearest first and then by angle, and each capacitor's pairs are spread over that order in the way section 4.1 spreads units along a row. The one capacitor with an odd count takes the centre cell, so at most one count may be odd. The grid has ``columns`` columns, or with 0 the most nearly square shape that the total allows, and ``dummies`` closed rings of dummy units surround it.

Each unit is a capm rectangle on a met3 bottom plate 0.14 um larger on every side (capm.3). Units stand 1.48 um apart in a row, which keeps a neighbour's plate 1.34 um from the capm (capm.11 as Magic's rules set it) and the plates 1.2 um apart (capm.2b). Over every unit run met4 tracks in 2k + 1 slots for k capacitors, alternately the rail's and a capacitor's (R, C0, R, C1, ..., R), each the full height of its column. Every capacitor's track therefore has the rail's on both sides, and no capacitor's track neighbours another's. A unit's top-plate contact (mimcc, 0.32 um wide, 0.08 um inside the capm) lies under its own net's track, and a dummy's under the rail's middle track.

The bottom plate has a met3 tab below the capm with a via2 held 0.1 um from it (capm.8). A met2 drop takes it to its net's met3 track in the channel below the row, where the slots repeat in the same order. The channel tracks keep 1.34 um from the capm on both sides. Each slot's met4 tracks end on via3 at a met3 bar above the array, and its channel tracks on via2 at a met2 bar to its left. The rail's bars run on beyond the upper left corner, where no other bar reaches, and are joined there by a via2 at every crossing.

Every dummy has both plates on the rail, so that sign-off drops it as a shorted device (design review CR1). LVS of mim_array and mim_array_tall matches 2 devices each with the 12 and 40 dummy units dropped (``signoff run signoff/primitives.toml``, section 8.2 names the commit). The MiM sits above met3 and carries no guard ring.

A lone capacitor has no ratio to protect, so with one ratio entry ``dummies`` may be 0, and the check refuses 0 for two or more capacitors with a message that names the reason. Its value moves with the capacitance corner (1.778 to 2.231 fF/um2) far more than with its edges. The lone form draws its units at the least capm spacing of 0.84 um (capm.2a) on one met3 bottom plate 0.14 um larger than their bounding box, with a mimcc 0.08 um inside every capm and one met4 sheet over the units' bounding box as the top plate. It has no tracks, bars or rail. The least area for a value is one unit, because every further unit adds its spacing. The DDCC's compensation capacitor CC is about 70 fF (plan section 4.1, which stands where the older issue named about 0.12 pF), so the test instance mim_array_cc is one 5.75 x 5.75 um unit. The kit model gives 69.90 fF for it at tt, 2.0 fF/um2 over 5.725 um squared and 0.19 fF/um over its perimeter, and ``ngspice -b doc/mim_unit.spice`` gives the same 69.90 fF (tests/run.tcl holds both within 0.1 %). Its cell measures 36.36 um2, where one such unit inside a ring of eight dummy units and the bottom-plate channels would take about 1,037 um2 (mim_array_shapes at 8ba8c5c, for a 7.6 um unit). Sign-off's extraction of the test instance names one 5.75 x 5.75 um device, with 3.02 fF of wiring between P0 and N0 in parallel with it, and 0.83 fF from P0 (the top plate) and 1.44 fF from N0 (the bottom plate) to the substrate (``signoff run signoff/primitives.toml`` at 96ac342).

The layout rule script (section 9) counts no missing dummies on a lone capacitor, a MiM group of one net with no other capacitor beside it, and still counts them on every group of two or more capacitors.

Every capacitor has the same tracks in every column and every channel, whatever its count, so each net's wiring capacitance is about the same for every capacitor and does not scale with its units. The figures below come from sign-off's extraction of the test instances, for the generator at 26428e6 (``.ci/run`` in a clean clone, final) and for its first build. In the first build the nets took k + 1 slots in their own order (C0, C1, R) with no rail between the capacitors. That build was signed off with ``signoff run signoff/primitives.toml`` and not committed.

The figures are listed below, in fF.

===============  =====  ========  ========  ================  ================
cell             build  P0 to P1  N0 to N1  P0, P1 to rail    P0 to N0, P1 to N1
===============  =====  ========  ========  ================  ================
mim_array        first  9.08      10.81     10.5, 16.5        1.14, 1.56
mim_array        final  0.16      0.55      33.9, 34.8        0.78, 1.11
mim_array_tall   final  0.24      0.98      143.2, 144.8      3.17, 3.02
===============  =====  ========  ========  ================  ================

The rail's tracks on both sides of every capacitor's track take the coupling between capacitors down by a factor of 57, and raise each top plate's capacitance to the rail two to three times. A ratio that must hold better than the wiring allows needs the rail's capacitance in its budget, or a plate driven at the rail's potential.

The wiring between a capacitor's own plates lies in parallel with it and does not scale with its units either, so it moves a ratio. The kit model gives 34.62 fF for one 4 x 4 um unit at tt, 2.0 fF/um2 over 3.975 um squared (the drawn size less 0.025 um) and 0.19 fF/um over its perimeter, and ``ngspice -b doc/mim_unit.spice`` gives the same 34.62 fF. With the own-plate wiring of the table, mim_array's capacitors are 35.40 fF and 70.35 fF, a ratio of 1.987, 0.63 % below 2 (1.00 % below in the first build). In mim_array_tall, with 41.42 fF units by the same calculation, the two equal capacitors differ by 0.09 %. A ratio of many units against one on small units moves more, because the wiring of the one is that of the many.

6.2 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =======  ==========================================================  ===========================
name        default  range                                                       meaning
==========  =======  ==========================================================  ===========================
w, l        4.0      2.0 to 30.0, the range of the kit's generator                size of one unit's capm
ratio       {1 2}    1 to 8 entries of 1 to 16, at most 64 units                 units of each capacitor
columns     0        0 to 16, a divisor of the total                              columns of the inner grid, 0 for the most nearly square
dummies     1        0 (one capacitor only), 1, 2                                rings of dummy units
rail        B        a plain net name other than Pi, Ni or VSUBS in any case     net of both plates of every dummy
labels      1        0, 1                                                        port labels in the cell
==========  =======  ==========================================================  ===========================

With dummy rings a unit must be wide enough for its 2k + 1 tracks at 0.635 um each (1.905 um for one capacitor, 3.175 um for two, 10.795 um for eight). A lone capacitor has no tracks and no rail, so ``rail`` names nothing in it. The inner grid has at most 16 rows and 16 columns.

6.3 Ports
---------

The ports are listed below.

=========  =====  ==================================================
port       layer  net
=========  =====  ==================================================
Pi         met3   top plate of capacitor i, at the right end of its bar above the array
Ni         met2   bottom plate of capacitor i, at the lower end of its bar left of the array
rail       met3   both plates of every dummy, at the right end of its outermost top bar (named by ``rail``)
=========  =====  ==================================================

A lone capacitor has two ports only: P0 is its met4 sheet and N0 its met3 bottom plate, each labelled over the whole shape, so the level above reaches it from met4 or met3 at any point. The top plate is the first terminal of cap_mim_m3_1 in the schematic, as sign-off's LVS requires.

7 pnp_array
===========

7.1 Description
---------------

Diode-connected pnp_05v5 units in common centroid, placed on a grid with rings of dummy units as in section 6.1. Each unit is a square p+ emitter of 0.68 um or 3.40 um in its own marked n-well, Magic's pnp layer, which is written to the GDS as NWELL with the PNPID marker. Extraction names the device by its emitter area (0.4624 um2 or 11.56 um2), as sky130_fd_pr__pnp_05v5_W0p68L0p68 or _W3p40L3p40. Inside the well a square n-tap base ring, drawn by guard_ring, surrounds the emitter, and the well reaches 0.18 um beyond it. The models describe the kit's fixed cells, whose base tap stands 0.345 um from the emitter in a 0.36 um ring. The own ring is 0.41 um wide, the width at which its corner contacts sit on its centre line, and its gap is the least of at least 0.345 um that closes every side on whole contact pitches: 0.355 um at 0.36 um pitch for the 0.68 um emitter and 0.345 um at 0.375 um pitch for the 3.40 um one.

Units cannot share one well, because Magic extracts one device for each connected marked well. The wells therefore stand 1.27 um apart (nwell.2a), each with its own base ring, and the base rings are joined on met1 to their neighbours along every row and at both ends to a p-tap collector ring round the array. Base and collector are one net, B, so every unit is a diode between its emitter and the substrate, the form that the normaliser of the next release uses in place of the junction diodes of the thesis "DDCC-Based Analog Signal Processing Applications" (section 4.2). The unit pitch is 3.84 um for 0.68 um emitters and 6.54 um for 3.40 um, against 3.72 um and 6.44 um for the kit's fixed cells. Each kit cell carries its own p-tap collector ring, while the array has one p-tap ring round all its units, as the plan asks.

The emitter has a contact array, li1 and met1 over its whole area. Its mcon takes the left part and a via1 the right, because Magic loses a via1 painted over mcon (section 5.1). A met2 stub rises from the via1 to its net's met3 track over the row, where every emitter net has a track, centred on the row in net order. The tracks join at met2 bars to the left of the collector ring. A row of 0.68 um units holds six tracks and a row of 3.40 um units ten, so the check refuses a seventh emitter net on 0.68 um units.

The met1 of a dummy covers the whole inside of its base ring, which ties its emitter to its base and so to the collector ring. All three terminals are on B, and sign-off drops it (design review CR1). LVS of pnp_array and pnp_array_wide matches 2 devices each with the 16 and 12 dummy units dropped (``signoff run signoff/primitives.toml``, section 8.2 names the commit).

Sign-off's extraction gives 5.80 fF between E0 and E1 in pnp_array and 5.45 fF in pnp_array_wide, from the tracks that share each row. No row of the project judges it yet.

7.2 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =======  ==========================================================  ===========================
name        default  range                                                       meaning
==========  =======  ==========================================================  ===========================
emitter     0.68     0.68, 3.40                                                  emitter side, one of the kit's models
ratio       {1 8}    1 to 8 entries of 1 to 16, at most 64 units                 units of each device
columns     0        0 to 16, a divisor of the total                              columns of the inner grid, 0 for the most nearly square
dummies     1        1, 2                                                        rings of dummy units
ring_width  0.29     as guard_ring width                                         collector ring width
labels      1        0, 1                                                        port labels in the cell
==========  =======  ==========================================================  ===========================

At most one device may have an odd count, and at most six devices fit with 0.68 um emitters (section 7.1).

7.3 Ports
---------

The ports are listed below.

=========  =====  ==================================================
port       layer  net
=========  =====  ==================================================
Ei         met2   emitter of device i, at the lower end of its bar left of the ring
B          met1   base and collector, on the ring
=========  =====  ==================================================

8 Test instances and area
=========================

8.1 Test instances
------------------

Each primitive has a test instance, built by its script in cells/ and committed there as a generated .mag with its timestamp pinned to 0. The test instances are listed below.

==============  ===================================================================================
cell            contents
==============  ===================================================================================
guard_ring      nfet_01v8 pair (0.84/0.3, 4 fingers each, no ring of its own) in a 0.29 um p-tap ring at 0.36 um pitch, inside a 0.48 um n-tap ring with ``fill`` 0 at 0.40 um pitch
pair_cc         nfet_01v8_lvt, 1.0/0.5, 8 fingers each, two rows (ABBA over BAAB), p-tap ring
pair_cc_p       pfet_01v8_lvt, 2.0/0.5, 4 fingers each, one row (ABBA), n-well with n-tap ring
pair_cc_split   as pair_cc, with split sources
pair_cc_pmin    pfet_01v8 at least size, 0.42/0.15, 8 fingers each, two rows (ABBA over BAAB), split sources, two dummies at each strip end
pair_cc_nwide   nfet_01v8, 4.0/2.0, 16 fingers each, two rows of split strips in blocks of two groups
pair_cc_tail    nfet_01v8, 2.0/2.0, 8 fingers each, one row (ABBA BAAB), the form of a tail pair
mirror          pfet_01v8_lvt 1:1:1, 2.0/1.0 with 4 fingers each, cascodes 2.0/0.5 with 4 fingers each, n-tap ring, the shape of the DDCC's X, Z+ and Z- copies
mirror_nmin     nfet_01v8 1:2 at least size (0.42/0.15, 2 and 4 fingers), no cascode, two dummies at each end, p-tap ring
res_array       two resistors of four 0.69/4.0 segments each in series, interleaved, one dummy segment at each end, p-tap ring
res_array_min   0.35/0.51 segments, 3 and 6 in parallel (odd count in the middle), two dummy segments at each end
res_array_wide  5.73/2.0 segments, 2 in series against 1, one dummy segment at each end
mim_array       4.0 x 4.0 um units, 1 and 2 in a row of three (2, 1, 2), one ring of 12 dummy units on B
mim_array_tall  3.2 x 6.0 um units (just over the 3.175 um that two capacitors need), 4 and 4 on 4 x 2, two rings of 40 dummy units on a rail named VSS
pair_cc_tall    pfet_01v8_lvt, 20.0/0.5, 48 fingers each, two rows (ABBA over BAAB) with a tap strip between them, n-well with n-tap ring
mirror_tall     pfet_01v8_lvt 1:1:1, 20.0/0.5 with 16 fingers each, cascodes 20.0/0.5 with 16 fingers each, a tap strip between the rows, n-tap ring
mim_array_cc    one 5.75 x 5.75 um unit, no dummies, the DDCC's compensation capacitor CC (about 70 fF)
pnp_array       0.68 um emitters, 1 and 8 on 3 x 3 (1 in the centre), one ring of 16 dummy units, the normaliser's ratio
pnp_array_wide  3.40 um emitters, 2 and 2 on 2 x 2 (each on a diagonal), one ring of 12 dummy units
==============  ===================================================================================

The schematics are LVS references and do not simulate as the layouts do. ngspice drops m= on res_xhigh_po, so the schematic of res_array_min simulates one segment for each resistor, and away from tt the kit's corner models give a device written with nf fingers other currents than the separate fingers that its layout extracts to. Corner simulations therefore run on extracted netlists, or on schematics with every finger and every parallel segment written as its own instance.

pair_cc_pmin, pair_cc_nwide, pair_cc_tall, mirror_nmin, mirror_tall, res_array_min, res_array_wide, mim_array_tall and pnp_array_wide carry no part of a block. They are signed off so that the generators' extremes (least size, PMOS on two rows, two dummies, split strips in blocks, tracks inside a wide diffusion, the widest fingers on long rows with a tap strip, an odd count in the middle of a row, parallel segments, the widest heads, two dummy rings, a renamed rail, narrow MiM units and the large emitter) pass DRC and LVS as well, and the pairs the balance rows.

8.2 Area against the kit generators
-----------------------------------

The own area is sign-off's CELL.area_um2, the bounding box of the whole GDS with implants, from ``signoff run signoff/primitives.toml`` (SIGNOFF OPEN with only the two layout-rule rows pending at the runs named below, SIGNOFF PASS since the layout rule script at 8cbcec1, with the same areas). The kit area is the sum of the bounding boxes of the same devices drawn by the kit's Magic device generators, each with its own default guard ring, computed in one run by doc/areas.tcl (``make areas``, which writes build/doc/areas.csv). A resistor is drawn by the kit as one device of ``nx`` segments. The script also measures the own cells, and tests/areas.tcl holds its pair_cc figure to within 1 % of sign-off's. The pair figures come from both runs at d95c91b, where that comparison gave 0.00 %, the mirror and res_array figures from both runs at 56899c9, the mim_array and pnp_array figures from ``.ci/run`` in a clean clone at 26428e6, and the pair_cc_tall, mirror_tall and mim_array_cc figures from both runs at 34f560b. The last three runs gave the same figures for the cells before them and 0.00 % again. A MiM is drawn by the kit's generator as one device of ``nx`` units, and a PNP as ``nx`` of its fixed cells. They are listed below, with the own area before the balanced wiring (at ae255b2) for comparison.

==============  ===========  ===========  ===========  ======  ============
cell            before       own (um2)    kit (um2)    ratio   device ratio
==============  ===========  ===========  ===========  ======  ============
guard_ring      48.42        48.42        22.19        2.18    24.0
pair_cc         57.94        65.96        47.12        1.40    8.2
pair_cc_p       41.23        41.23        40.48        1.02    5.2
pair_cc_split   91.59        101.68       47.12        2.16    12.7
pair_cc_pmin    56.93        88.01        28.76        3.06    87.3
pair_cc_nwide   496.31       628.01       457.64       1.37    2.5
pair_cc_tail    (new)        177.11       158.64       1.12    2.8
mirror          (new)        169.95       146.57       1.16    4.7
mirror_nmin     (new)        21.96        14.46        1.52    58.1
res_array       (new)        110.19       111.67       0.99    5.0
res_array_min   (new)        59.54        59.77        1.00    37.1
res_array_wide  (new)        256.12       160.14       1.60    7.5
mim_array       (new)        908.99       82.63        11.00   18.9
mim_array_tall  (new)        2804.60      305.15       9.19    18.3
pnp_array       (new)        381.16       135.32       2.82    91.6
pnp_array_wide  (new)        704.44       176.08       4.00    15.2
pair_cc_tall    (new)        1880.73      1757.00      1.07    1.96
mirror_tall     (new)        2054.37      1905.23      1.08    2.14
mim_array_cc    (new)        36.36        46.80        0.78    1.10
==============  ===========  ===========  ===========  ======  ============

The device ratio is the own area over the device area, the sum of w l over every finger or segment (2 nf w l for a pair), of capm over every active MiM unit and of emitter over every active PNP unit. The kit devices are bare. They carry their contacts but no wiring between fingers, sources or devices, while the own cells are wired and labelled on met2. The guard_ring figure compares unlike layouts, because its kit side has no outer n-tap ring, and that cell holds two rings, which is why its device ratio is high. pair_cc_pmin and pair_cc_nwide have twice the fingers they had before, so their two figures are not of the same devices.

The cascoded mirror shares one ring among six devices, where the kit draws six, and so stays within 16 % of the bare kit devices with its dummies, tracks and jumpers. The resistor arrays break even with the kit, because the own segments stand 0.21 um apart against the kit's 0.48 um, which pays for the dummy segments and the tracks over the heads. res_array_wide is the exception, because its two 5.73 um dummy segments add two thirds to the width of its three active ones.

The unit arrays cost most, for two reasons. Their dummy rings hold 12 of mim_array's 15 units, 40 of mim_array_tall's 48 and 16 of pnp_array's 25, where the kit draws the active units only. And every MiM row carries a channel of 5.53 um for its five bottom-plate tracks, 2.68 um of it the 1.34 um that capm.11 keeps on either side, with a 1.48 um gap between units. For the DDCC's compensation capacitor, a single capacitor of few large units keeps the dummy ring's share lowest. The PNP units stand at 3.84 um against the kit cell's 3.72 um, so pnp_array's excess over the kit is its dummy ring.

The tap strip of section 3.2 costs little. doc/areas.tcl draws each strip cell again without its strip and gives the difference of the outer boxes: 15.31 um2 for pair_cc_tall (0.36 um of height over its width, 0.8 % of the cell) and 16.74 um2 for mirror_tall (0.8 %). At 20 um fingers the rows' fixed costs are small against the gates, so both stay within 8 % of the bare kit devices. The lone capacitor mim_array_cc is smaller than the kit's own drawing of the same unit, whose parameters set a bottom-plate surround of 0.2 um against the own 0.14 um and a bottom-plate contact 1.2 um beside the unit, while the own cell's bottom plate is reached on met3 at any point of its edge.

Balanced wiring costs area on two rows. Each row now carries its own GB track, and six jumper columns replace four, so pair_cc grew by 14 % and pair_cc_split by 11 %. The one-row forms kept their area. At least size the fixed cost of tracks, gate stacks, dummies and ring dominates (pair_cc_pmin, 3.06 times the kit's devices).

Before the one-row split form was refused, it was drawn from 300 random legal parameter sets with dummies 1 and w of 1 um or more (tests/run.tcl at fcb41d8, seed 20261225, nf 8 to 64). In six strips it took 1.23 to 4.71 times its gate area, and 3 of the 300 sets exceeded 4 times: w 1.005 um with l 10.645 um (4.54), where four tracks and two gate stacks are three times the finger width, and l of 0.515 um and 0.37 um at nf 8 (4.46 and 4.71), where the contact columns and twelve dummies dominate. The same 300 draws on two rows, computed with pair_cc_shapes of the generator at fcb41d8, took 1.21 to 5.65 times their gate area (median 1.52 against 1.56), and one row was the smaller in 30 of them. The one-row form therefore saved little area and was dropped rather than bounded.

9 Layout rule script
====================

9.1 Description
---------------

Extraction sees neither guard rings nor dummies, so rules/guard_dummy.py checks both on the built GDS. It runs in a Python that has the klayout module (``$PYTHON_EXE``), flattens the top cell and finds every device from the drawn layers alone, because Magic's comment layer does not reach the GDS. The devices it recognises are listed below. Each MOS finger counts as one device, dummies included.

================  ============================================================  ================
device            recognised by                                                 ring needed
================  ============================================================  ================
nfet              poly over diffusion with n+ implant, outside every n-well      p-tap
pfet              poly over diffusion with p+ implant, inside an n-well          n-tap in the same n-well
res_xhigh_po      poly under the poly resistor marker (66/13) and urpm, p+       p-tap
pnp_05v5          n-well under the PNP marker holding one p+ emitter             p-tap (the collector ring)
================  ============================================================  ================

Nets are extracted by KLayout from diffusion, tap and poly through licon, li1, mcon and the metals up to met5. Resistor bodies and gates split what they cross, n-taps join their n-well, p-taps join the substrate, and via3 over capm reaches the top plate only, so a MiM unit's plates are two nets unless the wiring joins them.

A device is guarded when it lies inside a hole of a tap ring of its type and the ring's contacts (licon on the tap, under li1) close a chain round it in which every link between neighbouring contact centres is at most ``ring_gap_max`` (0.40 um, lib/rules.tcl) and lies on the tap. A ring opened anywhere, a contact missing from a 0.36 um pitch, or a ring of the wrong type leaves every device inside it unguarded.

The arrays and the dummy form that the script asks of each are listed below. A row's ends are found by following its gates from one end of the diffusion to the other, and a group's places by the rows and columns of its unit centres.

============  =================================================  ===============================================================
array         what counts as one                                 dummy form checked
============  =================================================  ===============================================================
MOS row       one diffusion with two or more gates               each end gate has both diffusions and its gate on one net
resistor row  segments with current the same way, facing within  each end segment has both heads on one net that is a p-tap's
              ``res_row_gap`` (3.0 um)
MiM group     units within ``unit_group_gap`` (14.0 um),         units of one size on a regular grid, every place filled, every
              holding two or more capacitors                     place on the outer rows and columns a dummy (both plates on
                                                                 one net), every dummy on one rail that is no plate's net
PNP group     units within ``unit_group_gap`` holding an         units on a regular grid, every place filled, every place on the
              active unit                                        outer rows and columns a dummy (emitter on the base's net),
                                                                 every dummy on one net
============  =================================================  ===============================================================

A MOS dummy is judged by the form the generators draw, with its gate on its row's end node (design review P1). A dummy whose gate sits on the rail instead counts as missing, because sign-off keeps it as a device. The distance between two units is the larger of their gaps along x and along y. The 14.0 um grouping distance lies above the widest gap inside one array the generators draw, the 13.09 um channel between the rows of an eight-capacitor MiM array, which tests/guard_dummy.tcl holds against ``mim_array_pitch``. Two separate groups must therefore stand further apart than that in a block, or they are judged as one group, whose pitch then varies or whose places stand empty. The 3.0 um row distance of resistor segments is over ten times the spacing that res_array draws (0.21 or 0.28 um). Two rows closer than that are judged as one, whose facing ends then need no dummies.

The script prints, for each layout, a summary of the devices and arrays it found, one line for each finding with its place in um, and the two figures ``unguarded_devices`` (devices) and ``missing_dummies`` (arrays that lack their form anywhere). It exits 1 with a message on a missing, empty or unreadable file, on a file that does not start with a GDS header (a Magic .mag, which KLayout would read as well), on a layout that holds no device or MiM unit of the library, on a missing or garbled lib/rules.tcl, and on any shape it cannot classify. Such shapes are a diffusion with no gate outside a PNP, poly over tap, a gate with both or neither implant, a poly resistor of another kind, and a layer of a device outside the library (thick oxide, deep n-well, npn and the kit's other device markers).

9.2 Use and results
-------------------

The command lines are listed below.

======================================================================================  ============================================================
command                                                                                 use
======================================================================================  ============================================================
``$PYTHON_EXE rules/guard_dummy.py build/cells/pair_cc.gds``                            one or more layouts
``$PYTHON_EXE rules/guard_dummy.py --cells NETLIST --layout 'build/cells/{cell}.gds'``  each subcircuit of a netlist, as the bench ``rules`` runs it
======================================================================================  ============================================================

The bench ``rules`` of signoff/primitives.toml runs the script on every test instance, and the locked rows unguarded_devices and missing_dummies bound its figures at 0. Every test instance gave 0 and 0 (``signoff run signoff/primitives.toml`` at 8cbcec1, SIGNOFF PASS). The planted faults of that configuration each alter one test instance's cell script, and the same run caught all four. They are listed below.

================  ===============  ==========================================================  =====================================
fault             cell             change                                                      caught by
================  ===============  ==========================================================  =====================================
ring_gap          pair_cc          a 0.3 um cut through the bottom side of the ring            unguarded_devices = 20 (every finger)
drop_dummy        pair_cc_split    the left end dummy of one strip erased with its diffusion   missing_dummies = 1
drop_mim_dummies  mim_array        the capm and contacts of all 12 dummy units erased          missing_dummies = 1
drop_pnp_dummies  pnp_array        everything over the 16 dummy units' wells erased            missing_dummies = 1
================  ===============  ==========================================================  =====================================

tests/guard_dummy.tcl draws its cases in Magic with the generators, alters each drawing and judges the GDS that Magic writes. The expected figures are in tests/cases/guard_dummy/expect.txt. The cases hold a local contact gap of 0.400 um and of 0.405 um, a ring at a uniform pitch of 0.400 um and of 0.405 um, a tap slotted between two contacts, a finger 0.27 um outside its ring, NMOS in an n-tap ring, PMOS in an n-tap ring of another n-well, missing end dummies at either end of a MOS row (poly erased, tie cut, gate on the ring), one missing or untied dummy unit in a MiM and a PNP group, missing end segments at either end of a resistor row, pairs of lone MiM capacitors side by side, one above the other and diagonal, and of active segments, just within and just past the grouping distances, an eight-capacitor mim_array, hand-placed MiM grids with the ring on one rail, with floating dummies and with a column off pitch, units of two sizes, and layouts and inputs that the script must refuse. In the case with a 0.405 um gap, the 10 gates counted from the records of its .mag agree with the script's 10 fingers and 10 unguarded devices. Every case gives its expected figures (86 passed, 0 failed, no listed misses, ``make rules`` at 8cbcec1).
