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
tail mirror        bakline_tail         100 uA diode reference, 4.0 mA tail device with its enable
                                        switch on the drain side, PMOS copy of the reference that
                                        feeds the ngate replica (one core NMOS scaled to 100 uA over
                                        a 1.6 kohm rppd)
band bank          bakline_bank         474 fF fixed MIM and branches of 1, 2 and 4 tracking units on
                                        each node, each a 99.7 fF MIM, a switch and a MOS capacitor
buffer (two)       bakline_buffer       96 fF input MIM, 20 kohm rppd gate bias to vdd, 40 um NMOS
                                        follower, 2 mA sink on nbias behind its enable switch, 1.9 pF
                                        output MIM
top level          bakline              the five blocks and estimated wire loads (20 fF on each tank
                                        node, 30 fF on tail, nbias and ngate, 50 fF on each output)
line (testbench)   line_q5, line_q1p84  24-section RLGC ladders from ``design/line.py``, 4.428 mm
=================  ===================  ===============================================================

The wire loads are estimates, not extraction. They stay in the top level until the layout brings
its own extracted capacitance.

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
replica of one core NMOS at the same current density sets 0.16 V above the tail node's target. The
reference current flows while en is low, so nbias and ngate are already charged when en rises. The
enable switches are in series with the drains of the tail and sink devices, because a switch in the
source couples the en edge into nbias through the large gate-source capacitance of the mirror.

Design benches
--------------

These benches carry no row. ``make design-benches`` runs them, and the figures below come from that
run on the schematic.

Core headroom and loop gain (``tb/core_ac.sp``, operating point and one .ac point at 5.2 GHz, band
code 4, en high). Loop gain is -Re Y_node / G_line, so 1 is the threshold of oscillation.

============================  =======  =======  =======  =======
Figure                        tt       ss_cold  ss_hot   ff_cold
============================  =======  =======  =======  =======
tail V_DS, V                  0.166    0.124    0.138    0.184
NMOS V_DS, V                  0.352    0.213    0.236    0.494
drain common mode, V          0.518    0.336    0.374    0.678
node capacitance, fF          983      1054     1049     918
core capacitance, fF          235      238      233      237
core conductance, mS          -16.6    -15.1    -13.0    -18.8
loop gain                     2.24     2.00     1.70     2.58
============================  =======  =======  =======  =======

At ss_cold and 1.08 V the tail keeps 0.124 V and the NMOS 0.213 V, against the 0.15 V and 0.10 V
of the headroom budget. The tail is 26 mV short, which costs some of its output resistance but
leaves the start-up figures well inside their limit.

Non-MIM share of the node at code 4, from ``core_ac`` and ``bank_branch``:

============================  =======  =======  =======
Part, fF per node             tt       ss_cold  ff_cold
============================  =======  =======  =======
core                          235      238      237
buffers and wire estimate     49       49       49
switch residue (4-unit off)   19.5     20.2     18.7
non-MIM total                 303      308      305
share of the node             31%      29%      33%
============================  =======  =======  =======

The band bank's own figures are in ``doc/bank.rst``. Enable toggled high, low and high
(``tb/enable.sp``, en low from 16 ns to 24 ns) starts in 4.18 ns and then 4.25 ns at ss_cold, and in
5.75 ns both times at ss_hot, so a second enable costs no bias recharge.
