bakline datasheet
=================

bakline is a 5.2 GHz differential local oscillator for a CW motion-sensor chip in IHP SG13G2. It
runs on sg13_lv devices from one supply of 1.08 V to 1.32 V between -20 C and 85 C and drives each
of its two outputs with at least -20 dBm into 50 ohm. The tank is a 50 ohm slow-wave line that you
place outside the macro between line_p and line_n. The macro's node capacitance shortens the line
to resonance, and a 3-bit band code trims that capacitance so that one code lands within 1.5% of
5.20 GHz at every corner.

Block diagram
-------------

::

                     vdd
                      |
   line_p --+---------+---------+--------------------------+-- buffer --> outp (50 ohm)
            |     cross-coupled |                          |
   (line)   |     core, P and N |        band bank <-- band2, band1, band0
            |         pairs     |                          |
   line_n --+---------+---------+--------------------------+-- buffer --> outn (50 ohm)
                      | tail
   iref --> tail mirror <-- ctrl -- amplitude loop (detects the swing on the core's NMOS gates)
   en   --> tail mirror, amplitude loop, buffer sinks

The core cancels the line's loss. The tail mirror copies the bench current iref into the core's
tail, and the amplitude loop steals part of the mirror's feed once the swing exceeds its set point.
The band bank switches binary-weighted MIM branches off the nodes, so the frequency rises with the
code. Each buffer is a source follower, ac-coupled to its node and to its 50 ohm load.

Pins
----

=====================  =========  ==================================================================
Pin                    Direction  Description
=====================  =========  ==================================================================
vdd, vss               supply     1.08 V to 1.32 V, one supply for every block
iref                   input      100 uA sunk into the pin from a reference; it keeps flowing while en is low
en                     input      CMOS; high starts the oscillator, low opens the tail and the buffer sinks
band2, band1, band0    input      CMOS, static; band code, a set bit removes its branch, so the frequency rises
line_p, line_n         analog     the oscillating nodes, where you attach the line's two ends
outp, outn             output     ac-coupled, each into 50 ohm to ground
=====================  =========  ==================================================================

Operating conditions
--------------------

=============================  ===================================================================
Condition                      Value
=============================  ===================================================================
Supply                         1.08 V to 1.32 V (1.2 V typical)
Temperature                    -20 C to 85 C
Reference current              100 uA
Line                           50 ohm, slow-wave factor 2.2, Q of 5 at 5.2 GHz, 4.428 mm (the
                               ``line_q5`` ladder of the testbenches)
Loads                          50 ohm on each output
Band code                      the code nearest 5.20 GHz, chosen once per part (code 4 at tt)
=============================  ===================================================================

To start the oscillator, set the band code, let iref flow, and raise en. The amplitude reaches 90%
of its final value within the start-up time in the results. Note that it overshoots on the way,
because the amplitude loop is slower than the growth: in the osc runs of the results, the
differential swing peaks at 1.01 V at tt (4.6 ns) and 0.68 V at ss_hot (7.1 ns) before the loop
brings it down to 0.49 V and 0.42 V. Allow for that swing in whatever the outputs drive during
the first 20 ns. To pick the band code, step through the
codes and keep the one nearest 5.20 GHz. The codes are 2.8% apart.

Results
-------

.. include:: datasheet_results.rst

The phase noise is a Leeson estimate of the model (``doc/model.rst``), not a transistor noise
simulation. The model's frequency is compared with a transistor transient at the same corner, and
that difference is the row model_agreement.

Supply current by branch
------------------------

.. include:: datasheet_supply.rst

The buffers take most of the current, because each follower sinks 2 mA to drive 50 ohm. The core
carries the tail current that the amplitude loop leaves, and the loop, the tail mirror and the bank
add about 0.8 mA of bias.

Curves
------

Every curve below comes from the same sign-off run as the results table and is drawn by
``make datasheet`` (``bakline/datasheet.py``).

.. figure:: datasheet_band.png

   Frequency against band code at every corner (transistor transients, extracted core, tail mirror
   and bank).

.. figure:: datasheet_startup.png

   Start-up envelope at the corner with the longest start-up, from the enable edge.

.. figure:: datasheet_spectrum.png

   Spectrum of outp into 50 ohm at tt over the last 10 ns of the osc run.

.. figure:: datasheet_phase_noise.png

   Phase noise against offset at every corner, Leeson estimate of the model.

.. figure:: datasheet_step.png

   Amplitude loop: the differential envelope when iref steps by +10% at 30 ns, at tt.

.. figure:: bakline_core.png

   The drawn core (``make plot``), PMOS and NMOS pairs in common-centroid rows with the coupling
   MIMs.
