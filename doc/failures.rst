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
codes further, most at ff_cold (to 7.58%), because the amplitude there is 1.03 V differential and
the core devices spend more of each cycle in triode. The spread of band_above between ss and
ff_cold is 17.5%, and meeting both rows needs it below about 11%.

Attempt 1 (the plan's unit, r = 0.0552 at tt) gave the figures above. Moving the unit alone cannot
meet both rows, because a unit large enough for 8% at ff_cold gives a step near 3.2% at ss.

Attempt 2 tested whether the large amplitude at ff_cold causes the extra compression. With the tail
at 3.0 mA the ff_cold amplitude fell from 1.06 V to 0.94 V, but band_above at ff_cold moved only
from 7.58% to 7.61%, and band_step at ss_hot went from 3.015% to 3.023%. The amplitude is not the
lever, so the tail went back to 4.0 mA. The compression more likely comes from the harmonic
currents of the core, whose effect on frequency grows with the tank impedance at 3 f0 and so with
the code.

The fix planned in the architecture is a unit that tracks the node (its MIM in series with a MOS
capacitor that carries the node's non-MIM share), which needs its own review. Both rows stay in
``signoff/pending`` with their figures.

Core does not start on the Q 1.84 line
--------------------------------------

With the stretch line (Q 1.84) the core stays at 0.4 mV after 40 ns at tt. The ladder gives about
95 ohm differential at 4.36 GHz with 1 pF per node, so the loop gain falls to about 0.75 of what it
needs. The design review expected this (R10). A higher tail setting as a mode is the only fix in
view, and the stretch row stays open.
