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
     - ``tests/test_line.py`` and ``tests/test_model.py``: a lossless 4.59 mm line with 1.0 pF per
       node gives 5.195 GHz, within 0.1% of 5.200 GHz, through the model's ABCD and odd-mode
       equations; the node-to-node form gives 3.77 GHz (exists). The bench ``model`` solves each
       corner this way (``doc/model.rst``).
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
     - The bench ``model`` drives the node pair with a floating differential sine at eight
       amplitudes and four fixed steals (``tb/model_drive.sp``). Its amplitude is within 4% of
       the osc transient's and its frequency within 0.13% at every corner
       (``doc/model.rst``).

Findings on the first circuit
-----------------------------

The first circuit on transistors was measured at every corner (branch currents from 0 V probes in a
scratch copy of the top level, averaged over the last 10 ns of ``osc``) and the revised plan was
then reviewed twice against the specification. The findings below are phrased for this design and
name the bench that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R11
     - In oscillation the tail carried 2.27 mA to 3.20 mA instead of the 4.0 mA of its mirror ratio,
       because the tail node sat at 0.11 V to 0.19 V and the tail and its drain-side enable switch
       were in triode.
     - high
     - The tail becomes a current source at the current that the amplitude loop settles to, with
       V_DS at least V_DS,sat + 50 mV at every corner, the enable switch's drop counted.
     - Partly. The tail diode's cascode and the loop's steal set the tail current (``doc/design.rst``). ``headroom`` at ss_hot, run on the schematic core before the core was drawn, gives a tail V_DS of 0.201 V against V_DS,sat 0.150 V (0.051 V margin) and ss_cold 0.085 V. tt and ff_cold are not run yet (``signoff/pending``).
   * - R12
     - The amplitude was voltage-limited at every corner (0.57 V at ss_hot to 1.06 V at ff_cold), and
       the frequency falls by about 4.7% per volt of amplitude, which compressed band_above at ff_cold.
     - high
     - An amplitude loop holds about 0.40 V at every corner and code, at least 20% below the voltage
       limit, with the full tail at start-up.
     - Met on the rows. ``band`` settles at every corner and meets every band row. The held amplitude is 0.36 V to 0.54 V at code 4, which misses the ±10% budget (``signoff/pending``).
   * - R13
     - The MIM and MOS corners alone moved r by 1.096 on a node that was 31% non-MIM, against a window
       of 1.107.
     - high
     - A spread of r of at most 1.08 after extraction, with the amplitude held and a band unit that
       tracks the node (R18).
     - ``bank_compare`` gives a spread of r of 1.017 over the four corners and, in a scratch copy, over the 16 crossings. ``band`` at every corner (exists). The spread on the extracted bank is not measured in the macro's transients, which run the bank's schematic (``signoff/pending``).
   * - R14
     - At ff_cold the weaker output needed 2.3 mA peak into 50 ohm while its sink carried 2.02 mA, so
       the follower cut off in each trough.
     - medium
     - Each sink at least 1.3 times the peak load current at every corner, with the held amplitude.
     - ``headroom`` prints the sink over the peak load current: 1.70 at ss_hot and ss_cold in the first loop (runs on the schematic core). Not yet run with the present loop at tt and ff_cold (``signoff/pending``).
   * - R15
     - The documents stated the mirror ratios (4.0 mA core, 2 mA sinks) rather than what flows.
     - medium
     - Every current, voltage and capacitance in the documents names the run that made it.
     - The documents of this revision name the run behind each figure.
   * - R16
     - Once the tail has its headroom the voltage limit at ss_hot falls to about 0.47 V to 0.50 V, so
       a 0.50 V set point leaves the loop at full tail.
     - high
     - Set point about 0.40 V, at least 20% below the limit that remains.
     - ``headroom`` at ss_hot gives the amplitude at 0.56, 0.70 and 0.79 of the voltage limit at codes 0, 4 and 7, and ss_cold 0.804 at code 7 (schematic core). ss_cold code 7 misses the 20% margin by 0.4% (``signoff/pending``).
   * - R17
     - At code 0 the line's loss and the bank's on-state loss raise the node loss by about 23%, so a
       core with a loop gain of 1.39 at code 4 at ss_hot has about 1.11 at code 0 and needs about
       23 ns to settle.
     - high
     - Loop gain at full tail at least 1.6 at code 4 and 1.4 at code 0, at ss_cold and ss_hot.
     - Open. ``core_ac`` prints the loop gain at codes 4 and 0; the first loop's tail gave 1.55 and 1.17 at ss_hot (``signoff/pending``).
   * - R18
     - A 25% non-MIM share with a ±10% amplitude spread still gives a spread of r of about 1.09.
     - high
     - The band unit tracks the node: its MIM in series with a thin-oxide MOS capacitor in strong
       inversion, sized to the node's own MIM and MOS proportions.
     - ``bank_compare`` at every corner (exists), ``bank_branch`` for residue and Q (exists).
   * - R19
     - With the amplitude at 0.9 of the voltage limit a +10% step of iref barely moves the envelope,
       so the stability row passes without testing anything.
     - medium
     - The amplitude at least 20% below the limit, and the step's size printed beside the overshoot;
       a step under 2% of the envelope fails.
     - ``iref_step`` at every corner prints step_pct and overshoot_pct and refuses a step under 2%: 10% to 17% overshoot in the sign-off run.
   * - R20
     - The model's benches read no other bench, so a describing function taken at the DC operating
       point sees the full tail and no amplitude (1.46% frequency error at tt in the first circuit).
     - medium
     - Sweep the describing function over amplitude and tail current and close any amplitude loop in
       Python from a .dc characterisation of its detector and error stage.
     - The bench ``model`` closes the loop in Python from a .dc sweep of the detector and the steal
       (``tb/model_loop.sp``) and prints the tail current and steal it solved for at every corner.
       ``tests/test_model.py`` solves a tanh pair at 1 mA and 2 mA to within 1% of 2 I R / pi, and
       a synthetic loop to a lower amplitude than the open loop.
   * - R21
     - A core of about 120 fF per node cannot reach the start-up loop gain of R17 (gm/Id of 6.6 and
       4.8 per volt at ss_hot at that density).
     - high
     - The core keeps its first size (about 235 fF per node) and the band window is closed by the
       tracking unit.
     - ``core_ac`` prints 235 fF of core per node (exists).
   * - R22
     - Dense core devices do not fit the stack at ss, -20 C, 1.08 V, and would need ngate above vdd.
     - high
     - The first core's densities stay, the amplitude is held near 0.40 V, and ngate stays at least
       0.16 V below vdd.
     - ``headroom`` prints ngate: vdd - ngate is 0.192 V at ss_hot and 0.168 V at ss_cold (schematic core).
   * - R23
     - A level-shifted PMOS common mode tracks vdd and V_SGp one for one and leaves no window at the
       ff, 85 C, 1.08 V crossing.
     - high
     - The PMOS pair stays DC cross-coupled.
     - None needed while the PMOS pair is DC-coupled.
   * - R24
     - A MIM-coupled PMOS pair has nothing to hold the common mode while en is low and needs at
       least 13 ns to recover.
     - medium
     - The PMOS pair stays DC cross-coupled, and its common mode settles through the pair itself.
     - ``enable`` at ss_cold and ss_hot with the loop: start-ups of 3.36 ns and 3.50 ns at ss_cold, 3.85 ns and 4.01 ns at ss_hot (schematic core).
   * - R25
     - A current-limited amplitude moves with the code (about 0.45 V at code 0, 0.68 V at code 7),
       which alone spreads band_above by about 1.05.
     - medium
     - The loop holds the amplitude at every code, and its margin to the voltage limit is checked at
       codes 0, 4 and 7.
     - Open. The loop is proportional, and the held amplitude spreads by -24% to +22% over codes 0 to 7 at ss_hot (``band`` raw files read by a scratch script, schematic core). Listed in ``signoff/pending``.

Review of the tracking band unit
--------------------------------

The tracking unit changed the bank's architecture, so its first cut was reviewed against the
specification and the band plan before the design went on. The review ran ``bank_compare`` at
every corner and at all 16 crossings of process, passives, temperature and supply, and scratch
ngspice runs of single devices, of the kit's RF model card and of a start-up transient at ff_cold.
It found the faults below. It found no fault in the inversion of the MOS capacitor at ss, -20 C,
1.08 V (0.68 V of overdrive), in the floating node behind an open switch (its level does not move
the residue), in the gate line as an odd-mode ground, in the swing across the MOS capacitor (0.37
of the node swing) or in pushing. It did not check mismatch of the bank, transient band runs at
the crossings, the layout or extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R26
     - Over the 16 crossings band_above fell to 8.089% (ss, bcs, -20 C, 1.08 V) and band_step rose
       to 2.958% (ff, wcs, 85 C, 1.32 V), which leaves neither row 1.3% of its limit. About 2% of r
       came from the supply, because the MOS capacitor gates sat on vdd.
     - high
     - The MOS capacitor gates and the open plates sit on ``level``, a reference inside the bank
       that moves 36 mV to 65 mV over the supply range, and the unit was recentred.
     - ``bank_compare`` at the four corners and, in a scratch copy, at the 16 crossings: lowest
       band_above 8.179%, highest band_step 2.902%, spread of r 1.017 (was 1.045).
       ``level_start`` shows the reference starting from a supply ramp at every corner.
   * - R27
     - The kit's MIM model has no bottom-plate capacitance and the bank had no plate wiring, so an
       extracted plate of about 1 fF per unit would take band_above below 8% at the ss, bcs, -20 C
       crossing and the 1-unit residue above 0.1.
     - high
     - An estimated plate load of 1.25 fF per unit on each plate in the bank schematic, switch gates
       fed through 110 kohm so they follow the plate, 40 kohm plate pulls, and the unit recentred.
     - ``bank_branch``: residue 0.073 to 0.092 at the four corners. The extracted bank must show
       the same (``signoff/pending``).
   * - R28
     - The MOS capacitor with 2 um fingers was 15% larger on the kit's RF card than on the default
       card, enough for band_step to reach 3.096% at a crossing.
     - medium
     - Seven fingers of 4.3 um cut the difference to 4.4%; the unit is centred with both cards
       inside the window. The sign-off benches simulate on the default card.
     - Scratch ``bank_compare`` at the 16 crossings on both cards: worst margins 2.2% on
       band_above and 1.7% on band_step.
   * - R29
     - With the channel's non-quasi-static model and the bulk network of the RF card, the on-state
       Q of a branch is 7.7 at ss_hot, below the 10 of the band plan, and the bank's loss at code 0
       rises from 1.44 mS to 1.91 mS per node.
     - medium
     - Recorded, not fixed. A shorter MOS capacitor would raise Q but change the tracking. The
       layout rings each MOS capacitor with substrate ties, and the core's code-0 loop gain must
       be held against this loss.
     - Scratch ``bank_branch`` with the RF card at ss_hot. Open in ``signoff/pending``.
   * - R30
     - During a full-tail start-up at ff_cold an open plate peaked at 1.84 V, so the switch saw
       1.84 V drain to gate and drain to bulk against the kit's 1.6 V.
     - medium
     - Open plates are pulled to ``level`` instead of vdd.
     - Scratch ``osc`` transient at ff_cold, codes 4 and 7: the open plate peaks at 1.33 V, the
       switch at 1.13 V drain to source.

Review of the amplitude loop
----------------------------

The loop in the product (the fourth of ``doc/failures.rst``) was reviewed against the
specification and the plan once it held the band rows. The review ran copies of the sign-off
``osc`` deck with 0 V probes on the steal, the tail and the diode, DC decks of the tail and the
level loop with gate offsets of 3 sigma from the kit's threshold mismatch, and an .ac of the gate
load. It found no fault in the voltage limit at code 4 (0.55 to 0.70 of the limit at ff_cold, ss_hot
and the ff, 85 C, 1.08 V crossing), in the DC operating point (it converges at every corner run), in
the hold of the error node while en is low, or in start-up at code 4 at ss_hot (4.2 ns). It did not
run ``iref_step``, ``band``, mismatch samples, the enable toggle or most crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R31
     - Mirror offsets in the error stage leave 71 uA to 105 uA of steal at zero amplitude at every
       corner, 22% to 26% of the diode current, which is most of tail_mirror_error (0.9% at ss_hot
       with the steal cut). One device at 3 sigma raises it to 138 uA; at ss_hot, code 0 the
       start-up then takes 15.2 ns against the 12 ns budget and the output falls to -23.1 dBm.
     - high
     - A defined negative offset on the error node larger than the systematic error plus 3 sigma
       (a sink of 6 uA to 8 uA from nbias), which then sets the amplitude, and matched V_DS and
       longer devices in the error mirrors.
     - Mended in part. XMNB takes 1.15 times the reference current out of err (about 7 uA) and
       the bias mirrors are 1 um long. ``tail_mirror`` reads 0.3% to 1.2% at the four corners. With
       30 mismatch samples (``signoff sim ... tail_mirror --samples 30``) the median is 3.7% at
       ss_hot and 3.5% at ff_cold, and 3 and 5 samples exceed 10% (12.0% and 12.7% at most), so a
       larger offset or larger detector devices are still needed for 3 sigma.
   * - R32
     - The steal bound is six times the reference, about 600 uA, above the diode feed (354 uA at
       ss_hot, 478 uA at ff_cold). Fully driven, the steal leaves the tail 0.002 mA to 0.16 mA, and
       the ff_cold start-up overshoot (1.15 V against 0.56 V) took the tail to 1.0 mA.
     - medium
     - Take the bound from a copy of the diode feed at about 0.8. The netlist comment now states the
       bound as it is.
     - Not mended. A bound at 0.8 of the feed held ff_cold at 0.66 V to 0.92 V, because the bound
       device degenerates the steal (``doc/failures.rst``). The bound is now 20 times a 25 uA
       low-V_GS diode, about 500 uA, which is still above the feed (370 uA to 405 uA). Open in
       ``signoff/pending``.
   * - R33
     - The ff_cold start-up envelope rings with a 2.8 ns period and decays with about 3 ns, a damping
       ratio of about 0.15, and 48 times the error current rings, so the gain margin is about 1.2.
     - medium
     - Compensate the error node for a damping ratio of at least 0.5 and a gain margin of at least 2.
     - Mended. A 500 fF MIM on err sets the dominant pole. Scratch ``iref_step`` runs give 2.3% at
       ff_cold and 3.8% at ss_hot, and the ss_cold push run at 1.32 V settles. The start-up
       envelope still overshoots, to 1.23 V at ff_cold against 0.535 V settled (``osc`` of the
       sign-off run), because the pole on err slows the loop. Mismatch samples at ff_cold were
       not run.
   * - R34
     - While en is low the enable switch sinks the whole diode feed (354 uA to 478 uA) and the tail
       leaks 25 uA to 86 uA, about 0.5 mW with the macro off.
     - low
     - Switch the feed itself off, or add a series switch.
     - Mended in part. XMPS opens the diode feed while en is low, and the tail carries under
       0.1 uA. A DC operating point of the tail and level with en low draws 0.34 mA to 0.44 mA
       besides the 100 uA bench current (reference copy, replica, detector sink and bound
       diode), 0.4 mW to 0.6 mW. Open in ``signoff/pending``.
   * - R35
     - The detector loads gp and gn with 7.8 fF to 8.1 fF, about 3.5 fF referred to the tank node
       (5 fF with the gate route), against a comment that said under 3 fF.
     - low
     - The comment now gives the measured load; the tank-node load is to be measured directly.
     - An .ac of the core with and without the level block (not in the project yet).

Changes since the review
------------------------

The core was sized up to reach the loop gain of R2 at ss_hot. It takes 235 fF per node against the
planned 150 fF, so the non-MIM share of the node is 31% against 20%. The reviews of the first
circuit (R16 to R25) accepted that core and closed the band window with the tracking unit instead of
a smaller core. The amplitude loop in the product is proportional, not the integrating loop of the
plan, because no integrating loop settled at every corner within the 30 ns transients
(``doc/failures.rst``).

Review of the plan for the fine tune and the run time
-----------------------------------------------------

The plan's sections on the fine tune, the drawn macro and the run time were reviewed against the
specification, the limits and the circuit as built, by hand calculation and short .ac runs of single
sg13_lv devices at the corners. No oscillator transient, vtune step, segment mismatch or macro
route was run. The fine tune has since been built, and the last column gives what the runs of the
built circuit showed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R36
     - An NMOS varactor with source and drain on vtune reaches the middle of its C-V transition at
       a gate of 0.94 V to 1.04 V at vtune 0.55 V and 1.20 V to 1.30 V at 0.8 V, because the body
       effect adds about 1.1 V of gate per volt of vtune. A bias inside 1.08 V cannot reach it, so
       K_VCO is about zero up to 0.78 V at both 1.08 V corners.
     - high
     - The varactor's gate goes on vtune, its channel side is coupled to the node through MIM and
       biased from a vss-referenced ladder that follows a threshold replica (or a PMOS sits in its
       own well on vtune). Frequency falls as vtune rises.
     - ``tune_cv`` (one segment at each ladder level, both cards) puts the middle of the
       transitions at 0.35 V, 0.52 V, 0.69 V, 0.85 V and above 1.0 V at tt, and 0.42 V to above
       1.0 V at ss_cold, with the levels of 27 C. The tune bench meets tune_up, tune_down,
       kvco_ratio and tune_lock at every corner in the ``.ci/run`` of commit 2860ef3.
   * - R37
     - The tune leaves 100 fF to 125 fF in the node at 0.55 V in place of fixed MIM, and it moves
       with about a quarter of the MIM corner, so r spreads by about 0.9% more between the passive
       corners. band_above falls to about 8.03% at the bcs crossings and band_step rises to about
       2.97% at ss_cold_high.
     - high
     - Recentre the unit's x and the fixed MIM with the tune in the node at 0.55 V over the 16
       crossings, and count the tune's 10 fF allowance inside the spread of r of 1.08.
     - With the tune in, band_step read 3.04% at ss_cold and ss_hot and band_above 8.09% at
       ff_cold, because the node's MIM share fell. The unit's MOS capacitor was cut to about its
       MIM (21.7 um) and the MIM grew to 9.85 um (later trimmed to 9.75 um), which brought the ratio of r between ss_hot and
       ff_cold from 1.083 to 1.064 (``bank_compare`` on the merged extraction). The tune's own
       capacitance at 0.55 V spreads by 19 fF over the corners and 55 fF over the 16 crossings
       (``tune_swing``), against the 10 fF allowed, so that part stays open
       (``signoff/pending``).
   * - R38
     - The range was sized on a lumped tank. On the line, d ln f / d ln C is 0.456, so 4.5% needs
       10.1% of the node, and 2.1% each way from 0.55 V inside 0.3 V to vdd - 0.3 V is only 0.48
       of the pin's range at 1.08 V.
     - medium
     - Rows tune_up and tune_down of at least 2.1% each way from 0.55 V inside the window, about
       6% and 140 fF per node in all at ss, K_VCO near 475 MHz/V.
     - Five segments of 305 fF MIM and 30 um varactors swing 117 fF to 206 fF per node over the
       window. The tune bench at code 4 gives tune_up 2.55% to 3.40% and tune_down 2.39% to 5.50%
       over the corners (``.ci/run`` of commit 2860ef3).
   * - R39
     - 90 macro transients of 3.7 minutes fill 8 cores for 41 minutes, and the locked rows alone
       need about 2,180 ns of macro transients.
     - medium
     - Merged fingers in the extraction, band in one stepped transient a corner, push in one
       transient, faults on short benches, design benches out of CI.
     - Mended. See Run time in ``doc/design.rst`` and the timed ``.ci/run``.
   * - R40
     - The default card shows a varactor Q of 200 to 530 at 5.2 GHz where the RF card
       (rfmode=1) shows 6.6 to 13, so 1 um fingers would cost 0.28 mS to 0.46 mS per node
       against the 0.36 mS budget and the code-0 loop gain at ss_hot would fall to about 1.33.
     - medium
     - Judge the tune's loss and its capacitance at 0.55 V on the RF card as well, choose the
       finger width for both budgets, and include the tune in ``core_ac`` at code 0.
     - ``tune_card`` gives 41 uS to 55 uS per node on the default card and 1.30 mS to 1.63 mS at
       the top of the window on the RF card, with 5 um fingers, against 0.36 mS. The RF card's loss
       stays open (``signoff/pending``). ``core_ac`` includes the tune.

Review of the signed-off circuit
--------------------------------

The circuit of the model and datasheet landing was reviewed from a clean clone: ``.ci/run`` with an
empty HOME, an independent FFT, DFT and cycle-peak reading of its raw files, the block netlists and
configurations, the pending list, the datasheet and the README's first command.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R41
     - core_gain and tail_mirror held the level loop and bank_steps held ``line_q5``, none of them
       drawn, so signoff judged the three block rows on the schematic and the three block
       configurations ended SIGNOFF OPEN.
     - medium
     - Each bench holds its block alone: the drawn core on the drawn tail with 8.14 fF on each
       gate for the detector, the drawn tail alone at zero steal, the drawn bank alone with its
       nodes held at DC by chokes.
     - ``signoff run`` of bakline_core, bakline_tail and bakline_bank ends SIGNOFF PASS in
       ``.ci/run``.
   * - R42
     - ``make`` on a fresh clone stopped at once, because the osc target did not draw the blocks
       that its configuration simulates, and CI ran only ``make test``.
     - medium
     - osc depends on ``make extract``, which draws and extracts the blocks, and ``.ci/run`` runs
       ``make`` before ``make test``.
     - ``.ci/run`` on a clean clone runs ``make``.
   * - R43
     - The generated datasheet files named the temporary folder of the machine that ran CI.
     - low
     - They name the run by its commit and by ``build/signoff/bakline``.
     - ``tests/test_datasheet.py`` checks the name of a run in a temporary folder.
   * - R44
     - With 30 mismatch samples the loop's steal at rest took the tail short of its setting by
       more than 10% in 3 samples at ss_hot and 5 at ff_cold, and pout was judged at the corners
       only.
     - medium
     - The error stage was redesigned for an offset of about 4 sigma (``doc/design.rst``,
       Amplitude loop). pout is judged on the startup_mismatch samples too.
     - Rows level_rest (30 samples at ss_hot and ff_cold, at most 5% of the diode feed) and
       pout_mismatch (6 samples at ss_cold and ss_hot). The tail mirror's own mismatch still
       exceeds 10% in 3 of 30 samples (``signoff/pending``).
   * - R45
     - Magic gives all but one finger on a diffusion net as=0, and the kit's MOS subcircuit then
       computes a default area, so the extraction carried junction capacitance that the layout
       does not have, and code 4 sat about 0.36% low.
     - medium
     - The benches simulate Magic's netlist with each device's fingers merged (``layout/merge.py``)
       and no area left at zero. The unit MIM grew to 8.75 um to recentre the band.
     - osc at tt and ss_hot on the merged netlist and on Magic's netlist with its zero areas made
       explicit agree within 0.0001% and 0.0001 dB (``doc/design.rst``, Extraction and run time).
       The band rows are met on the merged netlist in ``.ci/run``.

Review of the fine tune's design
--------------------------------

The tune's design was reviewed before it was built into the node, against the specification, the
plan's Fine tune section and a first draft of the block (seven segments of 80 fF MIM and 15 um
varactors, pseudo-resistors saturating at about 25 pA). The review ran short ngspice decks of the
tune alone at the four corners and at both supply ends: ladder and gate leakage, C-V sweeps per
node on both cards, one segment's bias element, a forced sine on a channel node, ``.noise`` at
1 MHz, vtune feedthrough and the reference's start-up on a 10 us ramp. It ran no oscillator
transient, vtune step, crossing, mismatch sample or layout. The fixes in the table were then run
on the built circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - T1
     - A varactor leaks 5.6 pA (ss_cold) to 101 pA (ff_cold) at 0.55 V of gate-channel voltage and
       up to 2.4 nA at 1.02 V, above the 1 pA to 32 pA at which the planned element saturates, so
       the channels of the upper segments climb into their transitions and tune_down falls from
       2.43% to 1.80% at tt.
     - high
     - An antiparallel pair whose current rises exponentially both ways, so the leakage costs an
       offset of its logarithm.
     - ``tune_card`` converges at every level on the default card at the four corners, and the
       tune bench meets tune_down (3.28% at least at tt and ss_cold).
   * - T2
     - The replica of 5 um fingers tracks the 0.15 um pseudo-resistor at a ratio of 140 to 3,900
       over the corners instead of 300.
     - medium
     - The replica is 333 fingers of 0.15 um.
     - ``tb/model_tune_noise.sp`` and the FM term of the model at the four corners.
   * - T3
     - The ladder rises 0.29 V/V with the supply, partly from a start-up trickle that carries 20% to
       30% of the reference, which gives 36 MHz/V to 47 MHz/V of pushing against 15 MHz/V.
     - high
     - A start-up that turns off once the reference runs, and 4 um and 8 um devices in the
       reference. The ladder still moves 7% over the supply range.
     - ``push`` in ``.ci/run``: 88.5, 142.8, 134.2 and 70.6 MHz/V against 76.6, 108.8, 87.8 and
       56.2 MHz/V before the tune, so 12 MHz/V to 46 MHz/V comes from the tune
       (``signoff/pending``); cascodes in the reference are the next step.
   * - T4
     - The planned segments swing 34 fF to 38 fF from 0.55 V to 0.3 V against 46 fF, so tune_up is
       1.36% to 1.80%, and kvco_ratio is 3.9 at ss_cold.
     - high
     - Five segments of 305 fF MIM and 30 um varactors at ladder steps of 0.155 V and a top step
       of 0.235 V.
     - tune bench in ``.ci/run``: tune_up 2.55% at least (ss_hot), kvco_ratio 2.86 at most
       (ff_cold), after the ladder's steps were widened (``doc/failures.rst``).
   * - T5
     - On the RF card the planned tune costs 278 uS to 331 uS per node at 0.55 V and up to 494 uS
       at vdd - 0.2 V, against 0.36 mS.
     - medium
     - None found within the range that T4 needs: 5 um fingers give the best Q of 1, 5 and 10 um,
       and 0.2 um length trades Q for C-V ratio.
     - ``tune_card``: 1.30 mS to 1.63 mS at the top of the window with the built segments
       (``signoff/pending``).
   * - T6
     - The pair's bulk is on vss, so its I-V is not odd, and a 0.15 V swing on the channel moves it
       by about +28 mV (tt) to +47 mV (ss_cold) over 0.5 ms to 7 ms.
     - medium
     - XB's gate follows the channel through a 15 fF MIM. The body effect remains.
     - Not run on the built circuit, because no transient reaches milliseconds
       (``signoff/pending``).
   * - T7
     - vtune couples onto the channel nodes through the varactors, so above about 1 kHz the tune
       gives 0.6 to 0.7 of its static K_VCO.
     - medium
     - The transient tune bench measures the fast response, and the datasheet states K_VCO from the
       static curves.
     - Open (``signoff/pending``).
   * - T8
     - The operating point of the planned element converged at 10 of 24 vtune levels at ss_cold.
     - low
     - The antiparallel pair and the stiff ladder.
     - ``tune_card`` at the four corners converges on the default card.

Building the tune found more than the review did. The tank's common mode falls by about 0.14 V when
en rises and the MIMs carry that step onto the channel nodes, which put osc 1.6% below the model.
The channels are now held at their levels until about 11 ns after en, the ladder runs at about
120 uA, and the model drives the tune on its own (``doc/failures.rst``). The tune also added 65%
to the time of every macro transient, which five segments instead of seven reduced.

Review of the start sequence
----------------------------

Transients of the signed-off macro from a 1 ns supply ramp, across a band-code change and from six
noise starts at ss_hot, run outside the benches, found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R46
     - The datasheet gave no wait after power-up or after a code change, and band_step at ss_hot
       exceeds 3% in some starts.
     - medium
     - The datasheet gives both waits and the spread.
     - ``power_up`` and ``band_change``, 75 us and 0.5 us.
