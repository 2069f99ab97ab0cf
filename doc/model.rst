bakline model
=============

The model in ``bakline/model.py`` predicts the oscillation frequency, the amplitude and the phase
noise of bakline from short block simulations, so you can see why the transistor transient lands
where it does and how far each block moves it. The bench ``model`` (``bakline/model_bench.py``)
runs those simulations through signoff at a corner, with the same header and cell netlists as the
rows, and prints the model's figures next to a transistor transient of its own.

Odd mode
--------

Both nodes swing in antiphase, so the line's midpoint is a virtual ground and each node sees the
line's odd-mode admittance ``Y11 - Y12`` to that ground, in parallel with its own node admittance.
The bench takes the line's two-port admittance from an .ac run of ``line_q5`` (port 2 shorted),
turns it into the ABCD matrix at each frequency, and forms

.. math::

   Y_\mathrm{line} = Y_{11} - Y_{12} = \frac{D + (AD - BC)}{B}

The node admittance is per node too: the node pair is driven with a differential current and
``Y = 2 / (v_p - v_n)``. The small-signal resonance is the frequency at which
``Im(Y_line + Y_node)`` rises through zero. The bench refuses a sweep with no crossing, or with
more than one. Note that ``(Y11 - Y12) / 2`` is the admittance from node to node, and solving that
against a per-node capacitance puts an ideal 4.59 mm line with 1.0 pF per node at 3.77 GHz instead
of 5.195 GHz (``tests/test_model.py``).

Describing function
-------------------

The NMOS gates are MIM-coupled, so a .dc sweep of xp against xn would leave them at ngate and show
only the PMOS pair. The bench therefore drives the node pair with a floating differential sine at
the small-signal resonance, with the line ladder across the drive so that the common mode sees the
line's even mode as in the oscillator. The fundamental of the current into each node over the last
four periods of a 3 ns run, divided by the fundamental of the node voltage, is the node's
large-signal admittance. Its real part holds the core's negative conductance and the loss of the
bank, the buffers and the detector; its imaginary part is the node capacitance at that swing.

The amplitude loop is opened for these runs. Its steal output is held at the ctrl voltage by a
source that takes its current, and a fixed current source steals from ctrl in its place. The grid
covers per-node amplitudes of 0.12 V to 0.5 V and steals of 0 uA to 390 uA (32 transients).

Amplitude loop
--------------

The DC operating point sees no swing, so at DC the loop gives the full tail. The bench closes the
loop in Python instead. A .dc sweep drives the detector's gates apart around ngate and records the
detector's output (the voltage across its 500 ohm degeneration, ``det_s - sink``) and the steal into
ctrl. At a node amplitude ``A`` the detector's gates swing ``2 k A`` differentially, where ``k`` is
the gate-to-node ratio read from the driven runs (about 0.67). The mean of the detector's static
output over one cycle of that sine sets the steal through the swept map, because the error node's
500 fF averages the detector current over many cycles and the rest of the loop is static. The node
admittance at that steal is interpolated from the grid.

Amplitude and frequency
-----------------------

The amplitude is where the node's large-signal conductance cancels the line's per node:

.. math::

   \mathrm{Re}\,Y_\mathrm{node}(A) + \mathrm{Re}\,Y_\mathrm{line}(f) = 0

The frequency is then solved again with the node's susceptance at that amplitude, taken as a
capacitance ``C(A) = Im Y_node(A) / (2 pi f_drive)``, because the node capacitance moves with the
swing. The bench fails if the core does not start at the smallest amplitude of the grid or has not
limited by its largest.

Phase noise
-----------

Phase noise is a Leeson estimate at 1 MHz offset, and every figure and plot of it is labelled as
such:

.. math::

   \mathcal{L}(\Delta f) = 10 \log_{10}\left[\frac{2 F k T}{P_s}
   \left(1 + \left(\frac{f_0}{2 Q \Delta f}\right)^2\right)\right]

The tank is the line, the node capacitance at the amplitude, and the loss of the node without the
core and the detector (bank, buffers and wire loads, from an .ac run of a copy of the top level
without those two blocks). ``Q`` is half of ``f0`` times the slope of the tank impedance's phase.
``P_s = A^2 G_tank`` is the power that both nodes spend in the tank. ``F`` comes from a .noise run
of the whole node at the solved steal: the nodes are shorted to each other at RF through 1 F, and
the noise current in that short is the node's odd-mode noise ``S_node``. With the line's own
thermal share added, ``F = (S_node + 2 k T G_line) / (2 k T G_tank)``, because a conductance ``G``
on each node gives an odd-mode noise current of ``2 k T G``. The .noise run uses the Sparse solver,
because KLU breaks .noise. The kit's rppd resistors make thermal noise in .noise (9.04 nV/rtHz for
a 4.96 kohm rppd against 9.07 nV/rtHz from 4kTR, ``tests/test_model.py``).

The fine tune adds frequency noise from its own bias network. Noise on a segment's channel node
moves that segment's capacitance as vtune would, so it becomes frequency noise:

.. math::

   \mathcal{L}_{fm}(\Delta f) = 10 \log_{10}\left[\frac{K_{VCO}^2 S_v}{2 \Delta f^2}\right],
   \qquad S_v = \sum_i \frac{s_i^2}{2} S_i

``K_VCO`` is the slope of the small-signal resonance between vtune 0.50 V and 0.60 V. ``S_i`` is the
noise density at segment i's channel node at 1 MHz, from a .noise run of the tune alone with its
tank nodes held and vtune ideal (the PLL's own noise on vtune is not the tune's). ``s_i`` is the
segment's share of the tune's capacitance step around 0.55 V, from the channel voltages of two
driven copies of the tune. Each node's segments move the frequency half as much as vtune does and
their noise is independent of the other node's, which gives the factor of one half. The reported
``pn_dbc`` is the Leeson estimate and this term added as powers, and ``pn_leeson_dbc`` and
``pn_fm_dbc`` give the two parts.

The estimate leaves out the cyclostationary switching of the core, which makes the real noise
factor differ from the one at the DC bias, and flicker noise upconversion, which dominates close to
the carrier. Treat it as a budget figure, not a measurement.

Runs
----

At each corner the bench runs, three ngspice processes at a time (model_start also at vtune 0.50 V
and 0.60 V for K_VCO):

======================  ====================================================================
Deck                    What it gives
======================  ====================================================================
tb/osc.sp               the transistor transient at code 4, for freq_error_pct
tb/model_start.sp       the line's two-port, the node at the start-up bias, the passive node
tb/model_loop.sp        the detector's output and the steal against the gate voltage
tb/model_drive.sp       one deck for each steal, eight driven transients each, tune left out
tb/model_tune_drive.sp  the fine tune alone under the same eight drives
tb/model_tune_noise.sp  noise at the tune's channel nodes, each segment's share of K_VCO
tb/model_noise.sp       odd-mode noise current at the solved steal and frequency
tb/model_bias.sp        branch currents and the node's small-signal resonance at that steal
======================  ====================================================================

The bench copies of the top level are written by ``bakline/topology.py`` from ``design/bakline.sp``
into the run folder, so they cannot drift from the product netlist. It prints freq_ghz,
amplitude_v (per node, peak), tail_ma, steal_ua, f_small_ghz (small-signal resonance at the
oscillation bias), osc_freq_ghz, freq_error_pct, q, noise_factor, kvco_mhz_per_v, tune_sv,
pn_leeson_dbc, pn_fm_dbc and pn_dbc, and writes them to
``model.json`` in the run folder. ``make model`` runs it at tt (``CORNER=ss_hot`` for another
corner). Any ngspice error, a missing or garbled raw file, or a solve that does not converge makes
it exit non-zero without a figure.

Results
-------

These figures come from the bench model of the ``.ci/run`` on a clean clone of commit 69afac1. The
drawn core, tail mirror and bank are extracted, with each device's fingers merged; the level loop
and the buffers are schematic. The amplitudes are per node, peak; the osc amplitude is half the
differential one of the bench's own transient.

============================  ========  ========  ========  ========
Figure                        tt        ss_cold   ss_hot    ff_cold
============================  ========  ========  ========  ========
model frequency, GHz          5.1930    5.0422    5.0464    5.3449
osc frequency, GHz            5.1926    5.0407    5.0432    5.3439
freq_error_pct                0.007     0.029     0.065     0.019
small-signal, osc bias, GHz   5.1889    5.0502    5.0548    5.3309
model amplitude, V            0.251     0.209     0.208     0.268
osc amplitude, V              0.246     0.212     0.212     0.259
tail current, mA              1.57      1.73      1.95      1.41
steal, uA                     236       181       154       277
node capacitance, fF          1003      1068      1066      943
Q                             4.59      4.41      4.36      4.78
noise factor F                3.12      3.36      3.25      3.21
P_s, mW                       0.482     0.355     0.357     0.514
pn_dbc at 1 MHz (estimate)    -107.6    -106.6    -105.2    -108.6
============================  ========  ========  ========  ========


The model's frequency lies 0.007% to 0.065% above the transient's, within the 1% of
model_agreement at every corner, and its amplitude within 4%. In the sign-off run of commit
6e1ae72, on the extraction with the kit's default areas and with the drive runs in trapezoidal
integration (``doc/failures.rst``), it was 0.05% to 0.12%. Without the amplitude, the small-signal resonance at
the oscillation bias differs from the transient by up to 0.25% (ff_cold), and the start-up bias
(full tail) moves it further, which is why the amplitude must be solved first (design review R20).
The worst phase-noise estimate is -105.2 dBc/Hz at ss_hot, 5 dB inside the -100 dBc/Hz of
phase_noise, and tt meets the stretch row's -107 dBc/Hz by 0.65 dB. The amplitude is held small by
the loop (about 0.2 V to 0.28 V per node), so the signal power and with it the phase noise are set
by the loop's set point more than by the tank. Because P_s grows with the square of the
amplitude, a set point 20% higher would lower the estimate by about 1.6 dB if F and Q stayed as
they are.

With the planted fault bank_bits_swapped applied, the model at tt gave 4.952 GHz at code 4 against
the transient's 4.947 GHz on the extraction before the fingers were merged, so the model follows
the bank's weighting as the transistors do. The fault is now caught by bank_weighting on the
bank's own bench.
