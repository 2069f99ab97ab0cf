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

Amplitude loop
--------------

The revised plan holds the tank amplitude at about 0.40 V with a loop that trims the tail, so that
band_above stops following the amplitude and iref_step_overshoot can be measured. Four loops were
built and run on the schematic, and the fourth is in the product.

Attempt 1 was an integrating loop. A detector pair on the NMOS gate nodes gp and gn, against a
matched pair at their common mode with a 4.2 kohm offset, fed an integrator of 440 fF with a
3.3 kohm zero, which drove a device that stole current from the diode of a 480 um tail (4.0 mA
full). The first integrator, with no zero, killed the oscillation and restarted it about every
8 ns; the zero and a floor on the integrator stopped that. The loop held 0.36 V to 0.42 V at code 4
at every corner (``osc``) and, at tt, gave every band row with band_above at 8.65% (``band``). It
did not settle within the 30 ns of ``band`` at the other corners: the last 5 ns spanned 4.1% at
ss_cold, 2.6% at ss_hot and 3.4% at ff_cold. The amplitude moved 9 mV at ss_hot and 42 mV at
ff_cold for the same 10 mV on the steal gate, so one integrator was either slow at ss or rang at
ff. The step of iref also raised the tail diode's current while the steal stayed, which overshot
at ff_cold. The tail diode and the tail device sat at different V_DS, so tail_mirror_error was 27%
to 43% against 10%.

Attempt 2 dropped the integrator and mirrored the detector's difference current 8 or 16 times as
the steal. At 8 times every corner was flat within 13 ns, but the amplitude held only at 0.55 V to
0.76 V, because the steal needed at hold (115 uA to 145 uA of the 200 uA diode feed) was far beyond
the detector's linear range of about 12.5 uA. At 16 times the envelope squegged at ff_cold. A
cascode on the tail diode, gated from ngate, brought tail_mirror_error to 2.7% to 4.4% at the four
corners but slowed the control node.

Attempt 3 degenerated the detector (1 kohm in each source leg, 100 uA, threshold set by a 4 um to
5 um width ratio) and stole its difference current 4 times. It settled within 30 ns at ff_cold and
ss_hot and gave iref_step overshoots of 0.41% and 14.5%, but held 0.63 V at ff_cold against 0.40 V
at ss_hot, and squegged at ff_cold at 6 and 8 times. The cause lies in the tail, not the detector:
at ss_hot the tail node sits at 0.19 V and the tail is in triode, so the tail limits the amplitude
by itself and the loop's gain there is a fraction of its gain at ff_cold. The tail must keep its
headroom at the held current before one loop gain can serve every corner.

Attempt 4 is the product's loop. The tail diode carries 400 uA at a ratio of 10 with a cascode from
ngate, so its drain sits near the tail node and the ratio holds at ss_hot, and the ctrl pole stays
high at ff_cold where the loop leaves the diode about 60 uA. The degenerated detector of attempt 3
has equal widths, its error current is mirrored as the steal, and a device on nbias bounds the
steal (without it the loop took the whole tail at ff_cold and the oscillation stopped and
restarted). At 48 times the loop rang at ff_cold. At 40 times ``band`` settled at every corner and
met every band row, but the sign-off run then found the push run at ss_cold and 1.32 V still
ringing (3.2% over the last 5 ns) and iref_step at 26.4% at ss_hot. Halving the error diode and the
steal device at the same ratio, to move the error node's pole up, made it squeg (182% and 56% spans
at ss_cold and 1.32 V), so that pole helps the damping. The product mirrors 32 times, which settles
the ss_cold push run (scratch ``signoff sim`` of push and iref_step). Two
budget items are still missed. The held amplitude rises with the steal that each corner and code
needs (0.36 V at ss_hot to 0.54 V at ff_cold at code 4, and -24% to +22% over codes 0 to 7 at
ss_hot, against ±10%), and a slow integrator beside the proportional path wound up on the start-up
overshoot in every form tried. Mirror offsets in the loop leave about 86 uA of steal at zero
amplitude at ss_hot, which is most of the 12.7% to 28.3% of tail_mirror_error against 10%.

Loop revision for the tail mirror and the steal bound
-----------------------------------------------------

tail_mirror_error missed its 10% by 12.7% to 28.3% with the fourth loop. Probing a copy of the
``tail_mirror`` deck at the four corners showed two causes. The error stage left 60 uA to 76 uA of
steal at zero amplitude, and the diode feed itself ran from 344 uA (ss_cold) to 437 uA (ff_cold)
against 400 uA, because the reference copy XMNP and the feed XMPT were 0.3 um long and saw V_DS from
0.37 V to 0.8 V over the supply range. The bias mirrors are now 1 um long (reference and copy 2u/1u,
PMOS 48u/1u), and XMNB takes 1.15 times the reference current out of the error node, so no steal
flows until the detector exceeds the reference by about 7 uA. The row then reads 0.3% to 1.2% at
the four corners (``tail_mirror``). The buffer sinks and the detector's sink moved to the 1 um
reference with it.

Taking the steal bound from a 1 um device at nbias, three times the reference as design review R32
asks, held the ff_cold amplitude at 0.92 V against 0.54 V. That device sat in triode at the steal
that ff_cold needs (159 uA at V_DS 0.13 V), so it degenerated the steal device. The bound is now
a wide 0.3 um device on a low-V_GS diode fed with 25 uA, 20 times that diode (about 500 uA), which
drops 50 mV at the 270 uA that ff_cold needs. Bounds of 12 and 16 times gave 0.79 V and 0.66 V at
ff_cold (scratch ``osc`` runs), so a bound of 0.8 of the feed costs amplitude that the band rows
cannot spare at ff_cold.

The first revision raised the pushing at ss_cold from 107 MHz/V to 163 MHz/V against 150 MHz/V
(``push``). The long PMOS copy made the replica current, and so ngate, independent of the supply,
where the short one had let ngate rise with vdd and cancel part of the pushing. The replica is now
fed 50 uA from the PMOS mirror and about 30 uA to 50 uA through XRSUP from vdd, and pushing at
ss_cold is 120 MHz/V. Lowering the replica current without XRSUP gave 145 MHz/V, and returning XMPM
to 0.3 um made the ss_cold push run ring (16% span over the last 5 ns).

The error node now carries a 500 fF MIM as the loop's dominant pole, and the detector's source legs
are 500 ohm. iref_step gives 2% to 5% overshoot at ss_hot and ff_cold against 17% to 26% before,
and the ss_cold push run at 1.32 V settles. With 500 ohm legs and 250 fF the ff_cold run did not
settle before the step (3.5% span over 5 ns).

The tail's V_DS margin in oscillation at ss_hot is 22 mV, against the 50 mV of the plan
(``headroom``). The tail node sits lower as the held amplitude grows. Three changes were run at
ss_hot: raising the replica resistor from 2.0 kohm to 2.7 kohm (ngate then reaches vdd - 0.17 V at
ss_cold, the most it may) gave 7 mV to 18 mV, a tail of 720 um in place of 480 um gave 10 mV more,
and halving the detector's degeneration gave 22 mV with 0.42 V held at code 4. A lower amplitude
would give the margin back but costs output power at ss_hot.

The revised loop also moved code 4 at tt from 5.199 GHz to 5.227 GHz (``osc``). The fixed MIM went
from l=14.4u to l=14.75u, and code 4 is at 5.2009 GHz again.

With the tail and bank both extracted, ``headroom`` (three 40 ns runs) did not finish within its
10 minutes at any corner. Every transient bench of the macro now states its own time-out, about
three times one run on a loaded machine.

Band unit against the supply
----------------------------

The first tracking unit held its MOS capacitor gates and its open plates on vdd. The unit's step
then rose by about 2% from 1.08 V to 1.32 V, and over the 16 crossings r spread by 1.045, which
left band_above and band_step less than 1.3% of their limits. A plain diode stack from vdd moved
85 mV over the supply and followed the threshold with temperature, which made the ff, 85 C cases
worse. A beta multiplier whose PTAT current flows through a resistor into two diodes now makes the
bank's own level, and r spreads by 1.017.

Open-branch residue with the plate wiring
-----------------------------------------

An estimated plate load of 1.25 fF per unit and the lower plate level raised the 1-unit residue at
ff_cold to 0.119 of the MIM, against 0.1. Two thirds of the switch's share was its gate-drain
overlap. Each switch gate now reaches its drive line through 110 kohm, so it follows the plate at
5.2 GHz, and the plate pulls are 40 kohm rhigh. The residue is 0.073 to 0.092 (``bank_branch``).

MOS capacitor before the switch
-------------------------------

The first placement put the MOS capacitor between the MIM and the plate with its gate on the MIM
side and kept the differential switch. An open branch then kept the capacitor's gate-to-bulk
depletion capacitance, and the residue was 0.19 of the MIM at tt and 0.20 at ff_cold. The
capacitor now sits behind a switch on each side with its gate on the bit's gate line.

Open plates above the device limits
-----------------------------------

With open plates pulled to vdd, a full-tail start-up at ff_cold took an open plate to 1.84 V, so
the switch saw 1.84 V from drain to gate and to bulk against the kit's 1.6 V. The plates are now
pulled to the bank's level, and the plate peaks at 1.33 V in the same transient.

Slow transients on the extracted bank
-------------------------------------

With the extracted bank in place of its schematic, one ``osc`` run at tt took 338 s against about
100 s for the schematic bank, both with the extracted core (``signoff sim`` with ``--samples 0``,
on a shared 8-core machine). The macro rows kept the bank's schematic because of the run time. The
extracted bank also lowered code 4 from 5.1955 GHz to 5.0833 GHz, below the 5.096 GHz of freq_typ.

The ngspice statistics of the first 5 ns (``rusage`` and ``stat`` in a copy of the run deck, the
two decks run one after the other) rule out a stiff node. Both take 4005 time points with no
rejected step and about 2.4 iterations per point, and the time goes into the device load, which
rose from 0.71 ms to 2.56 ms per iteration (8.3 s against 28.7 s in all). Magic extracts every
finger of a multi-finger device as a device of its own, so the bank's 58 transistors became 448,
280 of them the single 1 um fingers of the 14 switches, and the macro's 189 became 579. The 400
extracted capacitors and the 14 floating nets, one under each resistor, cost nothing measurable.
A copy of the extracted netlist with the fingers of each device merged back into one ran the 5 ns
in 13.5 s, against 13.7 s for the schematic run just after it.

The switch now has ten fingers of 2 um instead of twenty of 1 um, so it extracts as 10 devices.
On the schematic this raises the 1-unit on-state Q from 14.7 to 15.5 at tt and leaves the residue
at 0.075 (``bank_branch``). On the extraction, with fewer drain strips, the wiring on each unit's
plate falls from 11.0 fF to 10.1 fF, the 1-unit residue from 0.131 to 0.125 and the on-state Q
rises from 14.4 to 15.2 at tt. The fingers of the MOS capacitor and of the mirror stay as they
are, because their widths are set by the card's edge terms and by matching. The default card has
no gate resistance, so the longer poly fingers were not simulated on the RF card. Little RF current
flows in them, because the switch gate sits behind 110 kohm and follows the plate. The bank extracts as
308 devices and the macro as 439, and an ``osc`` run at tt takes 246 s against 109 s for the
schematic bank, run side by side (2.3 times).

The fixed MIM went from l=15.9u to l=14.4u (477 fF to 432 fF), which takes out the 44 fF that the
extracted bank adds to the node at code 4 (``bank_branch`` at tt). With the extracted bank, ``osc``
at tt gives 5.1993 GHz, -14.17 dBm and a start-up of 2.74 ns, against 5.1955 GHz, -14.17 dBm and
2.74 ns on the schematic bank before. The schematic bank alone now runs 2% high (5.308 GHz),
because it holds no plate wiring.

The extracted bank narrows the band, most at ff_cold, where its residue is largest. In small
signal (``bank_compare`` with the extracted core, at the four corners) band_above of the tracking
unit falls from 8.37%, 8.35%, 8.34% and 8.30% with the schematic bank to 8.19%, 8.29%, 8.33% and
7.97% with the extracted one (tt, ss_cold, ss_hot, ff_cold), and band_step stays at most 2.81%.
The transient sweep at tt on the extracted bank gives band_above 8.31%, band_below 8.79% and
band_step 2.80% (``band``), against 8.48%, 8.90% and 2.88% on the schematic bank in the sign-off
table of the README. It took 20 minutes for the one corner, so the bench now allows 40. The other
corners of ``band`` have not been run on the extracted bank.

Band window at the crossings with bcs passives
----------------------------------------------

With the extracted bank and the revised loop, band_above fell to 7.99% at ff_hot_low and to 8.00%
at ss_bcs_cold and ss_bcs_hot (``make crossings``), against 8%. The extracted plate wiring adds
residue to the open branches, and the bcs MIM corner shrinks the unit step relative to the node.
The unit MIM grew from 8.38 um to 8.46 um square, which raises every step by about 1.1%.
band_above at the three crossings is now 8.10% to 8.11%, and band_step at ss_cold_high, the widest
case, is 2.919% against 3%.

Merged fingers lost the STI edge of lumped diffusions
-----------------------------------------------------

The first merge of the extracted fingers summed each side's perimeter over the fingers and passed
the mean. osc then ran 0.018% fast at tt and 0.022% fast at ss_hot against Magic's netlist with
its zero areas made explicit, and the node capacitance at code 4 read 0.38 fF low (``core_ac``).
PSP with the kit's SWJUNCAP = 3 takes the gate edge (the effective width) off every finger's
perimeter and clips the rest at zero. Magic puts the perimeter of a shared diffusion on one finger
and gives the others zero, so each of those fingers adds no STI edge, while the merged mean took
the width off every finger. The merge now counts a zero perimeter as the finger's width before the
mean, so each finger's STI edge is kept. osc then agrees within 0.0001% in frequency and 0.0001 dB
in output power at tt and ss_hot.

Steal at rest over mismatch
---------------------------

With 30 mismatch samples, 9 at ss_hot and 9 at ff_cold stole more than 5% of the diode feed at
zero amplitude (19.9% and 25.1% at most, ``level_rest``). The 1.15 ratio of the NMOS mirror gave
almost no offset: with the error node held where the steal starts, the offset was -0.3 uA at ss_hot
and +1.3 uA at ff_cold against the 7 uA intended, because the 0.3 um mirrors sat at unequal drain
voltages (XMPB at 0.8 V to 1.05 V against 0.5 V on XMPA, XMNB at 0.3 V against 0.55 V on XMNA). The
offset's mismatch was 3.1 uA to 4.5 uA at one sigma.

The mirrors were made longer and larger (PMOS 32 um / 0.6 um, NMOS 2 um long) and the ratio raised
to 1.3, which gives 8 uA to 12 uA of offset against 2.1 uA to 2.8 uA of mismatch. Three attempts
failed on the way:

- Larger mirrors with a 64 times steal and 500 fF on the error node rang at ff_cold with a period of
  about 5.5 ns, and iref_step failed its settle check. The mirrors' own poles caused it, since they
  rang at 32 times and with no offset too.
- Medium mirrors (PMOS 24 um / 0.45 um, NMOS 4.5 um / 0.6 um) at 1.33 and 32 times held ss_hot 8%
  high at 0.459 V and still rang at ff_cold.
- 750 fF or 1 pF on the error node settled by 20 ns to 25 ns, with a late and slowly decaying steal.

A 2 kohm rppd in series with the 500 fF MIM adds a zero at about 160 MHz, which settles ff_cold by
12 ns. A 64 times steal still rang, and 32 times held ss_hot 6% high, so the steal is 48 times.

Integration method lost at reset
--------------------------------

The band, push, headroom and model drive decks set method=gear with the option command and rerun
the circuit after ``reset``. ``reset`` restores ngspice's default options, so every band code, the
upper push supply, the headroom codes and the model's drive runs used trapezoidal integration,
while the lower push supply and osc used gear. At the 2 ps step the two methods differ by 0.055% to
0.076% in frequency, so pushing read 94.3 MHz/V at tt and 102.8 MHz/V at ss_hot against 80.0 MHz/V
and 89.5 MHz/V with gear in both runs (``push``, scratch runs on the merged extraction). Each deck
now sets the option again after every ``reset``, and the band frequencies fell by about 0.06%.

Stepped band and one-run push
-----------------------------

Stepping the code, or the supply, on a running oscillator was tried to cut band and push to one
transient each. With 40 ns plateaus the codes landed between -0.18% and +10.3% from the cold
starts at tt and ss_hot, and several of those plateaus passed the settle check. A unit switched
in discharges its plate and MOS capacitor through the 40 kohm plate resistor, and every step pulls
the bank's level reference down by up to 0.2 V, which recovers over about 100 ns. The envelope is
flat within about 10 ns of a step, so the amplitude check does not see the remaining frequency
error. Any order of the codes switches bit 1 in at least once and bit 0 in at least twice, so a
stepped band within 0.02% of the cold starts would run about 460 ns against 240 ns for the eight
cold starts. After a supply step the frequency falls by 0.07% over 80 ns, and a single push run as
long as the two cold starts gave 94 MHz/V at tt against 80 MHz/V. Both benches keep their cold
starts.

Slow settling at ss_hot, code 0
-------------------------------

With the error stage at 1.3 times and 48 times, band at ss_hot failed its settle check at code 0:
the envelope fell from 0.50 V at 10 ns to 0.36 V at 29 ns and still moved 6.2% over the last 5 ns
of the 30 ns run (``.ci/run`` on a clean clone). Code 0 needs the least steal, so the error
current near the held amplitude is small, and the error diode's small transconductance against
the 500 fF on the error node makes the loop's pole slow. The other codes and corners settled. The
band runs are now 40 ns long, and code 0 at ss_hot then settles (``signoff sim`` of band at ss_hot,
every row met). The plan's aim that the loop settles within 30 ns at every code is listed in
``signoff/pending``.

Fine tune: channel nodes that follow vtune
------------------------------------------

The first bias of the varactors' channel nodes was a pair of diode-connected off devices (0.15 um
by 4 um) from each ladder level, which gives gigaohms and so little FM noise. The thin-oxide
varactors leak from vtune into their channel nodes, 1 pA at 0.3 V of gate-channel voltage and
0.76 nA at 1.0 V for one 4.5 um2 varactor at tt. The off pair carries less than that at ss_cold, so
the channel nodes followed vtune and the tune's capacitance moved only from 128 fF to 131 fF per
node over vtune 0.2 V to 1.1 V (scratch .op and .ac runs of the tune alone). A linear resistor small
enough to hold the nodes against the leakage would have given about -96 dBc/Hz of FM noise.

A series pair of replica-biased devices, each saturating at a set current, then made the middle
node between them nearly floating, and the operating point failed at several levels of a sweep at
ss_cold. The bias is now an antiparallel pair (XA and XB), whose current rises exponentially in
both directions and absorbs the leakage with an offset that grows only with its logarithm. A
replica of 333 narrow fingers, one per ladder level, sets the gate of XA one weak-inversion V_GS
above the level, and XB's gate follows the channel node through a 15 fF MIM.

Fine tune: FM noise of its own bias network
-------------------------------------------

With the antiparallel pair in place the FM term of the model was -103 dBc/Hz at tt, and the total
phase noise -101.7 dBc/Hz against -107.5 dBc/Hz without it (model bench at tt). The pair was not
the cause: the replica's gate node sits at about 6 Mohm, and its noise and that of the 200 kohm
that holds XB's gate reached the channel through XB's 40 fF coupling MIM (per-device breakdown of
``.noise`` at one channel node). Each gate level now has a 500 fF MIM to its ladder level, the
coupling MIM is 15 fF and the holding resistor 100 kohm. The FM term is -122.6 dBc/Hz at tt with
each segment's noise weighted by its share of K_VCO (model bench, tt).

Fine tune: the common-mode step at enable
-----------------------------------------

With the tune in the node, osc at tt ran 1.6% below the frequency of the model, which had agreed
within 0.07% before. The tank's common mode falls from 0.79 V with en low to 0.655 V in
oscillation (tt), and the MIMs carried that step onto the channel nodes, which sat 0.18 V below
their levels 2 ns after en and would take microseconds to recover through their gigaohm bias.
The model's drive runs saw a step of their own, from the operating point to the driven common
mode.

Three changes mend it. A switch on every channel node holds it at its level while en is low and
for about 11 ns after en rises, so the tune gained the pin en. The ladder carries about 110 uA
through steps of about 1.4 kohm, because at 12 uA the charge that the switches passed into it pulled
its top level down by 0.2 V for more than 40 ns. The switches first released at about 19 ns, and the
switches' loss going away moved the amplitude so late that push did not settle within its 30 ns
(2.2% to 7.0% over the last 5 ns at the four corners), so they now release at about 11 ns. A 6 kohm rppd sits behind each switch, because a switch
on the channel node rectified the RF swing and left the channels 18 mV to 44 mV above their levels.
In the model, the fine tune is driven on its own (``tb/model_tune_drive.sp``), its channel nodes at
their levels, and its admittance is added to that of the rest of the node. model_agreement is
0.056% at tt and 0.10% at ff_cold (model bench).

Fine tune: ripple on vtune
--------------------------

The first tune bench stopped because vtune moved by ±15 mV around its level: the varactor gates
carry an even-mode current at 2 f0 into the pin's 1 kohm. A 1 pF MIM on vtune inside the tune holds
the gates, and the bench checks the mean of vtune on each plateau.

Fine tune: run time
-------------------

The first tune had seven segments a node at 0.11 V steps. osc at tt took 113 s against 68 s with
the tune replaced by a fixed capacitor (two runs side by side on the same machine), which would
have taken the CI run well over its 20 minutes. Five segments give a curve that is still smooth
with 30% fewer devices. The whole run still takes about 29 minutes (``signoff/pending``).

Fine tune: a flat curve at the top of the window at ff_cold
-----------------------------------------------------------

With equal ladder steps of 0.135 V, kvco_ratio read 69.6 at ff_cold in the second ``.ci/run``: the
window reaches 1.02 V at 1.32 V, but the PTAT ladder is lowest at -20 C and the ff threshold is low,
so every segment had turned by about 0.85 V and K_VCO fell to 14 MHz/V between 0.93 V and 1.02 V.
The steps are now 0.155 V with a top step of 0.235 V (27 C). On the tune alone (``tune_card``) the
ratio of the capacitance slopes over the window went from 34.6 to 2.17 at ff_cold, with 1.42 at tt,
1.92 at ss_cold and 1.40 at ss_hot. The tune's capacitance at 0.55 V fell by 8 fF to 13 fF, and the
fixed MIM grew from 5.2 um to 5.5 um to keep code 4 centred.

Start sequence: the fine tune's bias after power-up
---------------------------------------------------

The datasheet gave no wait between the supply and band selection. With en tied to vdd through 1 kohm
and a 1 ns supply ramp, the macro at tt, code 4, ran at 5.363 GHz over 30 ns to 40 ns after the
ramp, 2.96% above osc's 5.2092 GHz (one scratch transient with the extracted core, tail mirror and
bank and the schematic tune), so a selection then would pick a code about one step too low, which
misses band_error once the bias settles. The tune's PTAT reference starts from a pull-up of a few
nA, and its mirror gate carries the gates of the 1920 um by 8 um ladder mirror, which about a
microampere charges. With en low, the top of the ladder comes within 20 mV of its level 47.7 us
after the ramp at ss_cold and 74.3 us at ff with wcs passives, 85 C and 1.08 V (``power_up`` at the
four corners and the 16 crossings).

The datasheet now asks for 75 us between the supply and band selection. No faster start was tried.
Once started, the ladder mirror's gate still settles through the reference's own diode at about a
microampere, which by estimate takes microseconds for that gate area, so a stronger start-up alone
would not bring the wait down to the start-up time.

Band selection: a code read too soon after a change
---------------------------------------------------

The datasheet gave no wait after a code change. With the oscillator running at tt, a change from
code 4 to code 3 first ran near code 7, 10.9% above code 3, 45 ns to 50 ns after the change, and
was still 0.22% above it after 185 ns (runs outside the benches, not repeated here). The branch that
a cleared bit switches in engages only as its plate discharges through its 40 kohm pull, and the
bank's level reference dips by about 0.3 V while the plates of the set bits charge from it. With en
low, the plates and the level come within 10 mV of their final values 486 ns after the change at
ss_cold, the slowest of the four corners and the 16 crossings (``band_change``).

The datasheet now asks you to change the code with en low and wait 0.5 us before raising en.

band_step at ss_hot from start to start
---------------------------------------

The sign-off run of 2860ef3 gave band_step 2.950% at ss_hot, but the top step, from code 6 to code
7, moves from start to start, because each code keeps what its start-up leaves on the fine tune's
channel nodes. Five starts from the tank's thermal noise at ss_hot, measured over 25 ns to 30 ns,
gave 2.910% to 2.996%, and one measured over 50 ns to 60 ns gave 3.074% (runs outside the benches,
with Magic's shared diffusion areas counted once as in the finger merge, not repeated here).
``band`` runs one seeded start a code, so it cannot see the spread.

No circuit change was made, since band_step is already listed unmet at ss_cold_high
(``signoff/pending``). The README, the datasheet and the pending list say that ss_hot fails in some
starts.
