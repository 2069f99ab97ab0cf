# bakline

bakline is a 5.2 GHz differential local-oscillator macro for a CW motion-sensor chip in IHP
SG13G2. It runs on sg13_lv devices from one 1.2 V supply (1.08 V to 1.32 V) between -20 C and
85 C, and drives each of its two outputs with at least -20 dBm into 50 ohm.

The tank has no spiral inductor. A 50 ohm slow-wave line (slow-wave factor 2.2, Q of 5 at 5.2 GHz)
joins the two oscillating nodes outside the macro, and the node capacitance shortens it to about
30 degrees on each side of its odd-mode virtual ground. The macro holds a complementary
cross-coupled core that cancels the line loss, an NMOS tail mirror fed by a reference current, an
amplitude loop that trims the tail from the swing on the core's NMOS gates, a 3-bit
binary-weighted band bank whose units follow the node over the process corners, and two
source-follower buffers. The idea follows Section 4.2, "Distributed CMOS Oscillator Using CCS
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
                   │ ctrl
            ┌──────┴─────────┐
 gp, gn ────┤ amplitude loop │
            └────────────────┘
```

## Results

Every figure below comes from the `signoff run signoff/bakline.toml` of one `.ci/run` on a clean
clone of commit 6e1ae72 (deterministic: fixed mismatch seeds and a seeded start-up kick). The core, the tail mirror
and the band bank are drawn, and every row simulates their capacitance extractions. The amplitude
loop and the buffers are schematic, with estimated wire loads on the routes between blocks, so
signoff reports each row as met on the schematic. Corners: tt (27 C, 1.2 V), ss_cold (-20 C,
1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs passives) and ff_cold (-20 C, 1.32 V, bcs
passives). Mismatch rows use six fixed-seed samples at ss_cold and ss_hot. The model's rows
(phase_noise, model_agreement and phase_noise_typ) come from the bench model of the same run,
described in `doc/model.rst`. The datasheet, `doc/datasheet.rst`, holds every row at every corner
with the branch currents and the curves of that run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| freq_typ, code 4 (GHz) | 5.096 to 5.304 | 5.1949 | | | | met |
| power_typ (mW) | at most 18 | 7.45 | | | | met |
| pout, weaker output (dBm) | at least -20 | -14.4 | -16.0 | -17.2 | -13.6 | met |
| startup (ns) | at most 20 | 2.79 | 4.04 | 4.91 | 1.95 | met |
| startup_mismatch, worst sample (ns) | at most 20 | | 4.23 | 5.41 | | met |
| band_error (%) | at most 1.5 | 0.04 | 0.54 | 0.51 | 0.42 | met |
| band_above (%) | at least 8 | 8.42 | 8.48 | 8.50 | 8.22 | met |
| band_below (%) | at least 8 | 8.88 | 8.93 | 8.97 | 8.69 | met |
| band_step (%) | at most 3 | 2.84 | 2.86 | 2.86 | 2.77 | met |
| pushing (MHz/V) | at most 150 | 93.3 | 122.5 | 96.4 | 75.1 | met |
| iref_step_overshoot (%) | at most 25 | 3.6 | 1.9 | 2.4 | 2.3 | met |
| line_q, line_z0_ohm, line_swf | 4.9 to 5.1, 49 to 51, 2.16 to 2.24 | 5.00, 50.46, 2.210 | | | | met |
| phase_noise, Leeson estimate of the model (dBc/Hz) | at most -100 | -107.8 | -106.6 | -105.0 | -108.8 | met |
| model_agreement (%) | at most 1 | 0.055 | 0.087 | 0.122 | 0.073 | met |
| phase_noise_typ, stretch (dBc/Hz) | at most -107 | -107.8 | | | | met |
| lowq_pout, stretch (dBm) | at least -26 | no start | | | | not met |

The drawn blocks have their own configurations. Each row's bench also holds the schematic level
loop (and, for the bank, the line ladder), so signoff judges these rows on the schematic and they
stay open in `signoff/pending`. The figures are from the extracted block (`signoff sim`):

| Configuration | DRC | LVS | Row | Figure on the extracted block | Status |
|---|---|---|---|---|---|
| bakline_core | pass | match | core_loop_gain, at least 1.6 | 2.49 tt, 2.20 ss_cold, 1.92 ss_hot, 2.86 ff_cold | open |
| bakline_bank | pass | match | bank_weighting, at most 3% | 2.50 tt, 2.40 ss_cold, 2.42 ss_hot, 2.60 ff_cold | open (tool) |
| bakline_tail | pass | match | tail_mirror_error, at most 10% | 0.08 tt, 1.43 ss_cold, 0.86 ss_hot, 0.27 ff_cold | open |

Open rows and parts that are not built yet are listed in `signoff/pending` with their reasons; CI
prints that list. The design notes are in `doc/design.rst`, the band bank in `doc/bank.rst`, the
layout in `doc/layout.rst`, design failures in `doc/failures.rst` and the design review in
`doc/design_review.rst`.

![osc at tt: start-up and spectrum](doc/osc_tt.png)

The plot above is generated by `make` (bakline/plot.py) from the osc run at tt.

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

`make gds` draws the core, the bank and the tail mirror into build/gds with KLayout, `make rules`
measures LU.b and the wide-metal spacing rules on them (`layout/rules.py`), and `make plot` renders
them for the documents. `make design-benches` runs the benches that carry no row (core loop gain and headroom,
bank branches and the tracking comparison, the bank's level start-up, enable toggled).
`make crossings` runs osc, band and each block's own bench once at the crossings of the
specification's ranges (`crossings/`, outside CI). `make lines` regenerates the two line ladders.

## Sign-off

`signoff run` on each configuration in `signoff/` is the sign-off of this project: the macro's
rows in `signoff/bakline.toml`, and the drawn blocks with their DRC, LVS, extraction and own rows in
`signoff/bakline_core.toml`, `bakline_bank.toml` and `bakline_tail.toml`. Only a run that ends
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in
`signoff/pending`. In the run on commit 6e1ae72, `signoff/bakline.toml` ended SIGNOFF PASS and the
three block configurations SIGNOFF OPEN, so bakline as a whole is not signed off yet. That whole
`.ci/run` on a clean clone took 41 minutes on 8 cores, most of it in the band sweep (eight 30 ns
transients at each corner, run as two groups of four), the model bench and the planted faults.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, the top level `bakline`, and the generated line ladders with their generator `line.py` |
| layout/ | klayout.db scripts of the drawn blocks, the layout rule script and the plot script |
| crossings/ | configurations that run the benches at the crossings, outside CI |
| tb/ | ngspice testbenches |
| bakline/ | raw-file reader, measurements, band selection, line mathematics, the oscillator model and its bench, and the datasheet generator (Python) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suite; inputs that the project writes are in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design notes, model, failures and design review |
