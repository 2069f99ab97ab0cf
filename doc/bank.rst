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
takes part of the unit out of the MIM corner and gives it the MOS corner instead.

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

One inverter for each bit drives the gate line of its branch with the inverted bit. The gate line
holds the switch gates and the MOS capacitor gates. The bottom plates are pulled to the bit level
through rppd resistors.

With the bit clear, the gate line is at vdd and the plates are at vss. The switches conduct, the
MOS node behind each switch sits at vss, and the MOS capacitor is in strong inversion with the
full supply across its oxide. Each node then sees the MIM in series with the switch and the MOS
capacitor to the gate line. In the odd mode the gate lines lie on the virtual ground, because the
MOS capacitor currents of xp and xn cancel there, so the inverters carry no RF current.

With the bit set, the gate line is at vss and the plates are at vdd, so the switch drains are
reverse-biased. The MOS node behind an open switch has no pull of its own and settles from leakage
(near 0.2 V in the operating point). The MOS capacitor is hidden behind the switch's small
off-state capacitance, so the residue of an open branch is only the plate's junction, the switch
overlap and the pull resistor, in series with the MIM.

The MOS capacitor must sit behind the switch. With the capacitor between the MIM and the plate and
its gate on the MIM side (a differential switch between the plates, as in the first circuit), its
gate-to-bulk depletion capacitance stays on the plate side of the open branch. ``tb/bank_branch.sp``
on such a copy of the bank gave a residue of 0.19 of the MIM at tt and 0.20 at ff_cold, twice the
limit of 0.1.

Tracking
--------

A MIM of C in series with a MOS capacitor of x C moves by x/(1+x) of the MIM corner and by
1/(1+x) of the MOS corner. A MOS capacitor of L = 0.3 um in inversion, seen from its channel, moves
against the MIM, by -3.0% at ss_cold, -3.5% at ss_hot and +3.6% at ff_cold.
The ratio x was swept with the unit step held near the centre of the band window, and band_above
came out equal at the slow corners and ff_cold at x = 1.7, where the unit is 0.62 of its MIM. x is
below the 2 that the node alone suggests because the line's corner-free share lowers the tank's
own MIM fraction.

The MOS capacitor carries about 75 mV at a held amplitude of 0.40 V differential peak, far below
its overdrive of about 0.6 V at 1.08 V, so it stays close to linear.

Note that the kit's MOS model at rfmode=0 is quasi-static and does not show the channel
resistance of the MOS capacitor in the .ac analysis. The DC channel resistance of one unit's
capacitor is 58 ohm at ss_hot. Driven from both ends as a capacitor, that is about 5 ohm in
series, which gives a channel Q of about 100 and lowers the on-state Q at ss_hot from the printed
10.2 to about 9.2. This is an estimate, not a simulated figure. The rfmode=1 model is no help
here, because it adds a fixed gate resistance of about 40 ohm regardless of size.

The device figures above (the MOS corners, the channel resistance and the bias of the
open MOS node) come from .ac and operating-point runs of single devices in scratch decks, which
are not kept in the repository. The sweep of x used copies of ``tb/bank_compare.sp``.

Sizes
-----

==================  ================================================  ====================
Device              Size                                              Count per node
==================  ================================================  ====================
fixed MIM           cap_cmim w=20u l=15.8u (474 fF at tt)             1
unit MIM            cap_cmim w=8.1u l=8.1u (99.7 fF at tt)            7
unit switch         sg13_lv_nmos w=18u l=0.13u ng=18                  7
unit MOS capacitor  sg13_lv_nmos w=28u l=0.3u ng=14                   7
plate pull          rppd w=0.5u l=20u (about 10 kohm)                 3
inverter            sg13_lv_nmos 0.5u/0.13u, sg13_lv_pmos 1u/0.13u    3 (shared by xp, xn)
==================  ================================================  ====================

The fixed MIM is retuned with its l, at 30 fF per um. It is sized so that the node at code 4 stays
within 2 fF of the first circuit's 985 fF (``bank_compare`` at tt), and it will be retuned once the amplitude loop sets the
large-signal node. Every unit MIM, switch and MOS capacitor is its own instance, so each gets its
own mismatch draw. The switch has an even finger count, so its drains, on the plate, are the inner
diffusions and the plate junction stays small.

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
It loads four copies of the bank (codes 0, 1, 2 and 4) each with its own ``line_q5`` and drives
the tank nodes with a 1 A ac current. The step of each branch is the capacitance at code 0 minus
that with only its bit set, where the line cancels. It prints weight_error_pct, the larger
magnitude of the errors of the 2-unit and 4-unit steps against 2 and 4 times the 1-unit step. The
bank has no layout yet, so this row stays pending until the bank is drawn and extracted.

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
tracking unit, band_above (%)          8.432    8.386    8.391    8.359
tracking unit, band_below (%)          8.843    8.813    8.823    8.778
tracking unit, band_step (%)           2.862    2.846    2.847    2.837
tracking unit, r                       0.05430  0.05348  0.05352  0.05447
tracking unit, unit step (fF)          53.38    55.83    55.57    50.48
tracking unit, node at code 4 (fF)     983.1    1044     1038     926.8
tracking unit, on-state Q, 1-unit      14.45    11.54    10.17    18.18
plain unit, band_above (%)             8.735    9.097    9.111    8.253
plain unit, band_below (%)             9.107    9.409    9.430    8.707
plain unit, band_step (%)              2.963    3.088    3.091    2.795
plain unit, r                          0.05607  0.05744  0.05753  0.05399
plain unit, unit step (fF)             55.24    60.67    60.43    49.64
plain unit, node at code 4 (fF)        985.1    1056     1051     919.5
plain unit, on-state Q, 1-unit         13.76    10.22    8.85     18.82
=====================================  =======  =======  =======  =======

Over the four corners r spreads by 1.019 with the tracking unit against 1.066 with the plain unit,
and band_above by 1.009 against 1.104. The tracking unit is centred in the window: at the worst
corners band_above is 4.5% above its 8% and band_step is 4.6% below its 3%. The 2-unit and
4-unit branches have an on-state Q of 10.5 and 10.6 at ss_hot (the 1-unit branch carries a whole
pair of pull resistors for one unit).

The transient band sweep (``band`` on the schematic at each corner, with the present tail and no
amplitude loop) gives these figures, against those of the first circuit in parentheses:

=====================  ===============  ===============  ===============  ===============
Figure                 tt               ss_cold          ss_hot           ff_cold
=====================  ===============  ===============  ===============  ===============
band_above (%)         7.99 (8.27)      8.21 (8.91)      8.22 (8.92)      7.67 (7.58)
band_step (%)          2.71 (2.80)      2.77 (3.011)     2.78 (3.015)     2.61 (2.57)
=====================  ===============  ===============  ===============  ===============

band_step is now met at every corner. band_above falls short of its small-signal figure by 2.1% at
ss_hot, 5.3% at tt and 8.2% at ff_cold, which follows the amplitude of each corner, so band_above at
tt and ff_cold waits for the amplitude loop. Note that the unit is centred on the small-signal
window. Scaled with the square of the first circuit's amplitudes, the compression at the held
0.40 V comes to about 1% (an estimate), and the unit step should then rise by about 1% to keep the
margins equal.

The same bench was run with plain ngspice at the crossings of transistors against passives and of
temperature against supply, outside the sign-off corners:

===========================================  ==========  ==========  =======  ==========
Crossing                                     band_above  band_step   r        plain above
===========================================  ==========  ==========  =======  ==========
mos_ss, cap_bcs, res_bcs, -20 C, 1.08 V      8.089       2.743       0.05289  8.217
mos_ss, cap_bcs, res_bcs, 85 C, 1.08 V       8.100       2.746       0.05296  8.239
mos_ff, cap_wcs, res_wcs, -20 C, 1.32 V      8.691       2.953       0.05522  9.149
mos_ff, cap_wcs, res_wcs, 85 C, 1.08 V       8.533       2.897       0.05426  9.077
mos_ff, cap_bcs, res_bcs, 85 C, 1.08 V       8.215       2.786       0.05357  8.198
===========================================  ==========  ==========  =======  ==========

With the crossings, r spreads by 1.044 and band_above by 1.074 with the tracking unit, and both
rows still hold in small signal (8.089% and 2.953%). The plain unit reaches a band_step of 3.108%
at the fast, cold crossing with wcs passives. The crossings in which MIM and MOS move the same way
are the ones that the tracking unit cannot follow, so they set its remaining spread.

Branch figures (``bank_branch`` at each corner, ``make design-benches``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ff_cold  ss_hot
=====================================  =======  =======  =======  =======
unit step, fF (code 0 to 7, over 7)    53.38    55.83    50.48    55.57
bank at code 0, fF                     911.7    978.3    841.6    977.0
bank at code 4, fF                     697.7    754.6    639.1    754.3
bank at code 7, fF                     538.0    587.5    488.2    588.0
bank Q at code 4                       45.1     39.0     51.2     35.0
1-unit branch, on-state Q              14.45    11.54    18.18    10.17
2-unit branch, on-state Q              15.10    11.94    19.23    10.47
4-unit branch, on-state Q              15.44    12.15    19.80    10.63
1-unit branch, residue ratio           0.093    0.087    0.099    0.088
2-unit branch, residue ratio           0.088    0.083    0.094    0.083
4-unit branch, residue ratio           0.086    0.081    0.092    0.081
4-unit branch off (residue at code 4)  34.31    35.55    32.94    35.71
1-unit branch step, fF                 52.99    55.48    50.07    55.22
1-unit branch MIM, fF                  99.71    109.5    89.85    109.6
pull conductance, open branch, uS      80-82    74-76    88-90    73-74
=====================================  =======  =======  =======  =======

The residue stays under 0.1 of the branch MIM at every corner. Note that the unit MIM is 1.65
times that of the plain unit for the same step, so the 4-unit residue at code 4 is 34 fF against
the 20 fF of the first circuit, and it counts toward the node at code 4.

Binary weighting (``bank_steps`` at each corner, ``signoff sim signoff/bakline_bank.toml``):

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
2-unit step over 1-unit step           2.0129   2.0114   2.0112   2.0149
4-unit step over 1-unit step           4.0380   4.0337   4.0329   4.0433
weight_error_pct                       0.95     0.84     0.82     1.08
=====================================  =======  =======  =======  =======

The 1-unit branch step is about 1% below a quarter of the 4-unit step because its pair of pull
resistors serves a single unit. The limit of bank_weighting is 3%.
