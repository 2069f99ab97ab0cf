Design review
=============

The plan was reviewed before any design work by hand calculation on the PDK's model parameters.
Each finding below gives the failing case, its severity, the fix and the test or run that covers
it. A finding whose test does not exist yet is listed in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - R1
     - With the line shorting xp to xn at DC, a core with both pairs DC-coupled needs
       V_GSn + V_SGp of 1.36 V at tt and 1.48 V at ss, -20 C, so the tail node sits below vss.
     - high
     - Only the PMOS pair is DC cross-coupled. The NMOS gates are MIM-coupled and biased by rppd
       from ngate, which a replica of one core NMOS at its current density sets.
     - ``core_ac`` at ss_cold prints tail V_DS 0.124 V, NMOS V_DS 0.213 V (exists). ``osc`` at
       ss_cold starts and settles (exists).
   * - R2
     - A loop gain of 3 costs three times the 150 fF core budget per node.
     - high
     - Loop gain about 2 at tt and at least 1.6 at ss_cold, L = 0.13 um, core capacitance counted.
     - ``core_ac`` prints loop gain and core capacitance per node at every corner (exists). The
       loop gain of 2.24 at tt and 2.00 at ss_cold costs 235 fF per node, over the budget; see
       ``doc/failures.rst``.
   * - R3
     - With 24% of the node not MIM, the cap corners close the band window (7.94% above at
       ff_cold, a 3.09% step at ss).
     - high
     - Non-MIM share held to 20% of the 1.0 pF node, r centred at 0.0552, a tracking unit as the
       fallback.
     - ``band`` at every corner (exists) and the non-MIM share from ``core_ac`` and
       ``bank_branch`` (exist). The share is 31% and band_above and band_step are missed after
       three attempts. A second cause, the fall of frequency with amplitude, which spans 0.57 V
       to 1.06 V across the corners, is described in ``doc/failures.rst``. Both rows stay in
       ``signoff/pending``.
   * - R4
     - Switches sized for an on-state Q of 40 leave a junction residue of 0.5 to 0.8 of the MIM.
     - high
     - Differential switch between the bottom plates, plates pulled to vdd when open, residue at
       most 0.1 of the branch MIM, on-state Q of 10 to 15.
     - ``bank_branch`` at ss_cold and ff_cold (exists). Residue 0.076 to 0.099, on-state Q 10.2
       at ss_cold and 8.8 at ss_hot.
   * - R5
     - The lossless line length puts code 4 at 5.095 GHz, at the edge of freq_typ.
     - high
     - The line is sized from the lossy odd-mode resonance (4.428 mm for 1.0 pF per node).
     - ``tests/test_line.py`` compares the lossy resonance with the ladder's .ac in ngspice
       (exists). ``osc`` at tt gives 5.2005 GHz (exists).
   * - R6
     - Solving the model with (Y11 - Y12)/2 against a per-node capacitance gives 3.78 GHz.
     - high
     - Each node sees Y11 - Y12 to its virtual ground in parallel with its own admittance.
     - ``tests/test_line.py``: a lossless 4.59 mm line with 1.0 pF per node gives 5.200 GHz within
       0.1% (exists). The model itself is not built yet.
   * - R7
     - If en low grounds nbias, the reference takes 9 ns to 20 ns to charge it before growth starts.
     - high
     - iref flows while en is low, and en closes series switches in the tail and sink branches.
     - ``enable`` toggles en high, low and high at ss_cold (exists): 4.18 ns and 4.25 ns.
       ``startup_mismatch`` at ss_cold and ss_hot (exists).
   * - R8
     - A dead, cut-off or still-growing run prints passing figures.
     - high
     - A figure is printed only after the run reached its stop time and the amplitude over the last
       5 ns is above 0.1 V and flat within 2%.
     - ``tests/test_measure.py``: a 1 mV ring, a growing sine cut off early, a still-growing
       sine, a truncated and a missing raw file must fail (exists).
   * - R9
     - Transients of 20 ns take their frequency before the amplitude settles.
     - medium
     - band and push run 30 ns and measure over the last 10 ns behind the settle gate of R8.
     - ``band`` and ``push`` at ss_cold and ss_hot (exist).
   * - R10
     - At Q = 1.84 the line resonates near 4.5 GHz with about 100 ohm, so the core cannot start.
     - low (stretch)
     - Budgets corrected, lowq prints its frequency, the stretch row stays open.
     - ``lowq`` at tt (exists): no start. The ladder gives 4.36 GHz and 95 ohm with 1 pF per node.

Findings on the model plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - M1
     - The NMOS gates are MIM-coupled, so a .dc sweep of xp against xn leaves them at ngate and
       shows only the PMOS pair. The describing function then has no amplitude, or one that
       ignores the NMOS pair.
     - high
     - Drive xp and xn with a differential sine at f0 at several amplitudes in short transients,
       take the fundamental of the core current, and compare the resulting amplitude with the
       oscillator transient.
     - Not built yet (the model waits, see ``signoff/pending``).

Changes since the review
------------------------

The core was sized up to reach the loop gain of R2 at ss_hot. It now takes 4.0 mA against the
planned 2.0 mA to 3.0 mA and adds 235 fF per node against 150 fF, so the non-MIM share of the node
is 31% against 20%. This change of budget has not been reviewed yet and is listed in
``signoff/pending``. The band attempts also found that the spread of amplitude across the corners
closes the band window, which the plan did not budget. The amplitude control that would fix it is
a change of architecture and needs a review before it is built.
