Core layout
===========

The cross-coupled core (``bakline_core``) is drawn by ``layout/bakline_core.py``, a klayout.db script that
places the kit's PCells one at a time and draws its own routing on Metal1 to Metal5 and TopMetal1. It
draws exactly the schematic ``design/bakline_core.sp``.

.. image:: bakline_core.png

Drawing
-------

Each pair is one row in which every device is split into two equal halves, placed as dummy, A, B, B, A,
dummy and mirrored about the centre line. LVS merges the halves again and drops the dummies, whose gate,
source and drain are tied to the rail of their row.

============  =================================  ==============================
Row           A                                  B
============  =================================  ==============================
PMOS (top)    XMP1, 2 x 28 um, 14 fingers each   XMP2, 2 x 28 um, 14 fingers each
NMOS          XMN1, 2 x 18 um, 9 fingers each    XMN2, 2 x 18 um, 9 fingers each
============  =================================  ==============================

The PMOS row sits in one NWell with an ntap1 bar under it, which carries vdd to the sources. The NMOS row
is flipped, so that its gates face the MIMs and its sources reach the tail rail above it. A ring of
ptap1 bars holds the substrate at vss around the NMOS row, and the NMOS dummies are tied to the ring.

The drains of each row are taken up to two Metal3 buses over the fingers, and the gates to two Metal2 buses
beside the row. Each tank node has one Metal4 trunk (xp left of centre, xn right) that lands on its PMOS
drain bus, its PMOS gate bus and its NMOS drain bus, and ends on the top plate of its coupling MIM. The
MIMs sit below the NMOS ring, XCC2 (xp over gn) on the left and XCC1 (xn over gp) on the right, with
their bottom plates taken up to the NMOS gate buses on Metal5. The bias resistors XRB2 and XRB1 stand
outside the MIMs, with ngate joining their lower heads on Metal1.

Ports
-----

=======  ======  ===================================
Port     Layer   Place
=======  ======  ===================================
vdd      Metal1  ntap1 bar under the PMOS row
vss      Metal1  lower bar of the ptap1 ring
tail     Metal1  rail over the NMOS sources
ngate    Metal1  bar under the MIMs
xp, xn   Metal4  tank trunks between the rows
gp, gn   Metal2  outer ends of the NMOS gate buses
=======  ======  ===================================

Results
-------

These figures are from the run of ``signoff run signoff/bakline_core.toml`` on the committed script
(build/signoff/bakline_core, signoff 1.6c).

=====================================  ===================================================
Check                                  Result
=====================================  ===================================================
DRC (kit deck)                         pass, no violation
LVS                                    pass, 8 devices and 8 ports match
``layout/rules.py``                    pass (LU.b farthest N+ 2.65 um from a tie)
Extracted wiring, whole cell           80.0 fF
Extracted wiring on xp                 30.5 fF
Extracted wiring on xn                 30.7 fF
Planted fault core_gate_to_drain       caught by lvs (xp and xn shorted)
=====================================  ===================================================

The wiring on a tank node is the sum of every extracted capacitor on that net, coupling to xn or xp
included. About 11 fF of it lies inside the devices (Metal1 drain strips against source strips, and
gate poly against the well), and the rest in the buses that span the rows. Each node is over the 20 fF
planned, so the buses must be shortened before the bank is placed against the core.

The loop gain at 5.2 GHz (``core_gain``, the extracted core on the schematic tail mirror) is:

=========  =========
Corner     loop_gain
=========  =========
tt         2.244
ss_cold    2.048
ss_hot     1.764
ff_cold    2.551
=========  =========

Every corner is above the 1.6 required, but signoff judges the row core_loop_gain on the schematic
only, because the bench also holds the tail mirror, which has no layout yet. The row stays open in
``signoff/pending`` until the tail mirror is drawn.

Kit deck and wide metal
-----------------------

The kit's KLayout deck does not catch the spacing rules for wide metal (M1.e, M1.f, Mn.e, Mn.f). Its
rule files compare each metal with its own wide part with shielding on, so a wide shape next to another
shape is never measured. ``layout/rules.py`` measures these rules and LU.b on the drawn GDS. The two
coupling MIMs, for example, have Metal5 bottom plates wider than 10 um over more than 10 um, so they
must be at least 0.6 um apart, and they are drawn 1.0 um apart.

Rebuilding
----------

You draw the core and check it with::

    make gds      # build/gds/bakline_core.gds
    make rules    # layout/rules.py on every drawn GDS
    make plot     # doc/bakline_core.png, drawn by layout/plot.py
    signoff run signoff/bakline_core.toml

``make gds`` sets KLAYOUT_PATH to the kit's klayout folder, and the script stops with an error when a
PCell cannot be made. The GDS is never committed. ``make test`` draws the core and runs the rules
before the sign-off of every configuration.

Bank layout
===========

The band bank (``bakline_bank``) is drawn by ``layout/bakline_bank.py`` in the same way as the core. It
draws exactly the schematic ``design/bakline_bank.sp``, whose plate wiring now comes from extraction.

.. image:: bakline_bank.png

Placement
---------

Each tank node has one column of seven tracking units, xp on the left and xn on the right, and the xn
half is the mirror image of the xp half about the centre line. From the outside in, a unit row holds
the unit MIM, its switch (ten 2 um fingers) turned upright with the gate bus toward the MIM, a channel
of branch tracks, and the MOS capacitor. The MIM's bottom plate reaches the switch drains on three
short Metal5 tabs. The rows, from bottom to top, belong to the branches 4, 4, 2, 1, 2, 4, 4, so
every branch is symmetric about the centre row. The fixed MIMs XCF1 and XCF2 sit above the columns,
and one TopMetal1 strip joins each column's top plates to its fixed MIM.

================  ========  =========================================================
Net               Layer     Route
================  ========  =========================================================
xp, xn            TopMet1   strip over the column's top plates
plate, switch     Metal4    branch track in the channel, down to the branch resistor
mos               Metal4    branch track in the channel, between the branch's rows
gate2..gate0      Metal4    centre tracks, with a Metal2 bar across both halves per row
pull, drive       Metal3    lines across both halves under the resistors
================  ========  =========================================================

The plate-pull and switch-gate resistors hang under the ends of their branch tracks, so that a track
lands on its resistor's upper head. The bit inverters and the level reference form a block at the
bottom, an NMOS row above a Metal3 channel and a flipped PMOS row below it. The PMOS of the gate and
pull inverters share one NWell on ``level``, and the others share one on ``vdd``.

Every MOS capacitor is ringed by ptap1 bars, and the rings of each column are joined by a Metal1 spine
that also holds the fixed MIMs' bottom plates and ends on the ptap1 bar over the bottom block's NMOS
row. Each NWell has its own ntap1 bar.

Ports
-----

============================  =========  ==============================================
Port                          Layer      Place
============================  =========  ==============================================
xp, xn                        TopMet1    top plates of the fixed MIMs
vdd, vss, band2..band0        Metal3     left ends of their channel tracks
============================  =========  ==============================================

Results
-------

These figures are from ``signoff run signoff/bakline_bank.toml --only drc,lvs,pex`` (signoff 1.6c) and
``layout/rules.py`` on the committed script, and from ``bank_steps`` on its extracted bank
(``signoff sim signoff/bakline_bank.toml bank_steps``, a run outside the sign-off).

=====================================  ===================================================
Check                                  Result
=====================================  ===================================================
DRC (kit deck)                         pass, no violation
LVS                                    pass
``layout/rules.py``                    pass (LU.b farthest N+ 13.34 um from a tie)
Extracted devices                      308 (each finger is one)
Extracted wiring, whole cell           681.7 fF
Extracted wiring on xp                 15.3 fF
Extracted wiring on xn                 15.3 fF
Wiring on plate_p0, one unit           10.1 fF
Wiring on plate_p1, two units          18.4 fF
Wiring on plate_p2, four units         33.4 fF
=====================================  ===================================================

The wiring on a plate counts every extracted capacitor on that net. Most of it lies inside the switch
(drain strips against source strips and the gate bus) and is the same for every unit. The 1-unit
branch carries the most per unit, because its tracks run from the centre row down to its resistors
alone.

Binary weighting on the extracted bank (``bank_steps``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
1-unit branch step (fF)                51.83    55.09    55.20    48.08
2-unit step over 1-unit step           2.0322   2.0305   2.0309   2.0339
4-unit step over 1-unit step           4.1009   4.0968   4.0977   4.1049
weight_error_pct, extracted            2.521    2.420    2.442    2.623
weight_error_pct, schematic            0.675    0.578    0.569    0.789
=====================================  =======  =======  =======  =======

The schematic row has no plate wiring (the same bench with ``--schematic``). Every corner is under
the 3% limit, but signoff still judges bank_weighting on the schematic, because the bench also holds
``line_q5``, which is never drawn. The row stays open in ``signoff/pending``.

On the extraction the open-branch residue is above the 0.1 of the branch MIM that the band plan
allows, at 0.117 to 0.135 for the 1-unit branch and 0.109 to 0.127 for the 4-unit branch over the
four corners (``bank_branch`` with the extracted bank), against 0.069 to 0.081 on the schematic.
The difference is the plate wiring, most of which lies inside the switch.

You draw the bank with ``make gds`` and picture it with ``make plot``, which renders every drawn
block with ``layout/plot.py``.
