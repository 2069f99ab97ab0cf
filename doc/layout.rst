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

Routing
-------

The tank nodes are routed for the least wiring capacitance. The drains of each half are joined by
a Metal2 collector across the half, low in the fingers and away from the gate bars. The two B
collectors run on as one line across the centre, and so do the two B gate buses of the PMOS row,
which are drawn 0.5 um wide on Metal1.

At each junction of an A half and a B half in the PMOS row, xp and xn cross once. xp rises on
Metal3 from the end of the A collector to the B gate bus, and xn drops on Metal2 from the end of
the A gate bus to the B collector. The B gate bus is therefore the only link between the two A
halves of xp on the PMOS row, and it carries their share of the tank current.

Each tank node has its own Metal4 drops, and no bus spans a whole row:

- xp drops from each PMOS A collector straight onto the NMOS A collector under it, on the shared
  finger column 9.87 um either side of the centre. The left drop goes on down to the top plate of
  XCC2.
- xn drops once, from the joined PMOS B collector to the joined NMOS B collector and on to the top
  plate of XCC1. This drop carries both B halves and is 0.5 um wide. The other wires are 0.3 um.

The widths follow the kit's average current density for Metal2 to Metal5 (2 mA/um) at the steady
tail current, and every landing of a drop on a collector has two or three cuts. A drop ends on
Metal5 beside its MIM and reaches the MIM's TopMetal1 through a short TopMetal1 tab.

The MIMs sit below the NMOS ring, XCC2 (xp over gn) on the left and XCC1 (xn over gp) on the right,
6 um apart to weaken the coupling between their top plates. Their bottom plates are taken up to the
NMOS gate buses on Metal5. The NMOS gates go to two Metal2 buses below the row. The bias
resistors XRB2 and XRB1 stand outside the MIMs, with ngate joining their lower heads on Metal1.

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
(build/signoff/bakline_core, signoff 1.6c), and the wiring is read from its extracted netlist.

=====================================  ===================================================
Check                                  Result
=====================================  ===================================================
DRC (kit deck)                         pass, no violation
LVS                                    pass, 8 devices and 8 ports match
``layout/rules.py``                    pass (LU.b farthest N+ 2.65 um from a tie)
Extracted wiring, whole cell           73.1 fF
Extracted wiring on xp                 25.5 fF
Extracted wiring on xn                 24.6 fF
Planted fault core_gate_to_drain       caught by lvs (xp and xn shorted)
=====================================  ===================================================

The wiring on a tank node is the sum of every extracted capacitor on that net, coupling to xn or xp
included. Both nodes are still over the 20 fF planned, and no routing can bring them under it. A
scratch extraction of the rows alone, with the drains of each finger left unconnected, already gives
17.1 fF to 17.2 fF on each node, and the MIM's top plate with its tab adds 3.1 fF. Most of the
first figure is the PCells' Metal1 drain strips against their source strips (vdd or tail), and the
rest is the gate fingers and bars.

The split below is from a Magic extraction of a copy of the committed GDS with the vias between the
pieces removed and each piece labelled, outside the sign-off. It adds up to slightly more than the
node, because it also counts the capacitance between pieces of the same node.

=========================================  =======  ==========================================
Piece of xp                                fF       Largest share
=========================================  =======  ==========================================
PMOS A halves with their collectors        8.6      vdd 6.9, xn 1.1
PMOS B gate bars, gate bus and rises       6.8      vdd 3.9, xn 1.5, vss 1.3
NMOS A halves with their collectors        6.0      tail 4.5, gp 0.8
XCC2 top plate and its tab                 3.1      vss 1.5, gn 1.2, xn 0.3
Metal4 drops                               2.0      vss 1.0
=========================================  =======  ==========================================

xn splits the same way, with 9.5 fF in the PMOS B halves and their collector, 5.9 fF in the PMOS
A gate bars, 5.7 fF in the NMOS B halves, 3.1 fF in XCC1 and 1.3 fF in its drop. Of the 3.1 fF
between xp and xn, about 1.8 fF lies inside the PMOS halves (drain strips against the other node's
gate fingers) and 0.3 fF between the MIMs' top plates.

The loop gain at 5.2 GHz (``core_gain``, the extracted core on the extracted tail mirror, with
8.14 fF on each gate for the detector of the level loop) is taken from the ``.ci/run`` on a clean
clone of commit 69afac1:

=========  =========
Corner     loop_gain
=========  =========
tt         2.503
ss_cold    2.201
ss_hot     1.926
ff_cold    2.871
=========  =========

Every corner is above the 1.6 required. The bench holds no undrawn cell, so signoff judges the row
on the extraction. The 8.14 fF is the largest input capacitance of the level loop at gp and gn over
the four corners, by .ac at the bench's operating point. With the schematic level loop in its place
the loop gain read 0.3% to 0.5% lower (2.491 at tt, 1.919 at ss_hot), most of it from the loop's
steal at rest, which the stand-in does not have.

Kit deck and wide metal
-----------------------

The kit's KLayout deck does not catch the spacing rules for wide metal (M1.e, M1.f, Mn.e, Mn.f). Its
rule files compare each metal with its own wide part with shielding on, so a wide shape next to another
shape is never measured. ``layout/rules.py`` measures these rules and LU.b on the drawn GDS. The two
coupling MIMs, for example, have Metal5 bottom plates wider than 10 um over more than 10 um, so they
must be at least 0.6 um apart, and they are drawn 4.8 um apart.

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

The fine tune took most of the fixed MIM's place in the node, so the unit was recentred: its MIM is
9.75 um square and its MOS capacitor 21.7 um in seven 3.1 um fingers (``doc/bank.rst``, Tracking).
The unit pitch grew from 11.4 um to 11.7 um, because the larger MIM's Metal5 plate is over 10 um
wide and needs 0.6 um to its neighbour (``layout/rules.py``), and the fixed MIM is 5.5 um long and
sits 1 um above the top unit for the same reason. With that unit, ``signoff run
signoff/bakline_bank.toml`` passes DRC and LVS, and Magic's netlist holds 680.0 fF of wiring in the
whole cell, 14.9 fF on each tank node and 11.4 fF, 20.9 fF and 35.6 fF on the plates of the 1, 2
and 4-unit branches (``make extract`` at the commit of this page). The table below is for the 8.75 um unit, from ``signoff run signoff/bakline_bank.toml``
(signoff 1.6c), ``layout/rules.py`` and Magic's netlist in the ``.ci/run`` on a clean clone of
commit 69afac1.

=====================================  ===================================================
Check                                  Result
=====================================  ===================================================
DRC (kit deck)                         pass, no violation
LVS                                    pass
``layout/rules.py``                    pass (LU.b farthest N+ 13.34 um from a tie)
Extracted devices                      308 in Magic's netlist, 39 after the merge
Extracted wiring, whole cell           686.3 fF
Extracted wiring on xp                 16.9 fF
Extracted wiring on xn                 16.9 fF
Wiring on plate_p0, one unit           10.5 fF
Wiring on plate_p1, two units          19.3 fF
Wiring on plate_p2, four units         34.8 fF
=====================================  ===================================================

The wiring on a plate counts every extracted capacitor on that net. Most of it lies inside the switch
(drain strips against source strips and the gate bus) and is the same for every unit. The 1-unit
branch carries the most per unit, because its tracks run from the centre row down to its resistors
alone.

Binary weighting on the extracted bank (``bank_steps``, the bank alone, in the ``.ci/run`` on a
clean clone of commit 69afac1, with the unit MIM at 8.75 um):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
weight_error_pct, extracted            1.908    1.765    1.755    2.079
=====================================  =======  =======  =======  =======

Every corner is under the 3% limit. The bench holds no cell but the bank, so signoff judges
bank_weighting on the extraction. With the kit's default junction areas on the fingers that Magic
leaves at zero, the unit MIM at 8.46 um and the line on the nodes, the same bench read 2.40% to
2.60%.

On the extraction the open-branch residue is above the 0.1 of the branch MIM that the band plan
allows, at 0.107 to 0.125 for the 1-unit branch and 0.101 to 0.117 for the 4-unit branch over the
four corners (``bank_branch`` with the merged extraction and the 8.75 um unit, ``make
design-benches``), against 0.069 to 0.081 on the schematic of the 8.38 um unit. The difference is
the plate wiring, most of which lies inside the switch.

You draw the bank with ``make gds`` and picture it with ``make plot``, which renders every drawn
block with ``layout/plot.py``.

Tail layout
===========

The tail mirror (``bakline_tail``) is drawn by ``layout/bakline_tail.py`` in the same way as the core and
the bank. It draws exactly the schematic ``design/bakline_tail.sp``. The script takes its layers, ports,
PCell placement and via stacks from ``layout/kit.py``, a small module of drawing helpers that later
scripts can share. The block is 55.2 um wide and 53.0 um tall.

.. image:: bakline_tail.png

Placement
---------

The tail device and the tail diode share one array of two rows, in which every slot is a 2-finger
segment of 6 um fingers with its drain between two sources. Every finger of XMTAIL and XMTD then has
the same surroundings, and the ratio of 10 is set by the count of segments alone. From the left end to
the centre, a row holds a dummy, five XMTAIL segments, one XMTD segment and five more XMTAIL segments.
The right half is the mirror image of the left, so each row holds 20 XMTAIL and 2 XMTD segments and
both devices have their centroid at the centre of the array. XMTAIL has 80 fingers and XMTD 8. The
centre slot of the lower row holds the replica XMREP, and the upper row has a dummy there. Every dummy
has its gate, source and drain on vss.

The fingers are wide because Magic's extraction gives every finger a device of its own, and device
evaluation sets the run time of the macro's transients. The extracted tail mirror holds 142 devices
(106 NMOS, 33 PMOS and 3 resistors), against 324 when the array was drawn in 2 um fingers.

The lower row faces its gates up and the upper row faces them down, so that both rows reach one ctrl
bus between them and each row has a vss rail of its own, under the array and over it. A ptap1 bar
lies under each rail.

The PMOS mirror is one row of 2-finger segments of 12 um fingers at l = 1 um. From the left end to the
centre, it holds a dummy, two XMPT segments, one XMPD segment and two more XMPT segments. The single
XMPM segment stands in the centre, and the right half is the mirror image of the left. This gives XMPT
16 fingers, XMPD 4 and XMPM 2, every device with its centroid at the centre. The row is flipped so that
its sources land on the ntap1 bar that carries vdd, and the feed switch XMPS and the enable inverter's
XMIP stand to its right in the same NWell.

Between the array and the PMOS row, a row of small NMOS devices holds XRPIN, the reference pair XMREF
and XMNP as 1-finger segments placed dummy, A, B, B, A, dummy, then the cascode XMTC, XMEN, XMIN and
XRREP. The 20 um XRSUP lies above XRREP, shifted 0.6 um to the right so that the heads of the two
resistors drop to the channel on separate lines. A ptap1 bar runs over this row, and a channel of twelve
Metal3 tracks runs under it. The row is longer than the array, so XRSUP reaches 3.6 um past the right
end of the ptap1 bar.

Routing
-------

============  ==============  ============================================================
Net           Layer           Route
============  ==============  ============================================================
tail          Metal3, Metal4  1.2 um bus over each row's drains with two cuts on each drain,
                              four 2 um trunks up to a 3 um bar above the array
vss           Metal1          2 um rails under and over the array, 2.5 um posts at both ends
                              of the array, tie bar over the small NMOS row, channel track
ctrl          Metal2, Metal4  1.6 um bus between the rows, a 1.5 um post down the left end,
                              and a Metal4 riser from its foot to the channel
tail_diode    Metal4          one 1 um column over each column of XMTD segments, down to the
                              channel
ngate, reps   Metal4          from the replica's drain and source down to the channel
feed, pbias   Metal2          drain buses across the PMOS row, Metal4 risers to the channel
ngate (PMOS)  Metal2          drain bus of XMPM, Metal4 riser 1 um right of the pbias riser
other nets    Metal3          channel tracks, reached by Metal2 drops from the small devices
============  ==============  ============================================================

The pbias riser starts on the PMOS gate bus and lands on the drain bus of XMPD on its way up, which
closes the diode. The tail node carries up to 4 mA, so each row bus collects 2 mA and each trunk
carries about 1 mA. Each drain passes about 0.1 mA through its two cuts. Each vss rail returns 2 mA,
half of it to each post, and the rails and posts are 2 um to 2.5 um wide.

Ports
-----

=======================  ======  ===========================================
Port                     Layer   Place
=======================  ======  ===========================================
tail                     Metal4  centre of the bar above the array
vss                      Metal1  left post, at the lower rail
ctrl                     Metal2  left post of the ctrl bus
vdd                      Metal1  left end of the ntap1 bar over the PMOS row
iref, nbias, en, ngate   Metal3  left ends of their channel tracks
=======================  ======  ===========================================

Results
-------

These figures are from the run of ``signoff run signoff/bakline_tail.toml`` on the committed script
(build/signoff/bakline_tail, signoff 1.6c). The device count and the wiring figures come from the
extracted layout.

=====================================  ===================================================
Check                                  Result
=====================================  ===================================================
DRC (kit deck)                         pass, no violation
LVS                                    pass, 16 devices and 8 ports match
``layout/rules.py``                    pass (LU.b farthest N+ 7.25 um from a tie)
Extracted devices                      142 (106 NMOS, 33 PMOS, 3 resistors)
Extracted wiring, whole cell           231.2 fF
Extracted wiring on ctrl               48.2 fF
Extracted wiring on tail               75.6 fF
Extracted wiring on ngate              12.7 fF
Extracted wiring on nbias              10.9 fF
=====================================  ===================================================

The wiring on a net is the sum of every extracted capacitor on it, coupling included. Most of the wiring
on tail lies between its row buses and the vss rails and source strips (66.5 fF). The ctrl figure is
above the 30 fF that ``tb/tail_mirror.sp`` assumes for the route to the level loop, though it is small
against the gate of XMTAIL.

The row tail_mirror_error holds the extracted tail mirror alone, at zero steal from the level loop
(``tail_mirror``). In the ``.ci/run`` on a clean clone of commit 69afac1 it reads 0.91% at tt,
1.59% at ss_cold, 2.35% at ss_hot and 0.38% at ff_cold, against 10%. With the schematic level
loop beside it, as before, it read 0.08% to 1.43%, because the loop's steal at rest pulled the tail
down by about 1%. The extraction holds no wire resistance and the bench takes an operating point,
so the extracted and schematic figures agree to the third digit.

Every row of ``signoff/bakline.toml`` simulates the extracted tail mirror. The figures below come from
``signoff sim signoff/bakline.toml osc --corner tt --samples 0``, run once with the schematic tail
mirror, once with the extraction of the 2 um fingers and once with the extraction of the 6 um fingers.
The core and the bank are extracted in all three. The times are the CPU time of the whole command,
taken while other simulations shared the machine, so they compare only roughly.

==========================  ================  =================  =================
Figure                      Schematic tail    2 um fingers       6 um fingers
==========================  ================  =================  =================
freq_ghz                    5.2267            5.2264             5.2264
amplitude_v                 0.5016            0.5025             0.5064
pout_dbm                    -14.47            -14.45             -14.39
startup_ns                  2.574             2.895              2.754
power_mw                    7.432             7.428              7.443
CPU time                    213 s             371 s              286 s
==========================  ================  =================  =================

With the 6 um fingers, start-up takes 0.18 ns longer than with the schematic tail mirror and the
amplitude is 1% higher, while the frequency and the power move by less than 0.2%.

You draw the tail mirror with ``make gds``, check it with ``make rules`` and picture it with
``make plot``.
