Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from ngspice runs on the
schematic unless an entry says otherwise.

Slow start-up after enable
--------------------------

The first core started 14 ns after the en edge at tt, against a limit of 20 ns at every corner.
The enable switches sat between the mirror sources and vss, so the en edge and the falling source
nodes coupled through the large gate-source capacitance of the tail and sink devices and pulled
nbias down by 0.23 V. A 5 kohm filter between the reference and nbias then let it recover with a
time constant of about 7 ns.

The switches were moved to the drain side (between the tail device and the core's tail node, and
between the follower and its sink), so the mirror sources stay at vss. The filter became a 300 ohm
pin resistor. Start-up at tt fell to 3.0 ns.

Too little loop gain at ss_hot
------------------------------

The first sizing (NMOS 20 um, PMOS 40 um, tail 2.5 mA) met the plan's core budget of 150 fF per
node but gave a small-signal loop gain of only 1.17 at ss_hot (``core_ac``). The oscillation grew
with a time constant of 3.2 ns, settled at 0.26 V differential and gave -18 dBm at the weaker
output. The cause is the one that the design review predicted for a loop gain of 3 (R2): on
sg13_lv at 85 C the transconductance per unit of core capacitance is too low for a loop gain of 2
within 150 fF.

The core is now NMOS 36 um, PMOS 56 um and 4.0 mA. A sweep of tail current and widths at ss_hot
showed that the PMOS width gives the most loop gain for its capacitance, and that current alone
helps little. The loop gain is 2.24 at tt, 2.00 at ss_cold and 1.70 at ss_hot, and the worst
start-up with mismatch is 6.0 ns at ss_hot. The core costs 235 fF per node, so the non-MIM share
of the node grew to 31%, which is the cause of the band failure below.

Loop gain misread by the core bench
-----------------------------------

The first ``core_ac`` printed (G_line - Re Y_node) / G_line as the loop gain, which is 2 at the
threshold of oscillation and so read 2.17 where the margin was 1.17. The bench now prints
-Re Y_node / G_line, which is 1 at the threshold.

Band rows at the cap corners
----------------------------

band_above is 7.58% at ff_cold against 8%, and band_step is 3.011% at ss_cold and 3.015% at ss_hot
against 3%. The node at code 4 is 31% non-MIM (core 235 fF, buffers 28 fF, switch residue 20 fF,
wiring 20 fF of 983 fF at tt), so the ±10% MIM corners move the unit step more than the node and
shift r by -3.8% at ff_cold and +2.4% at ss. The small-signal node capacitance from ``core_ac``
puts the band at 8.35% above at ff_cold and 9.15% at ss_cold. The transient compresses the top
codes further, most at ff_cold (to 7.58%), where the amplitude is largest (1.06 V differential,
see attempt 3). The spread of band_above between ss and
ff_cold is 17.5%, and meeting both rows needs it below about 11%.

Attempt 1 (the plan's unit, r = 0.0552 at tt) gave the figures above. Moving the unit alone cannot
meet both rows, because a unit large enough for 8% at ff_cold gives a step near 3.2% at ss.

Attempt 2 lowered the tail to 3.0 mA. The ff_cold amplitude fell from 1.06 V to 0.94 V, but
band_above at ff_cold moved only from 7.58% to 7.61%, and band_step at ss_hot went from 3.015% to
3.023%, so the tail went back to 4.0 mA. Attempt 3 showed that this single point was misleading.

Attempt 3 swept the bench reference, and so the tail and sink currents, at the unit of attempt 1
(``band`` and ``osc`` on the schematic, iref edited in a copy of the testbenches):

============  =================  ==================  ==================  ===================
iref          amplitude, tt      band_above ff_cold  band_step ss_hot    worst other row
============  =================  ==================  ==================  ===================
100 uA        0.88 V, 5.200 GHz  7.58% (1.06 V)      3.015% (0.57 V)     none missed
70 uA         0.77 V, 5.249 GHz  7.77% (0.91 V)      3.040% (0.51 V)     pout -15.9 dBm
50 uA         0.57 V, 5.276 GHz  8.28% (0.70 V)      no start in 30 ns   pout -20.2 dBm
============  =================  ==================  ==================  ===================

The frequency falls as the amplitude grows, by about 4.7% per volt of differential amplitude at tt.
The most likely cause is the large-signal capacitance of the core devices, which rises as they
swing into triode, but no run has yet separated it from the other nonlinear parts of the node.
That capacitance does not follow the MIM, so it widens the non-MIM share at large amplitude and
compresses the band. At the same tail current the amplitude spans 0.57 V at ss_hot (1.08 V,
slow devices) to 1.06 V at ff_cold (1.32 V, fast devices). A lower current moves both
rows the same way and cannot close the window: band_step at ss rises as band_above at ff_cold does.
The rows need the spread of amplitude across corners to shrink. Held near 0.6 V to 0.7 V at every
corner, the figures above give band_above of 8.28% at ff_cold against a 3.015% step at ss_hot, a
ratio that leaves room to centre the unit between both limits.

A mirror from a fixed bench current cannot lower the tail at the fast, high-supply corner. A supply-
dependent tail is ruled out by pushing, because at 38 MHz to 41 MHz per mA (tt) a tail that halves
over the supply range would push the frequency by about 300 MHz/V against 150 MHz/V. The fix in view
is an amplitude control that sets the tail from the tank amplitude, which changes the architecture
and needs a design review before it is built. The tracking unit of the architecture follows only the
MOS capacitance corners, not this amplitude term, so on its own it is not expected to close the
window. Both rows stay in ``signoff/pending`` with their figures from attempt 1.

Core does not start on the Q 1.84 line
--------------------------------------

With the stretch line (Q 1.84) the core stays at 0.4 mV after 40 ns at tt. The ladder gives about
95 ohm differential at 4.36 GHz with 1 pF per node, so the loop gain falls to about 0.75 of what it
needs. The design review expected this (R10). A higher tail setting as a mode is the only fix in
view, and the stretch row stays open.
