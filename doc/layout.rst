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
