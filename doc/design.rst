bakline design
==============

bakline resonates two nodes, line_p and line_n, against a 50 ohm slow-wave line that joins them
outside the macro. In the odd mode each half of the line is a shorted stub of about 30 degrees,
and the node capacitance of 1.0 pF at band code 4 brings the resonance down to 5.20 GHz. The line
has a Q of 5, so the tank is 279 ohm differential at resonance (7.17 mS per node). The core must
cancel that loss with margin at every corner, and every other block must keep its share of the
node capacitance small, because only the MIM part of the node follows the band bank's MIM corner.

Blocks
------

=================  ===================  ===============================================================
Block              Subcircuit           Contents
=================  ===================  ===============================================================
core               bakline_core         PMOS pair 56 um, cross-coupled at DC; NMOS pair 36 um,
                                        cross-coupled through 200 fF MIMs, gates biased from ngate
                                        through 5 kohm rppd; all at L = 0.13 um
tail mirror        bakline_tail         100 uA diode reference, 400 uA tail diode on ctrl with a
                                        cascode from ngate, 480 um / 0.13 um tail device (4.0 mA
                                        full), feed switch and enable switch on ctrl, PMOS copies of
                                        the reference at L = 1 um, ngate replica (one core NMOS
                                        scaled to 80 uA over a 2.7 kohm rppd, part of its current
                                        from vdd)
amplitude loop     bakline_level        degenerated detector pair on gp and gn against a reference
                                        pair at their common mode, error current offset by 1.3 times
                                        the reference and mirrored 48 times as a steal from ctrl,
                                        500 fF with a 2 kohm zero on the error node, steal bound from
                                        a low-V_GS diode
band bank          bakline_bank         165 fF fixed MIM and branches of 1, 2 and 4 tracking units on
                                        each node, each a 109 fF MIM, a switch and a MOS capacitor,
                                        and the bank's own level reference (see ``doc/bank.rst``)
fine tune          bakline_tune         five MIM-coupled NMOS varactors on each node, gates on vtune,
                                        channels biased from a PTAT ladder through replica-biased
                                        pseudo-resistors, a channel reset after en rises
buffer (two)       bakline_buffer       96 fF input MIM, 20 kohm rppd gate bias to vdd, 40 um NMOS
                                        follower, 2 mA sink (L = 1 um) on nbias behind its enable
                                        switch, 1.9 pF output MIM
top level          bakline              the seven blocks and estimated wire loads (20 fF on each tank
                                        node, 3 fF on gp and gn, 30 fF on tail, nbias, ngate and
                                        ctrl, 50 fF on each output)
line (testbench)   line_q5, line_q1p84  24-section RLGC ladders from ``design/line.py``, 4.428 mm
=================  ===================  ===============================================================

The wire loads are estimates of the routes between blocks, not extraction. The core, the tail
mirror and the bank are drawn (``doc/layout.rst``), and every row of ``signoff/bakline.toml``
simulates their extracted netlists, while the level loop and the buffers stay schematic.

Ports
-----

===================  =========  ==================================================================
Pin                  Direction  Function
===================  =========  ==================================================================
vdd, vss             supply     1.08 V to 1.32 V
iref                 input      100 uA sunk into the pin from the bench, flowing while en is low
en                   input      CMOS level, high closes the tail and sink switches
band2, band1, band0  input      static band code, a set bit removes its capacitance
vtune                input      fine tune, 0.2 V to vdd - 0.2 V from a PLL's loop filter; frequency
                                falls as vtune rises; 0.55 V while the band code is selected
line_p, line_n       analog     the oscillating nodes, where the off-core line attaches
outp, outn           output     ac-coupled, each into 50 ohm
===================  =========  ==================================================================

Bias and enable
---------------

The line shorts line_p to line_n at DC, so only the PMOS pair is cross-coupled at DC. It sets the
drain common mode at vdd - V_SGp. The NMOS gates are coupled through MIM and held at ngate, which a
replica of one core NMOS at the same current density sets 0.20 V above the tail node's target. The
reference current flows while en is low, so nbias and ngate are already charged when en rises.

While en is low, the enable switch of the tail holds ctrl, the tail device's gate, at vss and a
PMOS switch opens the 400 uA diode feed. Neither takes part in the tail's headroom, and ctrl
recharges from the feed within about 1 ns after en rises. A cascode gated from ngate holds the tail
diode's drain near the tail node's level, so that the short-channel diode and tail device see
similar V_DS. The reference copy and the PMOS mirrors are 1 um long, because their V_DS moves from
0.4 V to 0.8 V over the supply range and 0.3 um devices let the feed drift by -14% to +9%.

The replica that sets ngate takes 50 uA from the PMOS mirror and 30 uA to 50 uA from vdd through
a 10 kohm rppd. ngate then rises by about 75 mV from 1.08 V to 1.32 V, which cancels part of the
pushing. Scratch ``push`` runs at ss_cold gave 145 MHz/V with the replica fed from the mirror alone
and 120 MHz/V with the path from vdd. The buffer sinks
keep their switches in series with their drains, because a switch in the source couples the en
edge into nbias through the large gate-source capacitance of the mirror.

Amplitude loop
--------------

The loop holds the tank near 0.40 V to 0.55 V differential peak by stealing current from the tail
diode in proportion to the amplitude. Two NMOS devices on gp and gn share a source and rectify the
gate swing, against a matched pair at the gates' common mode (taken through two 20 kohm rppd).
Each branch has a 620 ohm rppd in its source leg to one 100 uA sink from nbias, so the detector's
gain varies little over the corners. PMOS and NMOS mirrors take the difference of the branch
currents into a small error diode, which is mirrored 48 times into the steal device on ctrl.

At rest, with no swing on gp and gn, the loop must steal nothing, so that the tail starts at its
full 4.0 mA. The NMOS mirror takes 1.3 times the reference branch's current out of the error node.
Where the steal sets in, near 0.3 V on the error node, that leaves an offset of 8 uA (ss) to 12 uA
(ff_cold) against a mismatch of 2.1 uA to 2.8 uA at one sigma. Most of that mismatch comes from the
detector and reference pairs, whose size the gate load fixes. The PMOS mirror is 0.6 um long and
the NMOS mirror 2 um long, so their own mismatch and the different drain voltages of XMPB and XMNB
at rest cost little of the offset. The offset raises the detector current that the loop must reach
before it steals, and the 48 times steal device gives that back in held amplitude.

A 500 fF MIM on the error node is the loop's dominant pole. The large mirrors add poles near the
loop's crossover, so a 2 kohm rppd in series with the MIM places a zero at about 160 MHz, without
which ff_cold rings. The steal device sits on a wide bound device whose gate is a diode fed with
25 uA, so the bound (about 500 uA) drops only 57 mV at the 285 uA that ff_cold needs.

The bench ``level_rest`` holds the drawn tail mirror and the loop at their operating point with no
swing. It reads the steal on ctrl, and the diode feed from a copy of XMPT at its own terminal
voltages, because XMPT lies inside the drawn block. Its row holds the steal to at most 5% of the
feed in each of 30 fixed-seed samples at ss_hot and ff_cold. In ``signoff sim`` runs of 30 samples
before sign-off the worst steal was 0.148% (ss_hot), 0.051% (ff_cold), 0.085% (tt) and 0.006%
(ss_cold) of the feed. With the loop of 1.15 times and 32 times, 9 of 30 samples exceeded 5% at
both ss_hot and ff_cold (19.9% and 25.1% at most).

The loop is proportional. It has no integrator, because each integrating loop that was tried either
settled too slowly at ss or rang at ff_cold (``doc/failures.rst``). The held amplitude therefore
rises with the steal that each corner and code needs, from about 0.42 V at ss_hot to 0.55 V at
ff_cold at code 4, and it spreads by more than the ±10% of the budget over codes 0 to 7.

Fine tune
---------

Band selection holds vtune at 0.55 V and picks the code nearest 5.20 GHz. A PLL then pulls the
frequency onto its target with vtune, inside 0.3 V to vdd - 0.3 V, which keeps its charge pump out
of its rails. From 0.55 V the tune must reach 2.1% each way, the band error of up to 1.5% and the
drift after calibration. The frequency falls as vtune rises.

Each node carries five segments. A segment is a 305 fF MIM from the node to a channel node and an
sg13_lv_nmos varactor (30 um by 0.3 um in 5 um fingers) with its source and drain on the channel
node and its gate on vtune. Each channel node sits at its own level of a ladder (0 V, 0.155 V,
0.31 V, 0.465 V and 0.70 V at 27 C), so the five C-V steps are staggered by about 0.18 V of vtune
and add up to a nearly straight curve. The top step is the widest, so that at ff_cold, where the
window reaches 1.02 V, the top segment still turns inside it. A gate on vtune with the channel at a low level avoids the body effect
that puts an NMOS with its source and drain on vtune out of reach of the supply.

The ladder carries a PTAT current from a weak-inversion beta multiplier. Its levels are resistor
ratios times kT/q, so they rise with temperature and cancel most of the varactors' falling
threshold. The reference's devices are 4 um and 8 um long, and its start-up device turns off once
the reference runs, so the ladder moves by about 7% over the supply range. The process spread of
the threshold is not cancelled, because no reference of the macro is independent of it.

A channel node is held by an antiparallel pair of 0.15 um by 1 um devices. A replica of 333 such
fingers at about 4 nA sets the gate of one device a weak-inversion V_GS above the level, and the
gate of the other follows the channel node through a 15 fF MIM, so the pair's I-V is nearly odd.
The pair is gigaohms at zero bias, which keeps its noise out of the oscillator, and its current
rises exponentially with the offset, so it absorbs the gate leakage of the varactors (up to about
2 nA at the top of the window) with an offset of its logarithm. A 500 fF MIM holds each gate level
against its replica's noise, and a 1 pF MIM holds vtune against the varactors' even-mode current.

When en rises, the tank's common mode falls by about 0.14 V, and the MIMs carry that step onto the
channel nodes. A switch on each channel node holds it at its level while en is low and for about
11 ns after en rises (110 kohm and 100 fF, then three inverters). A 6 kohm rppd behind each switch
keeps the RF across the switch small, so the switch does not rectify it. The ladder runs at about
110 uA through steps of 1.4 kohm and 2.1 kohm, so the charge that the switches pass into it at enable settles
within a few nanoseconds.

The rows of the fine tune are in ``signoff/bakline.toml``. The bench ``tune`` steps vtune at code 4
in one transient (0.55 V until 30 ns, 0.3 V until 44 ns, vdd - 0.3 V until 66 ns, 1 ns edges through
1 kohm) and takes the frequency on the last 5 ns of each plateau once its envelope is flat. It also
runs the macro's small-signal resonance with the line at the eight codes and nine vtune levels,
scales those curves onto the transistors' frequency at code 4 and 0.55 V, and gives the picked
code, K_VCO, kvco_ratio and the lock vtune. ``tune_swing`` holds the tune alone and gives its
swing per node over the window, and the planted fault ``tune_ladder_to_vdd`` is aimed at it.

The tune's rows in the ``.ci/run`` on a clean clone of commit 2860ef3 (the plateaus from
transistors, the code, K_VCO, its ratio and the lock vtune from the small-signal curves, the FM term
from the model, all on the schematic tune):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
f at 0.55 V, code 4, GHz               5.2088   5.1305   5.1438   5.2511
f at 0.3 V, GHz                        5.3606   5.2896   5.2749   5.4295
f at vdd - 0.3 V, GHz                  4.9941   4.9518   5.0208   4.9624
tune_up, % (at least 2.1)              2.91     3.10     2.55     3.40
tune_down, % (at least 2.1)            4.12     3.48     2.39     5.50
code picked at 0.55 V                  4        5        4        4
lock vtune, V                          0.564    0.620    0.466    0.618
K_VCO of that code, MHz/V              477-788  532-1006 506-703  326-912
kvco_ratio, worst code (at most 3)     1.69     1.92     1.40     2.86
tune_swing, fF (at least 100)          163.6    157.9    123.0    190.5
FM term at 1 MHz, dBc/Hz               -124.1   -124.2   -122.7   -119.8
phase noise with it, dBc/Hz            -107.5   -106.6   -105.1   -108.4
=====================================  =======  =======  =======  =======

Every binding row holds at every corner with vtune at 0.55 V in the same run, and the planted fault
``tune_ladder_to_vdd`` is caught. The budgets that the tune misses are listed in
``signoff/pending``: its capacitance at 0.55 V spreads by 19 fF over the corners and 55 fF over the
16 crossings against 10 fF, it adds 12 MHz/V to 46 MHz/V of pushing against 15 MHz/V, and on the
RF card it costs 1.30 mS to 1.63 mS per node at the top of the window against 0.36 mS (41 uS to
55 uS on the default card, ``tune_card`` at the four corners).

Design benches
--------------

These benches carry no row. ``make design-benches`` runs them. The figures below come from
``signoff sim`` runs of each bench at the four corners, with the merged extraction of the core, tail
mirror and bank (unit MIM 9.85 um, MOS capacitor 21.7 um), the fine tune at vtune 0.55 V and the
loop's error stage at 1.3 times and 48 times. The level loop, the fine tune and the buffers are
schematic.

Loop gain of the whole macro (``core_ac``, one .ac point at 5.2 GHz at code 4, and code 0 at its own
resonance):

===============================  =======  =======  =======  =======
Figure                           tt       ss_cold  ss_hot   ff_cold
===============================  =======  =======  =======  =======
node capacitance, code 4, fF     1001.3   1025.3   1021.1   989.8
core's own capacitance, fF       246.0    250.7    248.1    244.9
core's share of the node         24.6%    24.5%    24.3%    24.7%
loop gain, code 4                2.44     2.12     1.83     2.82
loop gain, code 0                2.00     1.69     1.45     2.37
code 0 resonance, GHz            4.748    4.687    4.693    4.791
===============================  =======  =======  =======  =======

These are small-signal figures at the DC operating point, where the loop steals nothing, so the
tail carries its full 4.0 mA and sits in triode (0.10 V at ss). The node includes the fine tune on
the default card. The code-0 loop gain at ss_hot is 1.445, above the 1.4 of design review R17,
because the recentred unit carries less of the MOS capacitor's loss (1.394 with the 8.75 um unit and
no tune). On the RF card the tune would add about 1 mS per node (``signoff/pending``).

Tail headroom, currents and voltage limit in oscillation (``headroom``, last 10 ns of 40 ns runs).
V_DS,sat is PSP's saturation voltage of a copy of the tail device biased at the run's average gate
and drain voltages. The voltage limit is 2 (V_CM - V_tail).

================================  =======  =======  =======  =======
Figure                            tt       ss_cold  ss_hot   ff_cold
================================  =======  =======  =======  =======
tail current, mA                  1.48     1.53     1.77     1.38
core supply current, mA           1.55     1.58     1.81     1.47
tail V_DS, V                      0.285    0.181    0.178    0.354
tail V_DS,sat, V                  0.138    0.119    0.152    0.125
tail V_DS - V_DS,sat, V           0.147    0.062    0.026    0.229
ngate, V                          0.908    0.910    0.882    0.921
vdd - ngate, V                    0.292    0.170    0.198    0.399
sink current, each, mA            1.86     1.63     1.47     1.98
peak load current, mA             1.29     1.12     1.00     1.37
sink over peak load               1.44     1.46     1.48     1.44
amplitude, code 0, V              0.443    0.378    0.364    0.470
amplitude, code 4, V              0.492    0.431    0.435    0.508
amplitude, code 7, V              0.540    0.487    0.507    0.546
amplitude over voltage limit, 0   0.62     0.78     0.71     0.50
amplitude over voltage limit, 4   0.67     0.84     0.79     0.53
amplitude over voltage limit, 7   0.72     0.89     0.86     0.57
================================  =======  =======  =======  =======

The amplitude at code 4 is 0.467 V on average over the four corners, and the corners lie from
-7.6% (ss_cold) to +8.9% (ff_cold) of that mean, against the ±10% of the budget. Over codes 0 to 7
it spans 0.364 V to 0.546 V. The tail keeps 26 mV above V_DS,sat at ss_hot against the 50 mV of the
plan, and ngate stays 0.17 V below vdd at ss_cold, the least the plan allows (``signoff/pending``).
The enable toggle bench (``tb/enable.sp``, run before the fine tune and not run again) starts in
4.96 ns at ss_hot and, after en has been low
for 8 ns, in 5.04 ns (4.06 ns and 4.04 ns at ss_cold).

Two benches give the waits of the datasheet's start sequence, with the unit MIM at 9.75 um. Both
hold the macro with its line and loads and en low. ``power_up`` raises the supply and iref from
zero in 1 ns with no initial condition and runs 200 us at band code 4. ``band_change`` starts from
the operating point at code 4 and steps the code to 3 at 10 ns, which toggles every bit, then runs
2 us. Each settling time is the last time that the node lies at least the stated margin from its
value at the end of the run.

=========================================================  =======  =======  =======  =======
Figure                                                     tt       ss_cold  ss_hot   ff_cold
=========================================================  =======  =======  =======  =======
tune ladder top (bias4), V                                 0.697    0.545    0.804    0.604
bias4 within 20 mV, us after the ramp                      37.2     47.7     34.6     39.4
top pseudo-resistor gate over bias4 within 20 mV, us       15.5     45.7     32.0     20.0
bank level within 20 mV, us                                0.57     0.79     0.73     0.45
code 4 to 3: bank plates and level within 10 mV, ns        358      486      406      295
code 4 to 3: dip of the bank level, V                      0.310    0.291    0.312    0.298
=========================================================  =======  =======  =======  =======

The tune's reference is slow because its mirror gate carries the gates of the 1920 um ladder mirror
and is charged by about a microampere. At the 16 crossings (``make sixteen``) bias4 takes longest
at ff with wcs passives, 85 C and 1.08 V (74.3 us) and with bcs passives at 85 C and 1.08 V (69.9
us), and the code change takes longest at ss_cold (486 ns). The plate that a cleared bit switches
in discharges last, through its 40 kohm pull.

The band bank's own figures are in ``doc/bank.rst``.

Crossings
---------

``make crossings`` runs the benches at five crossings of the specification's ranges (``crossings/``):
ss devices at -20 C and 1.32 V with wcs passives (ss_cold_high), ff devices at 85 C and 1.08 V with
bcs passives (ff_hot_low), ss devices with bcs passives at -20 C and 85 C and 1.08 V (ss_bcs_cold,
ss_bcs_hot), and ff devices with wcs passives at -20 C and 1.32 V (ff_wcs_cold). The figures below
come from one run of each bench at the five crossings (``make crossings``, outside CI) with the
merged extraction of the core, tail mirror and bank, the unit MIM at 8.75 um and the loop's error
stage at 1.3 times and 48 times. band ran its codes for 30 ns then, before they grew to 40 ns, and
every code settled.

===================================  ============  ==========  ===========  ==========  ===========
Figure                               ss_cold_high  ff_hot_low  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold
===================================  ============  ==========  ===========  ==========  ===========
osc frequency at code 4, GHz         5.066         5.330       5.331        5.333       5.056
osc amplitude, V                     0.485         0.505       0.457        0.463       0.486
osc pout, dBm                        -13.8         -15.7       -16.1        -17.0       -13.8
osc startup, ns                      2.76          2.85        3.68         4.35        2.14
band_error, %                        0.03          0.04        0.00         0.00        0.22
band_above, %                        8.63          8.21        8.19         8.17        8.64
band_below, %                        9.02          8.70        8.65         8.66        9.04
band_step, %                         2.922         2.773       2.770        2.761       2.925
core_gain loop gain                  2.70          2.30        2.16         1.89        2.97
bank_steps weight_error_pct          1.77          2.06        2.07         2.05        1.76
tail_mirror error_pct                2.37          5.71        4.30         5.17        0.94
===================================  ============  ==========  ===========  ==========  ===========

Every row that the corners hold also holds at the crossings. The closest are band_above at the
three crossings with bcs passives (8.17% to 8.21%) and band_step at ss_cold_high and ff_wcs_cold
(2.922% and 2.925%). The band crossings narrow the window from both sides, because the bcs
passives shrink the unit step and wcs passives at 1.32 V widen it. tail_mirror now holds the tail
alone, with no steal from the loop, which is why it reads higher than before at ff_hot_low.

The table above was taken before the fine tune. With the tune in the node and the recentred unit
(unit MIM 9.85 um, MOS capacitor 21.7 um), band ran again at the five crossings
(``signoff sim`` of ``crossings/bakline.toml``, 40 ns runs, the bank pitch of 11.4 um, which
differs from the drawn 11.7 um by a few tenths of a fF on the tank node; the unit MIM is now 9.75 um,
about 1% less step):

===================================  ============  ==========  ===========  ==========  ===========
Figure                               ss_cold_high  ff_hot_low  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold
===================================  ============  ==========  ===========  ==========  ===========
band_error, %                        0.66          1.04        0.24         0.53        0.38
band_above, %                        8.88          8.32        8.60         8.53        8.51
band_below, %                        9.16          8.75        8.88         8.92        8.92
band_step, %                         3.020         2.822       2.934        2.909       2.891
===================================  ============  ==========  ===========  ==========  ===========

band_step misses its 3% at ss_cold_high, where wcs passives at 1.32 V widen the step most
(``signoff/pending``). The tune's capacitance at 0.55 V moves with the process threshold, so it
spreads the node's capacitance over the crossings by more than the window allows. ``tune_swing``
at all 16 crossings (``make sixteen``) gives 262 fF (ss_bcs_hot_high) to 324 fF (ff_wcs_cold_low)
per node at 0.55 V, and a swing of 124 fF to 234 fF over the window, at least 100 fF everywhere.

Extraction and run time
-----------------------

Magic's extraction gives every finger its own device, 96 in the core, 139 in the tail mirror and 308
in the bank, which made a 40 ns osc transient take about 7 minutes. ``make extract`` runs Magic
through ``signoff extract layout/extract.toml`` and then ``layout/merge.py``, which joins the
fingers that share model, gate, bulk, both diffusion nets and size into one instance with m equal
to the finger count. Each side's area and perimeter go to the net they belong to, whichever way
round Magic wrote the finger, and the merged instance carries their mean. Magic puts the whole area
and perimeter of a diffusion net on one finger and gives the others zero. A zero area would make the
kit compute a default one, so no area is left below 1e-18. PSP takes the gate edge off each
finger's perimeter and clips the rest at zero, so a zero perimeter counts as the finger's width in
the mean. The merged netlists are what every configuration simulates, through signoff's
``extracted`` key. The wiring capacitance passes unchanged.

The merge was checked against Magic's netlist with its zero areas made explicit (``layout/merge.py
--explicit``), by osc at tt and ss_hot with the same level loop and buffers (``signoff sim``
outside CI, before the loop's error stage and the unit MIM changed):

=====================  ================  ================  ================  ================
Figure                 tt, Magic         tt, merged        ss_hot, Magic     ss_hot, merged
=====================  ================  ================  ================  ================
frequency, GHz         5.212435          5.212439          5.062069          5.062074
pout, dBm              -14.3984          -14.3983          -17.1472          -17.1472
amplitude, V           0.50580           0.50580           0.42419           0.42419
start-up, ns           2.768             2.768             4.832             4.832
wall time, s           420               70                430               69
=====================  ================  ================  ================  ================

The two agree within 0.0001% in frequency and 0.0001 dB in output power. Against the extraction of
the previous sign-off run, which had the kit's default areas, code 4 moved up by 0.36% at tt
(5.1949 GHz to 5.2124 GHz), and the bank's unit step fell by about 4%, because the default areas
had added junction capacitance behind each MOS capacitor. band_above fell to 7.94% at ff_cold, so
the unit MIM grew from 8.46 um to 8.75 um square.

A band that steps its code on the running oscillator, and a push that steps its supply, were tried
and are not used (``doc/failures.rst``). The bank's plate and level networks settle over 50 ns to
100 ns after a step, so a stepped band within 0.02% of the cold starts would be longer than the
eight cold starts.

The ``.ci/run`` on a clean clone of commit 2860ef3 took 28.8 minutes on 8 cores with an empty
HOME, against the 20 minutes of the budget (``signoff/pending``), and printed the wall time of each
bench run (``python3 -m bakline.times``). Runs that start side by side share the cores, so each
time is that of a loaded machine:

==================================  =====  ===============  ==========
Bench                               Runs   Longest run, s   Sum, s
==================================  =====  ===============  ==========
band (four groups a corner)         4      796              3137
push                                4      585              2299
osc (four corners, 12 samples)      16     198              2325
iref_step                           4      356              1327
model                               4      239              938
tune                                4      225              877
lowq                                1      118              118
level_rest (30 samples, 2 corners)  60     0.8              33
buffer, tune_swing                  8      3.4              17
fault coupling_cap_unit             1      3.5              3.5
fault tune_ladder_to_vdd            1      5.4              5.4
fault bank_bits_swapped             1      14               14
fault core_gate_to_drain            1      10.5             10.5
bank_steps, core_gain, tail_mirror  12     0.9              6
==================================  =====  ===============  ==========

``make test`` took 1727 s, pytest 25 s and the sign-off of ``signoff/bakline.toml`` 1483 s of its
spec check. The fine tune's 67 devices add about 65% to every macro transient (osc at tt ran 221 s
against 133 s with the tune replaced by a capacitor, side by side on a loaded machine). By core
count alone a machine of 2 cores would take about four times as long for the sign-off, about
1.9 hours, near CI's 120 minutes. That is an estimate; no run was made on 2 cores.
