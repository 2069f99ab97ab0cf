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
clone (deterministic: fixed mismatch seeds and a seeded start-up kick). The core is drawn, and every row simulates its capacitance extraction. The bank is
drawn too, but it was still schematic in these rows when the table was taken. The rows now simulate
the extracted bank as well, with its switch in 2 um fingers and its fixed MIM retuned
(`doc/failures.rst`). osc at tt then gives 5.1993 GHz, -14.2 dBm and 2.74 ns (`signoff sim`, not
a `.ci/run`), and the other rows have not been rerun with it. The rows now simulate the extracted
tail mirror too, and osc at tt then gives 5.2264 GHz, -14.4 dBm and 2.75 ns (`signoff sim`). The
amplitude loop and the buffers are schematic, with estimated wire loads on the routes between blocks.
Corners: tt (27 C, 1.2 V), ss_cold (-20 C, 1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs
passives) and ff_cold (-20 C, 1.32 V, bcs passives). Mismatch rows use six fixed-seed samples at
ss_cold and ss_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| freq_typ, code 4 (GHz) | 5.096 to 5.304 | 5.1955 | | | | met |
| power_typ (mW) | at most 18 | 7.48 | | | | met |
| pout, weaker output (dBm) | at least -20 | -14.2 | -16.4 | -17.0 | -12.8 | met |
| startup (ns) | at most 20 | 2.74 | 3.59 | 4.25 | 2.03 | met |
| startup_mismatch, worst sample (ns) | at most 20 | | 4.78 | 5.34 | | met |
| band_error (%) | at most 1.5 | 0.03 | 0.46 | 0.42 | 0.47 | met |
| band_above (%) | at least 8 | 8.48 | 8.47 | 8.41 | 8.41 | met |
| band_below (%) | at least 8 | 8.90 | 8.86 | 8.85 | 8.85 | met |
| band_step (%) | at most 3 | 2.88 | 2.88 | 2.85 | 2.85 | met |
| pushing (MHz/V) | at most 150 | 89.8 | 107.2 | 84.1 | 81.7 | met |
| iref_step_overshoot (%) | at most 25 | 7.7 | 14.6 | 26.3 | 7.0 | missed at ss_hot |
| line_q, line_z0_ohm, line_swf | 4.9 to 5.1, 49 to 51, 2.16 to 2.24 | 5.00, 50.46, 2.210 | | | | met |
| phase_noise (dBc/Hz) | at most -100 | | | | | model not built |
| model_agreement (%) | at most 1 | | | | | model not built |
| lowq_pout, stretch (dBm) | at least -26 | no start | | | | not met |

The drawn blocks have their own configurations:

| Configuration | DRC | LVS | Row | Figure | Status |
|---|---|---|---|---|---|
| bakline_core | pass | match | core_loop_gain, at least 1.6 | 2.49 tt, 2.20 ss_cold, 1.92 ss_hot, 2.86 ff_cold on the extracted core and tail mirror | open: the bench's level loop is not drawn |
| bakline_bank | pass | match | bank_weighting, at most 3% | 2.55 tt, 2.45 ss_cold, 2.47 ss_hot, 2.66 ff_cold on the extracted bank | open: the bench's line_q5 is never drawn |
| bakline_tail | pass | match | tail_mirror_error, at most 10% | 0.08% tt, 1.43% ss_cold, 0.86% ss_hot, 0.27% ff_cold on the extracted tail mirror | open: the bench's level loop is not drawn |

Open rows and parts that are not built yet are listed in `signoff/pending` with their reasons; CI
prints that list. The design notes are in `doc/design.rst`, the band bank in `doc/bank.rst`, the
layout in `doc/layout.rst`, design failures in `doc/failures.rst` and the design review in
`doc/design_review.rst`.

![osc at tt: start-up and spectrum](doc/osc_tt.png)

The plot above is generated by `make` (bakline/plot.py) from the osc run at tt with the drawn core.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. The Makefile installs the Python
packages.

```
make          # osc at tt, its figures, and build/osc_tt.png (waveform and spectrum)
make test     # pytest, the drawn GDS, the layout rule script, then signoff run on every configuration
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
`signoff/pending`, so bakline is not signed off yet. A whole `.ci/run` on a clean clone took 18 minutes on 8 cores, most of it in the band sweep (eight 30 ns transients at each corner on the extracted core) and the planted faults. That run had the schematic bank. The extracted bank makes each transient of the macro about 2.3 times slower, and one corner of the band sweep took 20 minutes alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, the top level `bakline`, and the generated line ladders with their generator `line.py` |
| layout/ | klayout.db scripts of the drawn blocks, the layout rule script and the plot script |
| crossings/ | configurations that run the benches at the crossings, outside CI |
| tb/ | ngspice testbenches |
| bakline/ | raw-file reader, measurements, band selection and line mathematics (Python) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest suite; inputs that the project writes are in tests/cases, planted faults in tests/faults |
| doc/ | design notes, failures and design review |
