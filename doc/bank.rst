Band bank
=========

The band bank ``bakline_bank`` sets the band of the oscillator by adding capacitance to both tank
nodes. Each node carries a fixed MIM and three binary-weighted branches of 1, 2 and 4 tracking
units. A unit is a MIM from the node to its bottom plate, an NMOS switch from the plate to a MOS
capacitor, and the MOS capacitor itself, whose gate is the bit's gate line. A set bit opens the
switches of its branch and removes its capacitance, so the frequency rises with the code.

The unit is built so that its step follows the tank over the process corners. Only about 69% of
the node is MIM, and the line adds a share that no corner moves, so a plain MIM unit moves by the
full ±10% of the MIM corner while the tank moves by about ±5%. That mismatch moved the band rows
by more than the window allows in the first circuit. The MOS capacitor in series with the MIM
takes part of the unit out of the MIM corner and gives it the MOS corner instead. The MOS
capacitor gates and the open plates sit on a level that the bank makes for itself, so the step
no longer follows the supply.

Ports
-----

============================  =========  =========================================================
Pin                           Direction  Function
============================  =========  =========================================================
vdd, vss                      supply     1.2 V supply and ground
xp, xn                        inout      tank nodes
band2, band1, band0           input      static CMOS band code, band2 switches 4 units
============================  =========  =========================================================

Operation
---------

Each bit drives three lines through three inverters, all of them static:

=============  ===========  ==========  ==============================================
Line           Bit clear    Bit set     Drives
=============  ===========  ==========  ==============================================
gate           level        vss         MOS capacitor gates
drive          vdd          vss         switch gates, each side through 110 kohm
pull           vss          level       bottom plates, each through 40 kohm
=============  ===========  ==========  ==============================================

With the bit clear, the switches conduct, the plates and the MOS node behind each switch sit at
vss, and the MOS capacitor is in inversion with the level across its oxide. Each node then sees
the MIM in series with the switch and the MOS capacitor to the gate line. In the odd mode the gate
line lies on the virtual ground, because the MOS capacitor currents of xp and xn cancel there, so
the inverters carry no RF current.

With the bit set, the plates are pulled to the level and the switch gates to vss, so the switch
drains are reverse-biased. The MOS node behind an open switch has no pull of its own and settles
from leakage near 0.16 V. The residue of an open branch is the plate's junction, what is left of
the switch overlap, the pull resistor and the plate wiring, in series with the MIM.

The switch gates reach their drive line through a resistor for each side of each branch. At 5.2 GHz
the gate then follows the plate, so the gate-drain overlap no longer counts fully in the residue.
An open 18 um switch presents 9.7 fF at its drain, 6.8 fF of it to the gate (device run
scratch ngspice runs, not kept, ff_cold, drain at 0.8 V). The resistor costs some on-state Q,
because the on-state channel couples to a gate that now has a resistive return. A longer resistor
loses less but adds its own capacitance to the gate node and so more residue, and 110 kohm balances
the two.

The MOS capacitor must sit behind the switch. With the capacitor between the MIM and the plate and
its gate on the MIM side (a differential switch between the plates, as in the first circuit), its
gate-to-bulk depletion capacitance stays on the plate side of the open branch. ``tb/bank_branch.sp``
on such a copy of the bank gave a residue of 0.19 of the MIM at tt and 0.20 at ff_cold, twice the
limit of 0.1.

Level reference
---------------

The unit's step depends on the voltage that its MOS capacitor and its open plates see. With both on
vdd, r rose by about 2% from 1.08 V to 1.32 V (scratch ngspice runs, not kept), which took most of the
band window. The bank therefore makes its own level, ``level``, from a beta multiplier: a pair of
NMOS with a ratio of 4 and a 50 kohm rppd set a PTAT current, and 16 times that current flows
through a 15 um rppd into two diode-connected NMOS. The resistor's PTAT drop cancels the diodes'
temperature slope. The reference draws 22 uA from vdd at tt (operating point of the bank alone). A
long PMOS trickles a few tens of nA into the reference so that it cannot rest at zero current.

The level is about 0.13 V lower at ff than at ss, and that offsets the MOS corner of the node. At
a fixed supply the crossings of MIM and MOS corners now move r by at most 0.8%, and the supply
moves it by about 1.1% (see Results). The open plates sit at the level rather than at vdd, which
also keeps the switch terminals within their limits during start-up.

Level at the operating point of the bank alone (plain ngspice runs in scratch ngspice runs, not kept):

========================  =======  =======
Corner                    1.08 V   1.32 V
========================  =======  =======
tt, 27 C                  0.867    0.908
mos_ss, cap_wcs, -20 C    0.931    0.974
mos_ss, cap_wcs, 85 C     0.924    0.977
mos_ss, cap_bcs, 85 C     0.946    1.011
mos_ff, cap_bcs, -20 C    0.805    0.841
mos_ff, cap_bcs, 85 C     0.819    0.860
mos_ff, cap_wcs, 85 C     0.787    0.827
========================  =======  =======

The level moves by 36 mV to 65 mV over the supply range, and by at most 20 mV from -20 C to 85 C.
The largest supply step is at ss with bcs resistors at 85 C, where the output PMOS runs short of
headroom at 1.08 V.

Tracking
--------

A MIM of C in series with a MOS capacitor of x C moves by x/(1+x) of the MIM corner and by
1/(1+x) of the MOS corner. In this unit x is 1.38 at tt: the on-state branch is 61.9 fF in series
for a MIM of 106.7 fF (``bank_branch`` at tt), so the MOS side, switch source included, is 147 fF.
The step is 53.1 fF, half of the MIM. x was not swept again for the new level, because the
remaining spread of r comes from the supply and not from the corners.

The fine tune then took 287 fF of MIM out of each node and put about 285 fF of mostly MOS
capacitance in its place, so the node's MIM share fell and the node moved far less with the MIM
corner than the unit. band_step read 3.04% at ss_cold and ss_hot and band_above 8.09% at ff_cold
(``signoff sim`` of band). The unit's MOS capacitor was cut to 21.7 um, about the MIM's own size
with the switch source, and the MIM grew to 9.85 um square to keep the step. The ratio of r
between ss_hot and ff_cold fell from 1.083 to 1.064 (``bank_compare`` on the merged extraction):

=====================================  =======  =======  =======  =======
Figure (``bank_compare``, 9.85 um)     tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
tracking unit, band_above (%)          8.210    8.407    8.465    7.827
tracking unit, band_below (%)          8.634    8.808    8.863    8.304
tracking unit, band_step (%)           2.789    2.854    2.874    2.658
tracking unit, r                       0.05282  0.05369  0.05402  0.05078
node at code 4 (fF)                    1003     1027     1023     991.7
=====================================  =======  =======  =======  =======

These small-signal figures read lower than the transient ones of ``band`` (band_above 8.09% at
ff_cold against 7.87% here before the change), which judge the rows. The tables further down were
taken with the earlier units and were not run again. The first ``.ci/run`` with this unit gave
band_step 2.9994% at ss_hot and band_above 8.22% at ff_cold, so the MIM was trimmed to 9.75 um
square, which takes about 1% off the step at every corner.

The MOS capacitor carries about 75 mV at a held amplitude of 0.40 V differential peak, so it stays
close to linear at the level's overdrive.

Model card
----------

The kit has two parameter sets for sg13_lv_nmos. The sign-off benches simulate on the default card
(rfmode=0), so the rows are judged there, and every figure below uses it unless a table says
otherwise. Which card describes the drawn capacitor better is open, so the RF card is counted as an
uncertainty of the MOS capacitor. The RF card (rfmode=1) has other edge terms (dlq, dwq), and with
2 um fingers it made the MOS capacitor 15% larger. The capacitor now has 7 fingers of 4.3 um, which
cuts that difference to 4.4% for the same width (device runs in scratch ngspice runs, not kept, gate at
0.85 V, tt), and it moves r up by 1.2% to 1.4% at every corner and crossing. The unit is centred so
that both cards hold the band rows with margin. The RF card runs use a copy of the kit's MOS
library in which the gate, bulk and junction resistances and the NQS switch are zeroed, so that
only the card's capacitance differs.

On-state Q
----------

The default card is quasi-static and has no bulk network, so it overstates the on-state Q. With
the RF card's NQS channel and bulk network (gate and junction resistances zeroed) on the MOS
capacitors, the 1-unit branch has a Q of 10.6 at tt and 7.7 at ss_hot, and with the switches on
that card as well 8.9 at tt and 6.6 at ss_hot (``bank_branch`` with plain ngspice in
scratch ngspice runs, not kept). These are below the on-state Q of 10 that the
band plan allows. The layout must ring each MOS capacitor with substrate ties to keep the bulk
network short.

The bank's loss at code 0, where every branch is on, is what the core's code-0 loop gain must
cover. It comes from a copy of ``bank_branch`` that also prints the code-0 admittance (plain
ngspice in scratch ngspice runs, not kept):

=================================================  =======  =======  =======  =======
Bank at code 0, per node                           tt       ss_cold  ss_hot   ff_cold
=================================================  =======  =======  =======  =======
conductance, default card (uS)                     953      1264     1440     710
Q, default card                                    31.3     25.3     22.2     38.7
conductance, NQS on the MOS capacitors (uS)        1336     1688     1912     1015
conductance, NQS on capacitors and switches (uS)   1576     1968     2220     1198
=================================================  =======  =======  =======  =======

The first cut of the tracking unit gave 1426 uS and 1917 uS at ss_hot on the first and third rows
(scratch ngspice runs, not kept), so the code-0 loss did not change.

Sizes
-----

==================  ================================================  ====================
Device              Size                                              Count per node
==================  ================================================  ====================
fixed MIM           cap_cmim w=20u l=5.5u (165 fF at tt)              1
unit MIM            cap_cmim w=9.75u l=9.75u (143 fF at tt)           7
unit switch         sg13_lv_nmos w=20u l=0.13u ng=10                  7
unit MOS capacitor  sg13_lv_nmos w=21.7u l=0.3u ng=7                  7
switch gate         rhigh w=0.5u l=40u (about 110 kohm)               3
plate pull          rhigh w=0.5u l=15u (about 40 kohm)                3
inverter            sg13_lv_nmos 0.5u/0.13u, sg13_lv_pmos 1u/0.13u    9 (shared by xp, xn)
level reference     see ``design/bakline_bank.sp``                    1 (shared)
==================  ================================================  ====================

The fixed MIM is retuned with its l, at 30 fF per um, so that code 4 sits near 5.20 GHz in ``osc``
at tt with the extracted core and bank and the amplitude loop. Every unit MIM, switch and MOS
capacitor is its own instance, so each gets its own mismatch draw. The switch has an even finger
count, so its drains, on the plate, are the inner diffusions. Its fingers are 2 um wide, because
1 um fingers made the macro's transients 3.4 times slower when every finger was simulated as its own
device (``doc/failures.rst``).

The unit MIM was 8.38 um square until the crossings with bcs passives (ff_hot_low, ss_bcs_cold,
ss_bcs_hot) gave band_above of 7.99% to 8.01% on the extracted bank, and then 8.46 um. Both sizes
were centred on an extraction in which the kit computed a default junction area for every finger
that Magic had left at zero, which put about 4% more capacitance behind each MOS capacitor than
the layout has (design review R45). On the merged extraction, which keeps Magic's areas, the unit
step fell by about 4% and band_above read 7.94% at ff_cold, so the unit MIM became 8.75 um square,
and 9.75 um with the fine tune in the node (see Tracking).
``bank_steps`` on the extracted bank gives a unit step of 53.0 fF and a weight error of 1.91% at
tt, and 1.77%, 1.76% and 2.08% at ss_cold, ss_hot and ff_cold.

The tables below were taken with a fixed MIM of l=15.9u, a unit MIM of 8.38 um and a switch of
twenty 1 um fingers. With
ten 2 um fingers the schematic gives a 1-unit on-state Q of 15.46 at tt, 12.55 at ss_cold, 10.86 at
ss_hot and 19.30 at ff_cold, a 1-unit residue of 0.075, 0.069, 0.070 and 0.081, and a unit step of
54.06 fF, 56.76 fF, 56.53 fF and 51.07 fF (``bank_branch`` at the four corners).

The kit's cap_cmim has no bottom-plate capacitance. While the bank was schematic it carried an
estimate of the plate wiring of 1.25 fF for each unit on each plate, and the figures below were
taken with that estimate. The drawn bank's extraction gives 9 fF to 11 fF for each unit, most of
it inside the switch (``doc/layout.rst``), so the schematic no longer carries the estimate and the
bank's rows are judged on its extraction.

Testbenches
-----------

Three testbenches cover the bank. They run at a corner with, for example::

    signoff sim signoff/bakline.toml bank_compare --corner ss_hot
    signoff sim signoff/bakline_bank.toml bank_steps --corner ff_cold

``tb/bank_branch.sp`` holds five copies of the bank at codes 0, 1, 2, 4 and 7. It drives xp and xn
of each copy in antiphase with a 1 V ac source and runs one .ac point at 5.2 GHz. Node capacitance
and Q come from the node admittance. For each branch, the ratio of bottom-plate to node voltage
gives the on-state Q and the residue ratio without knowing the MIM value, because the MIM current
is j omega C (1 - a) for any network behind the plate. The step between code 0 and the code with
only that bit set gives the MIM itself.

``tb/bank_compare.sp`` compares the tracking unit with the plain MIM unit of the first circuit,
which it holds as its own subcircuit ``bakline_bank_plain``. The whole macro sits at its operating
point at code 4, held by a 1 uH choke across the tank nodes. The product bank alone at code 4 is
taken out of the macro's node admittance, which leaves the rest of the node (core, buffers and
wire loads) at the corner's own bias. For each code, each bank is added to that rest, and the
odd-mode resonance with the line is where the imaginary part of the node admittance plus Y11 - Y12
of ``line_q5`` is zero (an .ac sweep from 4.4 GHz to 6.4 GHz). The bench prints the frequency and
the node capacitance at 5.2 GHz of every code, band_above, band_below and band_step in percent, r,
the unit step, the node at code 4 and the on-state Q of each branch. These are small-signal
figures. The transient band sweep also holds the amplitude effect.

``tb/bank_steps.sp`` is the bench of the bank's own configuration, ``signoff/bakline_bank.toml``.
It holds four copies of the drawn bank (codes 0, 1, 2 and 4), each driven across its tank nodes
with a 1 A ac current and held at vdd - 0.72 V, about the core's drain level, by two 1 uH chokes.
The step of each branch is the capacitance at code 0 minus that with only its bit set, where the
chokes cancel. The tank nodes reach the bank's devices only through MIMs, so their DC level does
not change the steps either (the same figures to five digits with the nodes at 0 V, at vdd or left
floating). It prints weight_error_pct, the larger magnitude of the errors of the 2-unit and 4-unit
steps against 2 and 4 times the 1-unit step. The bench holds no cell but the bank, so the row is
judged on its extraction.

Results
-------

Every figure below comes from ngspice 45 on the schematic, with these PDK corners: tt (mos_tt,
res_typ, cap_typ, 27 C, 1.2 V), ss_cold (mos_ss, res_wcs, cap_wcs, -20 C, 1.08 V), ss_hot (mos_ss,
res_wcs, cap_wcs, 85 C, 1.08 V) and ff_cold (mos_ff, res_bcs, cap_bcs, -20 C, 1.32 V). Capacitance
is per node against the odd-mode virtual ground.

Band figures in small signal (``bank_compare`` at each corner, ``make design-benches``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
tracking unit, band_above (%)          8.391    8.383    8.391    8.296
tracking unit, band_below (%)          8.798    8.800    8.812    8.716
tracking unit, band_step (%)           2.852    2.849    2.851    2.819
tracking unit, r                       0.05402  0.05342  0.05346  0.05406
tracking unit, unit step (fF)          53.15    55.81    55.57    50.17
tracking unit, node at code 4 (fF)     983.9    1044.7   1039.3   928.1
tracking unit, on-state Q, 1-unit      14.88    11.80    10.30    18.85
plain unit, band_above (%)             8.735    9.097    9.111    8.253
plain unit, band_step (%)              2.963    3.088    3.091    2.795
plain unit, r                          0.05607  0.05744  0.05753  0.05399
=====================================  =======  =======  =======  =======

The same bench was run with plain ngspice at the 16 crossings of MOS corner (ss, ff), passive
corner (bcs, wcs, resistors with capacitors), temperature (-20 C, 85 C) and supply (1.08 V,
1.32 V), on both model cards (scratch ngspice runs, not kept):

=======================================  ==========  ==========  =======  ==========  ==========
Crossing                                 band_above  band_step   r        above, RF   step, RF
=======================================  ==========  ==========  =======  ==========  ==========
mos_ss, bcs, -20 C, 1.08 V               8.179       2.777       0.05337  8.293       2.816
mos_ss, bcs, -20 C, 1.32 V               8.268       2.809       0.05397  8.384       2.849
mos_ss, bcs, 85 C, 1.08 V                8.194       2.782       0.05346  8.305       2.820
mos_ss, bcs, 85 C, 1.32 V                8.296       2.818       0.05411  8.409       2.858
mos_ss, wcs, -20 C, 1.08 V (ss_cold)     8.383       2.849       0.05342  8.512       2.893
mos_ss, wcs, -20 C, 1.32 V               8.480       2.884       0.05406  8.612       2.930
mos_ss, wcs, 85 C, 1.08 V (ss_hot)       8.391       2.851       0.05346  8.517       2.894
mos_ss, wcs, 85 C, 1.32 V                8.496       2.889       0.05413  8.624       2.934
mos_ff, bcs, -20 C, 1.08 V               8.227       2.794       0.05359  8.347       2.835
mos_ff, bcs, -20 C, 1.32 V (ff_cold)     8.296       2.819       0.05406  8.416       2.860
mos_ff, bcs, 85 C, 1.08 V                8.251       2.802       0.05373  8.368       2.842
mos_ff, bcs, 85 C, 1.32 V                8.325       2.828       0.05422  8.443       2.869
mos_ff, wcs, -20 C, 1.08 V               8.444       2.870       0.05372  8.580       2.917
mos_ff, wcs, -20 C, 1.32 V               8.520       2.898       0.05421  8.657       2.945
mos_ff, wcs, 85 C, 1.08 V                8.453       2.873       0.05377  8.586       2.919
mos_ff, wcs, 85 C, 1.32 V                8.534       2.902       0.05428  8.668       2.949
=======================================  ==========  ==========  =======  ==========  ==========

Over the four corners and the 16 crossings, r spreads by 1.017 on the default card and by 1.019 on
the RF card, against 1.045 for the first cut of the tracking unit (scratch ngspice runs, not kept).
Both rows hold with margin on both cards: band_above is at least 8.179% (2.2% above its limit,
default card, ss with bcs, -20 C, 1.08 V) and band_step at most 2.949% (1.7% below its limit, RF
card, ff with wcs, 85 C, 1.32 V). Most of the remaining spread is the supply, which still moves the
core's share of the node and the switch gates.

The transient band sweep (``band``) has not been run on this unit yet, so the transient figures of
the first cut no longer apply. Note that the unit is centred on the small-signal window, and the
compression at the held 0.40 V is about 1% (an estimate). With the extracted bank and core, ``band``
at tt gives band_above 8.31%, band_below 8.79%, band_step 2.80% and band_error 0.05%
(``signoff sim signoff/bakline.toml band --corner tt``). The other corners have not been run on
the extracted bank.

Branch figures (``bank_branch`` at each corner, ``make design-benches``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
unit step, fF (code 0 to 7, over 7)    53.15    55.81    55.57    50.17
bank at code 0, fF                     911.4    978.8    977.8    841.4
bank at code 4, fF                     698.5    755.3    755.2    640.4
bank at code 7, fF                     539.4    588.2    588.8    490.3
bank Q at code 4                       52.2     43.6     38.2     62.4
1-unit branch, on-state Q              14.88    11.80    10.30    18.85
2-unit branch, on-state Q              15.03    11.85    10.35    19.16
4-unit branch, on-state Q              15.11    11.87    10.37    19.31
1-unit branch, residue ratio           0.085    0.079    0.079    0.092
2-unit branch, residue ratio           0.080    0.075    0.075    0.087
4-unit branch, residue ratio           0.078    0.073    0.073    0.085
4-unit branch off (residue at code 4)  33.34    33.99    34.25    32.57
1-unit branch step, fF                 52.88    55.57    55.34    49.88
1-unit branch MIM, fF                  106.7    117.2    117.2    96.1
pull conductance, open branch, uS      18-19    13-14    17       22
=====================================  =======  =======  =======  =======

The residue stays under 0.1 of the branch MIM at every corner with the plate wiring counted. Note
that with the switches on the RF card as well, the 1-unit residue at ff_cold reaches 0.100
(scratch ngspice runs, not kept), so the card of the switch is the next thing to settle.

Start-up at full amplitude (plain ngspice transients of the macro at ff_cold with the present tail,
codes 4 and 7, 40 ns, in scratch ngspice runs, not kept): the differential amplitude peaks at 1.10 V and
1.18 V. An open plate then reaches at most 1.33 V (the first cut reached 1.84 V with its plates on
vdd, scratch ngspice runs, not kept), and the
open switch sees at most 1.11 V drain to gate and 1.13 V drain to source, inside the kit's 1.6 V.
At this amplitude the open plates draw about 1 uA each from the level, which falls by 22 mV at
code 4 and by 42 mV at code 7. The amplitude loop will cut this, but the transient band sweep
will see it until then.

Binary weighting (``bank_steps`` at each corner, ``signoff sim signoff/bakline_bank.toml``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
2-unit step over 1-unit step           2.0087   2.0074   2.0073   2.0102
4-unit step over 1-unit step           4.0261   4.0223   4.0219   4.0306
weight_error_pct                       0.65     0.56     0.55     0.77
=====================================  =======  =======  =======  =======

The 1-unit branch step is about 0.7% below a quarter of the 4-unit step because its pair of pull
resistors and its plate wiring serve a single unit. The limit of bank_weighting is 3%.
