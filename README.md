# bakline

bakline is a 5.2 GHz differential local-oscillator macro for a CW motion-sensor chip in IHP
SG13G2. It runs on sg13_lv devices from one 1.2 V supply (1.08 V to 1.32 V) between -20 C and
85 C, and drives each of its two outputs with at least -20 dBm into 50 ohm.

The tank has no spiral inductor. A 50 ohm slow-wave line (slow-wave factor 2.2, Q of 5 at 5.2 GHz)
joins the two oscillating nodes outside the macro, and the node capacitance shortens it to about
30 degrees on each side of its odd-mode virtual ground. The macro holds a complementary
cross-coupled core that cancels the line loss, an NMOS tail mirror fed by a reference current, an
amplitude loop that trims the tail from the swing on the core's NMOS gates, a 3-bit
binary-weighted band bank whose units follow the node over the process corners, a MOS-varactor
fine tune on the pin vtune for a later PLL, and two source-follower buffers. The idea follows Section 4.2, "Distributed CMOS Oscillator Using CCS
TLs", of the chapter "Practical Design" of a thesis on synthetic complementary-conducting-strip
transmission lines.

```
            vdd ──────────┬───────────────────────────┬──────────┐
                     ┌────┴────┐                 ┌────┴────┐     │
 line_p ──┬──────────┤  core   ├──────────┬──────┤ buffer  ├─ outp (50 ohm)
 (off-    │    xp    │ P pair  │   xn     │      └─────────┘     │
  core    │          │ N pair  │          │      ┌─────────┐     │
  line)   │          └────┬────┘          └──────┤ buffer  ├─ outn (50 ohm)
 line_n ──┘               │ tail                 └────┬────┘     │
            ┌─────────────┴──┐   nbias, ngate         │          │
 iref ──────┤   tail mirror  ├────────────────────────┘     ┌────┴────┐
 en ────────┤  (enable)      │                  band[2:0] ──┤  bank   ├── xp, xn
            └──────┬─────────┘                              └─────────┘
                   │ ctrl                                   ┌─────────┐
            ┌──────┴─────────┐                    vtune ────┤  tune   ├── xp, xn
 gp, gn ────┤ amplitude loop │                              └─────────┘
            └────────────────┘
```

## Results

Every figure below comes from the `signoff run signoff/bakline.toml` of one `.ci/run` on a clean
clone of commit 2860ef3 (deterministic: fixed mismatch seeds and a seeded start-up kick). The core,
the tail mirror and the band bank are drawn, and every row simulates their capacitance extractions,
each device's parallel fingers merged (`layout/merge.py`). The amplitude loop, the fine tune and
the buffers are schematic, with estimated wire loads on the routes between blocks, so signoff
reports each row as met on the schematic. vtune is held at 0.55 V in every bench but the tune's.
Corners: tt (27 C, 1.2 V), ss_cold (-20 C, 1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs
passives) and ff_cold (-20 C, 1.32 V, bcs passives). Mismatch rows use six fixed-seed samples at
ss_cold and ss_hot, and level_rest 30 at ss_hot and ff_cold. The model's rows (phase_noise,
model_agreement and phase_noise_typ) come from the bench model of the same run, described in
`doc/model.rst`; its phase noise is the Leeson estimate with the fine tune's FM term added. The
datasheet, `doc/datasheet.rst`, holds every row at every corner with the branch currents and the
curves of that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| freq_typ, code 4 (GHz) | 5.096 to 5.304 | 5.2092 | | | | met |
| power_typ (mW) | at most 18 | 7.54 | | | | met |
| pout, weaker output (dBm) | at least -20 | -14.6 | -15.9 | -16.9 | -14.0 | met |
| startup (ns) | at most 20 | 3.10 | 4.36 | 5.28 | 2.20 | met |
| startup_mismatch, worst sample (ns) | at most 20 | | 4.55 | 5.25 | | met |
| band_error (%) | at most 1.5 | 0.18 | 1.26 | 1.03 | 0.99 | met |
| band_above (%) | at least 8 | 8.46 | 8.59 | 8.75 | 8.12 | met |
| band_below (%) | at least 8 | 8.76 | 8.88 | 9.26 | 8.52 | met |
| band_step (%) | at most 3 | 2.873 | 2.922 | 2.950 | 2.759 | met in this run, fails in some starts at ss_hot |
| pushing (MHz/V) | at most 150 | 88.5 | 142.8 | 134.2 | 70.6 | met |
| iref_step_overshoot (%) | at most 25 | 1.5 | 1.0 | 2.6 | 4.6 | met |
| line_q, line_z0_ohm, line_swf | 4.9 to 5.1, 49 to 51, 2.16 to 2.24 | 5.00, 50.46, 2.210 | | | | met |
| phase_noise, estimate of the model (dBc/Hz) | at most -100 | -107.5 | -106.6 | -105.1 | -108.4 | met |
| model_agreement (%) | at most 1 | 0.138 | 0.011 | 0.070 | 0.120 | met |
| phase_noise_typ, stretch (dBc/Hz) | at most -107 | -107.5 | | | | met |
| lowq_pout, stretch (dBm) | at least -26 | no start | | | | not met |
| pout_mismatch, worst sample (dBm), own row | at least -20 | | -16.5 | -17.5 | | met |
| level_rest, worst sample (% of the diode feed), own row | at most 5 | | | 0.148 | 0.051 | met |
| buffer_pout, 0.20 V drive (dBm), own row | at least -20 | -16.5 | -16.8 | -17.8 | -16.0 | met |
| tune_up, from 0.55 V to 0.3 V (%), own row | at least 2.1 | 2.91 | 3.10 | 2.55 | 3.40 | met |
| tune_down, from 0.55 V to vdd - 0.3 V (%), own row | at least 2.1 | 4.12 | 3.48 | 2.39 | 5.50 | met |
| kvco_ratio, worst code, own row | at most 3 | 1.69 | 1.92 | 1.40 | 2.86 | met |
| tune_lock, lock vtune's margin to the window (V), own row | at least 0 | 0.264 | 0.160 | 0.166 | 0.318 | met |
| tune_swing, the tune alone (fF), own row | at least 100 | 163.6 | 157.9 | 123.0 | 190.5 | met |

The rows marked own row are the project's, in `signoff/bakline.toml`. buffer_pout holds one
buffer alone, level_rest the loop on the extracted tail mirror and tune_swing the tune alone.
tune_up and tune_down come from plateaus of one transistor transient at code 4, kvco_ratio and
tune_lock from the macro's small-signal resonance over the eight codes and nine vtune levels.
vtune lowers the frequency as it rises; `doc/datasheet.rst` gives the curves, K_VCO and the lock
vtune at every corner.

The drawn blocks have their own configurations, each with one row on that block alone. Their
benches hold no undrawn cell, so signoff judges the rows on the extractions. The figures are from
the same `.ci/run`:

| Configuration | DRC | LVS | Row | Figure on the extracted block | Status |
|---|---|---|---|---|---|
| bakline_core | pass | match | core_loop_gain, at least 1.6 | 2.50 tt, 2.20 ss_cold, 1.93 ss_hot, 2.87 ff_cold | met |
| bakline_bank | pass | match | bank_weighting, at most 3% | 1.81 tt, 1.67 ss_cold, 1.67 ss_hot, 1.98 ff_cold | met |
| bakline_tail | pass | match | tail_mirror_error, at most 10% | 0.91 tt, 1.59 ss_cold, 2.35 ss_hot, 0.38 ff_cold | met |

Open items and parts that are not built yet are listed in `signoff/pending` with their reasons; CI
prints that list. The design notes are in `doc/design.rst`, the band bank in `doc/bank.rst`, the
layout in `doc/layout.rst`, design failures in `doc/failures.rst` and the design review in
`doc/design_review.rst`.

![osc at tt: start-up and spectrum](doc/osc_tt.png)

The plot above is generated by `make` (bakline/plot.py) from the osc run at tt of the same clone.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. The Makefile installs the Python
packages.

```
make            # osc at tt, its figures, and build/osc_tt.png (waveform and spectrum)
make model      # the model's frequency, amplitude and phase-noise estimate at tt (CORNER=ss_hot for another)
make test       # pytest, the drawn GDS, the layout rule script, then signoff run on every configuration
make datasheet  # the datasheet's curves and tables in doc/, from the whole sign-off run in build/signoff
```

`make gds` draws the core, the bank and the tail mirror into build/gds with KLayout, and `make
extract` extracts them with Magic (`signoff extract layout/extract.toml`) and merges each device's
parallel fingers into build/merged, the netlists that every configuration simulates. `make rules`
measures LU.b and the wide-metal spacing rules on them (`layout/rules.py`), and `make plot` renders
them for the documents. `make design-benches` runs the benches that carry no row (core loop gain and headroom,
bank branches and the tracking comparison, the bank's level start-up, enable toggled, one tune
segment's C-V, the tune on both model cards, and the waits after power-up and after a band-code
change). `make crossings` runs osc, band and each block's own bench once at the crossings of the
specification's ranges (`crossings/`, outside CI), and `make sixteen` runs the small-signal band and
tune benches and the two waits at all 16 crossings. `make lines` regenerates the two line ladders.

## Sign-off

`signoff run` on each configuration in `signoff/` is the sign-off of this project: the macro's
rows in `signoff/bakline.toml`, and the drawn blocks with their DRC, LVS, extraction and own rows in
`signoff/bakline_core.toml`, `bakline_bank.toml` and `bakline_tail.toml`. `signoff` is a tool that
the project needs, not part of it. Only a run that ends SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on rows listed in `signoff/pending`. In the run on commit 2860ef3 all
four configurations ended SIGNOFF PASS, with the four planted faults caught. The plan's budgets
listed in `signoff/pending` are open, among them the fine tune's capacitance spread, pushing and
RF-card loss, so no release is cut.

That whole `.ci/run` on a clean clone with an empty HOME took 28.8 minutes on 8 cores, over the
plan's 20 minutes (`signoff/pending`), because the fine tune adds about 65% to every transient of
the macro. `make test` took 1727 s. CI prints each bench's wall time (`python3 -m bakline.times`).
The longest runs are the band sweep (eight 40 ns transients at each corner, four groups of two, up
to 796 s a corner), push (up to 585 s), iref_step, the model bench and the tune bench (up to 356 s,
239 s and 225 s) and osc (up to 198 s a run, 16 runs).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, the top level `bakline`, and the generated line ladders with their generator `line.py` |
| layout/ | klayout.db scripts of the drawn blocks, the Magic extraction's configuration and the finger merge, the layout rule script and the plot script |
| crossings/ | configurations that run the benches at the crossings, outside CI |
| tb/ | ngspice testbenches |
| bakline/ | raw-file reader, measurements, band selection, line mathematics, the oscillator model and its bench, the datasheet generator and the bench time report (Python) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suite; inputs that the project writes are in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design notes, model, failures and design review |
