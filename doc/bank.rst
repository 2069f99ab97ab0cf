Band bank
=========

The band bank ``bakline_bank`` sets the band of the oscillator by adding capacitance to both tank
nodes. Each node carries a fixed MIM and three binary-weighted branches of 1, 2 and 4 units. A
branch is a MIM from each node to its own bottom plate with a differential NMOS switch between the
two plates. A set bit opens its switch and removes its capacitance, so the frequency rises with the
code.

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

One inverter for each bit drives its switch gates with the inverted bit. The bottom plates are
pulled to the bit level through rppd resistors, so a closed switch sits at vss with its full gate
drive and an open switch has its junctions reverse-biased by vdd. In the odd mode the switch gates
and the middle of each channel lie on the virtual ground, so the inverters carry no RF current.

An open branch leaves its MIM in series with the plate junctions, the switch overlap and the pull
resistor. This residue does not follow the ±10% MIM corners. You should keep it small because it
narrows the band window, and a wider switch raises the on-state Q only at the cost of more residue.

Sizes
-----

==================  =============================================  ====================
Device              Size                                           Count per node
==================  =============================================  ====================
fixed MIM           cap_cmim w=20u l=16.55u (497 fF at tt)         1
unit MIM            cap_cmim w=6.3u l=6.31u (60.6 fF at tt)        7
unit switch         sg13_lv_nmos w=9.45u l=0.13u ng=9              7 (shared by xp, xn)
plate pull          rppd w=0.5u l=20u (about 10 kohm)              3
inverter            sg13_lv_nmos 0.5u/0.13u, sg13_lv_pmos 1u/0.13u 3 (shared by xp, xn)
==================  =============================================  ====================

The fixed MIM is retuned with its l, at 30 fF per um. Every unit MIM and every unit switch is its
own instance, so each gets its own mismatch draw.

Branch testbench
----------------

The testbench ``tb/bank_branch.sp`` holds five copies of the bank at codes 0, 1, 2, 4 and 7. It
drives xp and xn of each copy in antiphase with a 1 V ac source and runs one .ac point at 5.2 GHz.
Node capacitance and Q come from the node admittance. For each branch, the ratio of bottom-plate to
node voltage gives the on-state Q and the residue ratio without knowing the MIM value, and the
step between code 0 and the code with only that bit set gives the MIM itself.

To run it at a corner, use::

    signoff sim signoff/bakline.toml bank_branch --corner ss_cold

The deck contains no models, temperature or supply value. To run it with plain ngspice, put the
corner's ``.lib`` lines for cornerMOSlv.lib, cornerRES.lib and cornerCAP.lib, its ``.temp`` and
``.param vdd`` ahead of an ``.include`` of ``design/bakline_bank.sp``, and start ngspice in a folder
that holds the PDK's .spiceinit with PDK_ROOT and PDK set.

Results
-------

Every figure below comes from one run of ``tb/bank_branch.sp`` on the schematic at each corner
(``make design-benches``),
with ngspice 45 and these PDK corners: tt (mos_tt, res_typ, cap_typ, 27 C, 1.2 V), ss_cold (mos_ss,
res_wcs, cap_wcs, -20 C, 1.08 V), ff_cold (mos_ff, res_bcs, cap_bcs, -20 C, 1.32 V) and ss_hot
(mos_ss, res_wcs, cap_wcs, 85 C, 1.08 V). Capacitance is per node against the odd-mode virtual
ground.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ff_cold  ss_hot
=====================================  =======  =======  =======  =======
unit step, fF (code 0 to 7, over 7)    55.24    60.67    49.64    60.43
bank at code 0, fF                     921.3    1010.1   831.1    1008.8
bank at code 4, fF                     699.7    766.8    631.9    766.4
bank at code 7, fF                     534.7    585.4    483.6    585.8
bank Q at code 4                       43.3     34.4     53.3     30.5
1-unit branch, on-state Q              13.76    10.22    18.82    8.85
2-unit branch, on-state Q              13.73    10.20    18.79    8.83
4-unit branch, on-state Q              13.72    10.19    18.77    8.82
1-unit branch, residue ratio           0.092    0.086    0.099    0.087
2-unit branch, residue ratio           0.084    0.079    0.090    0.079
4-unit branch, residue ratio           0.080    0.076    0.085    0.076
4-unit branch off (residue at code 4)  19.46    20.16    18.69    20.26
1-unit branch step, fF                 54.68    60.13    49.06    59.89
pull conductance, open branch, uS      80-82    74-76    88-91    73-75
=====================================  =======  =======  =======  =======

The unit step at tt is 0.0552 of the 1.0 pF node at code 4. The on-state Q of 10 to 15 holds at
ss_cold and falls to 8.8 at ss_hot, where the switch resistance rises with temperature.

The 1-unit branch carries a whole pair of pull resistors for one unit, so its residue ratio is the
largest and its step is 1% below the mean unit step. Note that a longer pull resistor lowers its
conductance but adds plate capacitance (l=60u with a 9.6u switch gave a 1-unit residue ratio of 0.126
at ff_cold), and that the 4-unit residue at code 4 sits at the 20 fF switch budget at the slow corners.
