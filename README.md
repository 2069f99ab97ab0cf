# bakline

bakline is a 5.2 GHz differential local-oscillator macro for a CW motion-sensor chip in IHP
SG13G2. It runs on sg13_lv devices from one 1.2 V supply (1.08 V to 1.32 V) between -20 C and
85 C, and drives each of its two outputs with at least -20 dBm into 50 ohm.

The tank has no spiral inductor. A 50 ohm slow-wave line (slow-wave factor 2.2, Q of 5 at 5.2 GHz)
joins the two oscillating nodes outside the macro, and the node capacitance shortens it to about
30 degrees on each side of its odd-mode virtual ground. The macro holds a complementary
cross-coupled core that cancels the line loss, an NMOS tail mirror fed by a reference current, a
3-bit binary-weighted MIM band bank and two source-follower buffers. The idea follows Section 4.2,
"Distributed CMOS Oscillator Using CCS TLs", of the chapter "Practical Design" of a thesis on
synthetic complementary-conducting-strip transmission lines.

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
            └────────────────┘                              └─────────┘
```

## Results

Every figure below comes from one `signoff run signoff/bakline.toml` on the schematic (no layout
is drawn yet), with estimated wire loads on the routes between blocks. Corners: tt (27 C, 1.2 V),
ss_cold (-20 C, 1.08 V, wcs passives), ss_hot (85 C, 1.08 V, wcs passives) and ff_cold (-20 C,
1.32 V, bcs passives). Mismatch rows use six fixed-seed samples at ss_cold and ss_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| freq_typ, code 4 (GHz) | 5.096 to 5.304 | 5.2005 | | | | schematic | met |
| power_typ (mW) | at most 18 | 8.31 | | | | schematic | met |
| pout, weaker output (dBm) | at least -20 | -10.2 | -12.4 | -13.8 | -8.8 | schematic | met |
| startup (ns) | at most 20 | 3.04 | 4.19 | 5.76 | 2.08 | schematic | met |
| startup_mismatch, worst sample (ns) | at most 20 | | 4.34 | 6.03 | | schematic | met |
| band_error (%) | at most 1.5 | 0.07 | 0.07 | 0.16 | 0.51 | schematic | met |
| band_above (%) | at least 8 | 8.27 | 8.91 | 8.92 | 7.58 | schematic | missed at ff_cold |
| band_below (%) | at least 8 | 8.77 | 9.34 | 9.32 | 8.12 | schematic | met |
| band_step (%) | at most 3 | 2.80 | 3.011 | 3.015 | 2.57 | schematic | missed at ss |
| pushing (MHz/V) | at most 150 | 13.7 | 1.7 | 3.7 | 32.8 | schematic | met |
| line_q, line_z0_ohm, line_swf | 4.9 to 5.1, 49 to 51, 2.16 to 2.24 | 5.00, 50.47, 2.210 | | | | RLGC ladder | met |
| phase_noise (dBc/Hz) | at most -100 | | | | | model | not built |
| model_agreement (%) | at most 1 | | | | | model | not built |
| lowq_pout, stretch (dBm) | at least -26 | no start | | | | schematic | not met |

The per-corner values, with the least and greatest of each row, are in
`build/signoff/bakline/spec/table.md` and `values.csv` after a run. Open rows and parts that are not
built yet are listed in `signoff/pending` with their reasons. Design bench results and the design
notes are in `doc/design.rst`, design failures in `doc/failures.rst`, and the design review in
`doc/design_review.rst`.

## Use

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. The Makefile installs the Python
packages.

```
make          # osc at tt, its figures, and build/osc_tt.png (waveform and spectrum)
make test     # the pytest suite, then signoff run signoff/bakline.toml, whole
```

`make design-benches` runs the benches that carry no row (core headroom and loop gain, bank
branches, enable toggled). `make lines` regenerates the two line ladders.

## Sign-off

`signoff run signoff/bakline.toml` is the sign-off of this project. It runs every bench at every
corner and over mismatch and holds each figure to the specification's rows. Only a run that ends
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in
`signoff/pending`, so bakline is not signed off yet. The whole run took 3.6 minutes on 8 cores and
the pytest suite 6 s, against an aim of 30 minutes for CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit a block, the top level `bakline`, and the generated line ladders with their generator `line.py` |
| tb/ | ngspice testbenches |
| bakline/ | raw-file reader, measurements, band selection and line mathematics (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite; inputs that the project writes are in tests/cases |
| doc/ | design notes, failures and design review |
