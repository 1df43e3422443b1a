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

An n-tap ring with ``fill`` 0 must be at least 0.48 um wide, so that its n-well band meets nwell.1. The 0.26 um least width lets via1 land on the met1 strap.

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

Two matched MOS devices, A and B, in common centroid. Each device has ``nf`` fingers, drawn as two-finger groups that share their drain (S gA D gA S), so every group starts and ends on the source. One row holds the groups in the order ABBA (repeated for larger ``nf``). Two rows hold ABBA over BAAB, the second row being the complement of the first, and for ``nf`` = 4 AB over BA. ``nf`` is therefore a multiple of 4.

In the common-source form one diffusion strip holds each row. In the split-source form A and B never share a diffusion, so their sources (SA, SB) stay apart. This is the form for a source-degenerated pair, whose resistor sits between the two sources. On two rows the diffusion is broken wherever the device changes, so ABBA over BAAB becomes A, BB, A over B, AA, B, and the second row holds the same strips as the first with the devices swapped. On one row every group gets a strip of its own (A, B, B, A), because breaking only at device changes would give A both row-end strips and B the long inner one, a systematic offset that mismatch samples never show.

Every strip ends in ``dummies`` dummy fingers at both ends. A dummy has its drain, source and gate all on the strip's source node, tied on li1 to the outermost source region, so that it draws no current and sign-off drops it as a shorted device. Its body is the ring. The schematic of a pair therefore holds no dummies.

Each source and drain region has a full-width contact column, an li1 strip and a met1 strap. The straps reach horizontal met2 tracks (DA, S or SA and SB, DB), which lie over the diffusion where the width allows. The two fingers of an A group are joined by a poly bar above the row, and those of a B group by one below it. Each bar is contacted at its middle and lifted through li1, mcon, met1 and via1 to a met2 gate track (GA above, GB below). End dummies are barred above the row, beside the A bars. On two rows the second row is drawn mirrored (its A side below), so the rows face each other across their B sides and both rows' B gates land on one GB track between them. The gap between the rows keeps each row's B bars 0.21 um (poly.2) from the other row's A endcaps. met1 jumpers at the row ends join the rows' other tracks (DA and S on the left, DB and GA on the right, or DA, SA and GA against DB and SB in the split form).

3.2 Parameters
--------------

The parameters are listed below, with lengths in um.

==========  =============  ==========================================================  ===========================
name        default        range                                                       meaning
==========  =============  ==========================================================  ===========================
device      nfet_01v8_lvt  nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt           device type
w           1.0            0.42 to 20                                                  width of one finger
l           0.5            0.15 to 20 (0.35 to 20 for pfet_01v8_lvt)                   gate length
nf          4              4 to 64, a multiple of 4                                    fingers of each device
rows        1              1, 2                                                        ABBA, or ABBA over BAAB
dummies     1              0 to 4                                                      dummy fingers at each strip end
source      common         common, split                                               shared or separate sources
ring        1              0, 1                                                        guard ring of the device's type
ring_width  0.29           as guard_ring width                                         ring width
labels      1              0, 1                                                        port labels in the cell
==========  =============  ==========================================================  ===========================

The drain and source tracks fit over the diffusion when a finger is at least 1.09 um wide in the common form (three tracks) or 1.49 um in the split form (four). Narrower fingers are drawn correctly, but their straps run on past the diffusion to reach the tracks, the row grows by the difference, and the straps of the higher tracks (DB, SB) are longer than those of DA, so the two drains carry slightly unequal wiring capacitance.

A PMOS pair with a ring sits in the ring's n-well. Without a ring it gets an n-well 0.18 um beyond its diffusion, and an NMOS pair without a ring has no body contact of its own, so a ring drawn around it by the level above must supply one.

3.3 Ports
---------

The ports are labelled on the top row's tracks and on the ring, and are listed below.

=======  =====  ==================================================
port     layer  net
=======  =====  ==================================================
DA, DB   met2   drains of A and B
GA, GB   met2   gates of A and B
S        met2   shared source (common form)
SA, SB   met2   sources of A and B (split form)
B        met1   body, on the ring (only with ``ring`` 1)
=======  =====  ==================================================

4 Test instances and area
=========================

4.1 Test instances
------------------

Each primitive has a test instance, built by its script in cells/ and committed there as a generated .mag with its timestamp pinned to 0. The test instances are listed below.

==============  ===================================================================================
cell            contents
==============  ===================================================================================
guard_ring      nfet_01v8 pair (0.84/0.3, 4 fingers each, no ring of its own) in a 0.29 um p-tap ring at 0.36 um pitch, inside a 0.48 um n-tap ring with ``fill`` 0 at 0.40 um pitch
pair_cc         nfet_01v8_lvt, 1.0/0.5, 8 fingers each, two rows (ABBA over BAAB), p-tap ring
pair_cc_p       pfet_01v8_lvt, 2.0/0.5, 4 fingers each, one row (AA BB BB AA), n-well with n-tap ring
pair_cc_split   as pair_cc, with split sources
pair_cc_pmin    pfet_01v8 at least size, 0.42/0.15, 4 fingers each, two rows (AB over BA), split sources, two dummies at each strip end
pair_cc_nwide   nfet_01v8, 4.0/2.0, 8 fingers each, one row, split sources (a strip for every group)
==============  ===================================================================================

The last two carry no part of a block. They are signed off so that the generator's extremes (least size, PMOS on two rows, two dummies, the one-row split form, drain tracks inside a wide diffusion) pass DRC and LVS as well.

4.2 Area against the kit generators
-----------------------------------

The own area is sign-off's CELL.area_um2, the bounding box of the whole GDS with implants, from ``signoff run signoff/primitives.toml`` (the whole run of 2026-12-25 after the mirrored two-row form, SIGNOFF OPEN with only the two layout-rule rows pending). The kit area is the sum of the bounding boxes of the same devices drawn by the kit's Magic device generators, each with its own default guard ring, and was computed in one run by doc/areas.tcl (``make areas``, which writes build/doc/areas.csv). The script also measures the own cells, and tests/areas.tcl holds its pair_cc figure to within 1 % of sign-off's (the run above gave 0.00 %). The figures are listed below.

==============  ===========  ===========  ======
cell            own (um2)    kit (um2)    ratio
==============  ===========  ===========  ======
guard_ring      48.42        22.19        2.18
pair_cc         57.94        47.12        1.23
pair_cc_p       41.23        40.48        1.02
pair_cc_split   91.59        47.12        1.94
pair_cc_pmin    56.93        18.74        3.04
pair_cc_nwide   496.31       238.16       2.08
==============  ===========  ===========  ======

The kit devices are bare. They carry their contacts but no wiring between fingers, sources or devices, while the own cells are wired and labelled on met2. The guard_ring figure compares unlike layouts, because its kit side has no outer n-tap ring. The one-row pair is within 2 % of the kit's two separate devices. The two-row pair costs 23 % more, mostly for the four met1 jumper columns that join the rows (about 1.3 um of width) and for each row's own GA and drain tracks. Before the second row was mirrored onto a shared GB track it took 63.95 um2 (ratio 1.36). The split form costs 58 % more than the common one, because each of its six strips ends in its own dummies and diffusion spacing. At least size the fixed cost of tracks, gate stacks, dummies and ring dominates (pair_cc_pmin, 3.04). The one-row split form gives every group its own strip, so it carries one dummy for each active finger, and with 2 um fingers that doubles the area (pair_cc_nwide, 2.08). A split pair should therefore be drawn on two rows where its shape allows. These costs are the library's main area weaknesses, and the area budget of the DDCC's input pairs must carry the split form's cost.
