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
                                        pair at their common mode, error current offset by 7 uA and
                                        mirrored 32 times as a steal from ctrl, 500 fF on the error
                                        node, steal bound from a low-V_GS diode
band bank          bakline_bank         443 fF fixed MIM and branches of 1, 2 and 4 tracking units on
                                        each node, each a 107 fF MIM, a switch and a MOS capacitor,
                                        and the bank's own level reference (see ``doc/bank.rst``)
buffer (two)       bakline_buffer       96 fF input MIM, 20 kohm rppd gate bias to vdd, 40 um NMOS
                                        follower, 2 mA sink (L = 1 um) on nbias behind its enable
                                        switch, 1.9 pF output MIM
top level          bakline              the six blocks and estimated wire loads (20 fF on each tank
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
Each branch has a 500 ohm rppd in its source leg to one 100 uA sink from nbias, so the detector's
gain varies little over the corners. PMOS and NMOS mirrors take the difference of the branch
currents into a small error diode, which is mirrored 32 times into the steal device on ctrl.

The NMOS mirror takes 1.15 times the reference branch's current out of the error node, so no steal
flows until the detector's difference exceeds about 7 uA. This offset is larger than the
systematic offset of the mirrors, so the tail starts at its full 4.0 mA, and it sets the lower end
of the held amplitude. A 500 fF MIM on the error node is the loop's dominant pole. The steal device
sits on a wide bound device whose gate is a diode fed with 25 uA, so the bound (about 500 uA)
drops only 50 mV at the 270 uA that ff_cold needs.

The loop is proportional. It has no integrator, because each integrating loop that was tried either
settled too slowly at ss or rang at ff_cold (``doc/failures.rst``). The held amplitude therefore
rises with the steal that each corner and code needs, from about 0.42 V at ss_hot to 0.55 V at
ff_cold at code 4, and it spreads by more than the ±10% of the budget over codes 0 to 7.

Design benches
--------------

These benches carry no row. ``make design-benches`` runs them. The figures below come from
``signoff sim`` runs of the named bench on the schematic.

The two tables below were taken with the first, integrating loop and its 200 uA tail diode, on the
schematic core, before the core was drawn. The present loop and tail have not been run through
these benches at every corner yet (``signoff/pending``).

Core loop gain at full tail (``core_gain`` of ``signoff/bakline_core.toml``, core with its tail and
level blocks, one .ac point at 5.2 GHz) and in the whole macro (``core_ac``, code 4 at 5.2 GHz and
code 0 at its own resonance):

===============================  =======  =======  =======  =======
Figure                           tt       ss_cold  ss_hot   ff_cold
===============================  =======  =======  =======  =======
core_gain loop gain              2.11     1.89     1.67     2.48
core_ac loop gain, code 4                 1.79     1.55
core_ac loop gain, code 0                 1.36     1.17
core_ac code 0 resonance, GHz             4.589    4.599
===============================  =======  =======  =======  =======

Tail headroom, currents and voltage limit in oscillation (``headroom``, last 10 ns of 40 ns runs).
V_DS,sat is PSP's saturation voltage of a copy of the tail device biased at the run's average gate
and drain voltages. The voltage limit is 2 (V_CM - V_tail). The ff_cold run printed no figure,
because code 7 still rings by 3.4% at 40 ns.

================================  =======  =======  =======
Figure                            tt       ss_cold  ss_hot
================================  =======  =======  =======
tail current, mA                  1.24     1.36     1.72
core supply current, mA           1.31     1.41     1.77
sink current, each, mA            1.87     1.66     1.69
peak load current, mA             1.05     0.98     1.00
sink over peak load               1.77     1.70     1.70
tail V_DS, V                      0.297    0.198    0.187
tail V_DS,sat, V                  0.137    0.118    0.152
tail V_DS - V_DS,sat, V           0.161    0.080    0.035
ngate, V                          0.904    0.913    0.888
vdd - ngate, V                    0.296    0.167    0.192
amplitude, code 0, V              0.392    0.335    0.274
amplitude, code 4, V              0.405    0.358    0.394
amplitude, code 7, V              0.414    0.369    0.420
voltage limit, code 0, V          0.710    0.463    0.478
voltage limit, code 4, V          0.720    0.477    0.523
voltage limit, code 7, V          0.727    0.484    0.539
================================  =======  =======  =======

The amplitude at code 0 at ss_hot is not held: the loop gain there is 1.17 at full tail, and the
oscillation limits itself at 0.27 V with the tail near triode.

Non-MIM share of the node at code 4 in the first circuit, from ``core_ac`` and ``bank_branch``:

============================  =======  =======  =======
Part, fF per node             tt       ss_cold  ff_cold
============================  =======  =======  =======
core                          235      238      237
buffers and wire estimate     49       49       49
switch residue (4-unit off)   19.5     20.2     18.7
non-MIM total                 303      308      305
share of the node             31%      29%      33%
============================  =======  =======  =======

The band bank's own figures are in ``doc/bank.rst``.

With the present loop on the schematic core, ``headroom`` gives a tail V_DS of 0.201 V against a
V_DS,sat of 0.150 V at ss_hot (0.051 V of margin) and 0.085 V of margin at ss_cold, vdd - ngate of
0.192 V and 0.168 V, and the amplitude at 0.56, 0.70 and 0.79 of the voltage limit at codes 0, 4
and 7 at ss_hot (0.804 at code 7 at ss_cold). The enable toggle bench (``tb/enable.sp``) starts in
3.36 ns and then 3.50 ns at ss_cold, and in 3.85 ns and 4.01 ns at ss_hot. These runs used the loop
with its error current mirrored 40 times, before it was set to 32 times.

Crossings
---------

``make crossings`` runs the benches at five crossings of the specification's ranges (``crossings/``):
ss devices at -20 C and 1.32 V with wcs passives (ss_cold_high), ff devices at 85 C and 1.08 V with
bcs passives (ff_hot_low), ss devices with bcs passives at -20 C and 85 C and 1.08 V (ss_bcs_cold,
ss_bcs_hot), and ff devices with wcs passives at -20 C and 1.32 V (ff_wcs_cold). The figures below
come from one run of each bench at the five crossings, with the loop at 32 times, the extracted
core (and, in the block benches, the extracted bank) and the schematic tail:

===================================  ============  ==========  ===========  ==========  ===========
Figure                               ss_cold_high  ff_hot_low  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold
===================================  ============  ==========  ===========  ==========  ===========
osc frequency at code 4, GHz         5.065         5.338       5.347        5.349       5.052
osc amplitude, V                     0.494         0.531       0.421        0.435       0.562
osc pout, dBm                        -13.9         -14.6       -16.2        -16.6       -12.7
osc startup, ns                      2.71          2.66        3.16         3.55        2.22
band_error, %                        0.03          0.20        0.38         0.42        0.21
band_above, %                        8.61          8.24        8.27         8.22        8.65
band_below, %                        8.99          8.74        8.70         8.68        9.05
band_step, %                         2.925         2.785       2.808        2.786       2.935
core_gain loop gain                  2.47          2.03        1.99         1.73        2.72
bank_steps weight_error_pct          2.40          2.66        2.71         2.72        2.37
tail_mirror error_pct                17.7          18.7        21.2         21.7        13.2
===================================  ============  ==========  ===========  ==========  ===========

Every row that the corners hold also holds at the crossings, with band_above at 8.22% and band_step at
2.935% as the closest. The tail mirror misses its 10% there as it does at the corners, for the reason
given in ``signoff/pending``. The core_gain figures were run with the loop at 40 times. Its
bench holds the level loop, whose steal at zero amplitude (design review R31) depends on that ratio,
so they can differ slightly from the present design. bank_steps holds no loop.
