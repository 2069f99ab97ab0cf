bakline datasheet
=================

bakline is a 5.2 GHz differential local oscillator for a CW motion-sensor chip in IHP SG13G2. It
runs on sg13_lv devices from one supply of 1.08 V to 1.32 V between -20 C and 85 C and drives each
of its two outputs with at least -20 dBm into 50 ohm. The tank is a 50 ohm slow-wave line that you
place outside the macro between line_p and line_n. The macro's node capacitance shortens the line
to resonance, and a 3-bit band code trims that capacitance so that one code lands within 1.5% of
5.20 GHz at every corner. A fine tune then lets a PLL steer the frequency with the analog input
vtune.

Block diagram
-------------

::

                     vdd
                      |
   line_p --+---------+---------+--------------------------+-- buffer --> outp (50 ohm)
            |     cross-coupled |                          |
   (line)   |     core, P and N |        band bank <-- band2, band1, band0
            |         pairs     |        fine tune <-- vtune
   line_n --+---------+---------+--------------------------+-- buffer --> outn (50 ohm)
                      | tail
   iref --> tail mirror <-- ctrl -- amplitude loop (detects the swing on the core's NMOS gates)
   en   --> tail mirror, amplitude loop, buffer sinks, fine tune

The core cancels the line's loss. The tail mirror copies the bench current iref into the core's
tail, and the amplitude loop steals part of the mirror's feed once the swing exceeds its set point.
The band bank switches binary-weighted MIM branches off the nodes, so the frequency rises with the
code. The fine tune couples five MOS varactors to each node through MIM capacitors. Their gates are
tied to vtune and their channels are biased at five different levels, which spreads the tuning
gain over the window. Their capacitance rises with vtune, so the frequency falls. Each buffer is a
source follower, ac-coupled to its node and to its 50 ohm load.

Pins
----

=====================  =========  ==================================================================
Pin                    Direction  Description
=====================  =========  ==================================================================
vdd, vss               supply     1.08 V to 1.32 V, one supply for every block
iref                   input      100 uA sunk into the pin from a reference; it keeps flowing while en is low
en                     input      CMOS; high starts the oscillator, low opens the tail and the buffer sinks
band2, band1, band0    input      CMOS, static; band code, a set bit removes its branch, so the frequency rises
vtune                  input      0.2 V to vdd - 0.2 V from the PLL's loop filter. The frequency
                                  falls as vtune rises. Hold it at the band-selection level of
                                  0.55 V while you select the band code. The window that the PLL may
                                  use is 0.3 V to vdd - 0.3 V.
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

To start the oscillator, set the band code, let iref flow, and raise en. After the supply rises,
the fine tune's bias takes up to 75 us to reach its level, and the frequency runs high until then
(failing at tt, code 4, with en tied high and a 1 ns supply ramp). Select the band code no sooner
than 75 us after the supply is up. That wait comes from the design bench ``power_up``, the macro
with en low after a 1 ns supply ramp (extracted core, tail mirror and bank, schematic fine tune):
the top of the tune's ladder comes within 20 mV of its level after 47.7 us at ss_cold, the slowest
of the four corners, and after 74.3 us at ff with wcs passives, 85 C and 1.08 V, the slowest of the
16 crossings. The amplitude reaches 90% of its final value within the start-up time in the
results. Note that it overshoots on the way, because the amplitude loop is slower than the growth:
in the osc runs of the results, the differential swing peaks at 1.01 V at tt (4.6 ns) and 0.68 V
at ss_hot (7.1 ns) before the loop brings it down to 0.49 V and 0.42 V. Allow for that swing in
whatever the outputs drive during the first 20 ns.

To pick the band code, hold vtune at its band-selection level, step through the codes and keep the
one nearest 5.20 GHz. Change the code with en low, wait 0.5 us, then raise en and read the frequency
after the start-up time. A code read too soon after a change runs high, because the branch that a
cleared bit switches in engages only as its plate discharges through 40 kohm. The design bench
``band_change`` steps the code from 4 to 3 with en low, which toggles every bit, and the bank's
plates and level reference come within 10 mV of their final values 486 ns after the change at
ss_cold, the slowest of the four corners and of the 16 crossings. The codes are 2.8% apart. At
ss_hot the top step, from code 6 to code 7, lies within the start-to-start spread of 3% and fails in
some starts, because each code keeps what its start-up leaves on the fine tune's channel nodes. Then
hand vtune to the PLL.

Results
-------

.. include:: datasheet_results.rst

The phase noise is an estimate of the model, not a transistor noise simulation. It adds two terms
as powers: the Leeson estimate of the tank and core, and the FM term that the fine tune's bias
noise produces through K_VCO (see Phase noise in the bakline model). The model's frequency is
compared with a transistor transient at the same corner, and that difference is the row
model_agreement.

Supply current by branch
------------------------

.. include:: datasheet_supply.rst

The buffers take most of the current, because each follower sinks 2 mA to drive 50 ohm. The core
carries the tail current that the amplitude loop leaves, and the loop, the tail mirror and the bank
add about 0.8 mA of bias.

Fine tune
---------

The tune bench of the same sign-off run measures the fine tune in two ways. A transistor transient
at code 4 steps vtune from the band-selection level to both window edges and holds each level long
enough for the frequency to settle. These plateaus give the rows tune_up and tune_down. Small-signal
runs of the macro with the line sweep every code over nine vtune levels, and the model finds the
resonance at each point. The curves are scaled so that code 4 meets the transient at the
band-selection level, and the rows kvco_ratio and tune_lock come from them. In every run the core,
tail mirror and bank are extracted and the fine tune is schematic.

.. include:: datasheet_tune.rst

The lock vtune is where the code picked at the band-selection level reaches 5.20 GHz. Note that
the PLL's loop gain changes with K_VCO across the window, so design the loop for the spread in the
table.

.. figure:: datasheet_tune.png

   Frequency against vtune for every band code at tt and at the corners with the lowest and the
   highest frequency at code 4 (small-signal curves of the macro with the fine tune schematic,
   scaled onto the transistor transient). The circles mark the transient's plateaus at code 4 and
   the dotted lines the window edges.

.. figure:: datasheet_kvco.png

   K_VCO of the picked code against vtune at every corner, from neighbouring levels of its
   small-signal curve. The dotted lines mark each corner's window edges in its colour.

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

   Phase noise against offset at every corner, estimates of the model. The curves are the Leeson
   estimate. At 1 MHz the crosses mark the fine tune's FM term and the diamonds the total.

.. figure:: datasheet_step.png

   Amplitude loop: the differential envelope when iref steps by +10% at 30 ns, at tt.

.. figure:: bakline_core.png

   The drawn core (``make plot``), PMOS and NMOS pairs in common-centroid rows with the coupling
   MIMs.
