bakline band bank units compared in small signal

* plain MIM bank of the first circuit, for comparison
* The fixed MIM is the first circuit's 497 fF less what the tune took from the product bank, so both
* banks see today's node at code 4.
.subckt bakline_bank_plain vdd vss xp xn band2 band1 band0
XCF1 xp vss cap_cmim w=20u l=7.0u
XCF2 xn vss cap_cmim w=20u l=7.0u
XMI0 gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI0 gate0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI1 gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI1 gate1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI2 gate2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCP0_1 xp plate_p0 cap_cmim w=6.3u l=6.31u
XCN0_1 xn plate_n0 cap_cmim w=6.3u l=6.31u
XSW0_1 plate_p0 gate0 plate_n0 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XRP0 plate_p0 band0 vss rppd w=0.5u l=20u
XRN0 plate_n0 band0 vss rppd w=0.5u l=20u
XCP1_1 xp plate_p1 cap_cmim w=6.3u l=6.31u
XCN1_1 xn plate_n1 cap_cmim w=6.3u l=6.31u
XCP1_2 xp plate_p1 cap_cmim w=6.3u l=6.31u
XCN1_2 xn plate_n1 cap_cmim w=6.3u l=6.31u
XSW1_1 plate_p1 gate1 plate_n1 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XSW1_2 plate_p1 gate1 plate_n1 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XRP1 plate_p1 band1 vss rppd w=0.5u l=20u
XRN1 plate_n1 band1 vss rppd w=0.5u l=20u
XCP2_1 xp plate_p2 cap_cmim w=6.3u l=6.31u
XCN2_1 xn plate_n2 cap_cmim w=6.3u l=6.31u
XCP2_2 xp plate_p2 cap_cmim w=6.3u l=6.31u
XCN2_2 xn plate_n2 cap_cmim w=6.3u l=6.31u
XCP2_3 xp plate_p2 cap_cmim w=6.3u l=6.31u
XCN2_3 xn plate_n2 cap_cmim w=6.3u l=6.31u
XCP2_4 xp plate_p2 cap_cmim w=6.3u l=6.31u
XCN2_4 xn plate_n2 cap_cmim w=6.3u l=6.31u
XSW2_1 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XSW2_2 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XSW2_3 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XSW2_4 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9
XRP2 plate_p2 band2 vss rppd w=0.5u l=20u
XRN2 plate_n2 band2 vss rppd w=0.5u l=20u
.ends bakline_bank_plain

* macro at its operating point, code 4, held by a choke across the tank nodes
.include design/bakline.sp
Xdut vdd 0 iref en ref_band2 ref_band1 ref_band0 vtune line_p line_n outp outn bakline
Lchoke line_p line_n 1u
Idrive line_n line_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50

* product bank alone at code 4, taken out of the macro's node
Xref vdd 0 ref_p ref_n ref_band2 ref_band1 ref_band0 bakline_bank
Vref_p ref_p 0 dc 0 ac 1
Vref_n ref_n 0 dc 0 ac -1

* line alone
Xline line_a line_b line_q5
Iline line_b line_a dc 0 ac 1

* the two banks at the code of the run
.param code = 4
Xtrack vdd 0 track_p track_n band2 band1 band0 bakline_bank
Vtrack_p track_p 0 dc 0 ac 1
Vtrack_n track_n 0 dc 0 ac -1
Xplain vdd 0 plain_p plain_n band2 band1 band0 bakline_bank_plain
Vplain_p plain_p 0 dc 0 ac 1
Vplain_n plain_n 0 dc 0 ac -1

* supply, reference and enable
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code 4 on the macro, the run's code on the two banks
Vref_band2 ref_band2_source 0 {vdd}
Rref_band2 ref_band2_source ref_band2 1k
Vref_band1 ref_band1_source 0 0
Rref_band1 ref_band1_source ref_band1 1k
Vref_band0 ref_band0_source 0 0
Rref_band0 ref_band0_source ref_band0 1k
Vband2 band2_source 0 {vdd * floor(code / 4)}
Rband2 band2_source band2 1k
Vband1 band1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Rband1 band1_source band1 1k
Vband0 band0_source 0 {vdd * (code - 2 * floor(code / 2))}
Rband0 band0_source band0 1k

* vtune held where band selection leaves it
Vtune vtune_source 0 0.55
Rtune vtune_source vtune 1k

.control
set num_threads=1
foreach band_code 0 1 2 3 4 5 6 7
  alterparam code = $band_code
  reset
  ac lin 801 4.4e9 6.4e9
  let omega = 2 * pi * frequency

  * take the product bank out of the macro's node, per node against the virtual ground
  let y_macro = 2 / (v(line_p) - v(line_n)) - 2 / j(omega * 1e-6)
  let y_rest = y_macro + i(vref_p) / v(ref_p)
  let y_line = 2 / (v(line_a) - v(line_b))
  let y_track = y_rest - i(vtrack_p) / v(track_p)
  let y_plain = y_rest - i(vplain_p) / v(plain_p)

  * find the resonance with the line and the node capacitance at 5.2 GHz
  let b_track = imag(y_track + y_line)
  let b_plain = imag(y_plain + y_line)
  let c_track = imag(y_track) / omega * 1e15
  let c_plain = imag(y_plain) / omega * 1e15
  let c_rest = imag(y_rest) / omega * 1e15
  meas ac track_f{$band_code}_hz when b_track = 0 cross = 1
  meas ac plain_f{$band_code}_hz when b_plain = 0 cross = 1
  meas ac track_c{$band_code}_ff find c_track at = 5.2e9
  meas ac plain_c{$band_code}_ff find c_plain at = 5.2e9
  let value = track_f{$band_code}_hz
  set f_track_{$band_code} = "$&value"
  let value = plain_f{$band_code}_hz
  set f_plain_{$band_code} = "$&value"
  let value = track_c{$band_code}_ff
  set c_track_{$band_code} = "$&value"
  let value = plain_c{$band_code}_ff
  set c_plain_{$band_code} = "$&value"

  * take the rest of the node at code 4
  if $band_code = 4
    meas ac rest_c4_ff find c_rest at = 5.2e9
  end

  * take the on-state Q of each branch from its plate divider at code 0
  if $band_code = 0
    let q_track1 = real(1 - v(xtrack.plate_p0) / v(track_p)) / imag(v(xtrack.plate_p0) / v(track_p))
    let q_track2 = real(1 - v(xtrack.plate_p1) / v(track_p)) / imag(v(xtrack.plate_p1) / v(track_p))
    let q_track4 = real(1 - v(xtrack.plate_p2) / v(track_p)) / imag(v(xtrack.plate_p2) / v(track_p))
    let q_plain1 = real(1 - v(xplain.plate_p0) / v(plain_p)) / imag(v(xplain.plate_p0) / v(plain_p))
    let q_plain2 = real(1 - v(xplain.plate_p1) / v(plain_p)) / imag(v(xplain.plate_p1) / v(plain_p))
    let q_plain4 = real(1 - v(xplain.plate_p2) / v(plain_p)) / imag(v(xplain.plate_p2) / v(plain_p))
    meas ac track_q1 find q_track1 at = 5.2e9
    meas ac track_q2 find q_track2 at = 5.2e9
    meas ac track_q4 find q_track4 at = 5.2e9
    meas ac plain_q1 find q_plain1 at = 5.2e9
    meas ac plain_q2 find q_plain2 at = 5.2e9
    meas ac plain_q4 find q_plain4 at = 5.2e9
  end
end

* band figures of the tracking unit
compose f_track values $f_track_0 $f_track_1 $f_track_2 $f_track_3 $f_track_4 $f_track_5 $f_track_6 $f_track_7
let low = f_track[0,6]
let high = f_track[1,7]
let steps = abs(high - low) / ((high + low - abs(high - low)) / 2) * 100
let track_above_pct = (vecmax(f_track) - f_track[4]) / f_track[4] * 100
let track_below_pct = (f_track[4] - vecmin(f_track)) / f_track[4] * 100
let track_step_pct = vecmax(steps)
let track_unit_step_ff = ($c_track_0 - $c_track_7) / 7
let track_node4_ff = $c_track_4
let track_r = track_unit_step_ff / track_node4_ff
print track_above_pct track_below_pct track_step_pct track_r track_unit_step_ff track_node4_ff

* band figures of the plain MIM unit
compose f_plain values $f_plain_0 $f_plain_1 $f_plain_2 $f_plain_3 $f_plain_4 $f_plain_5 $f_plain_6 $f_plain_7
let low = f_plain[0,6]
let high = f_plain[1,7]
let steps = abs(high - low) / ((high + low - abs(high - low)) / 2) * 100
let plain_above_pct = (vecmax(f_plain) - f_plain[4]) / f_plain[4] * 100
let plain_below_pct = (f_plain[4] - vecmin(f_plain)) / f_plain[4] * 100
let plain_step_pct = vecmax(steps)
let plain_unit_step_ff = ($c_plain_0 - $c_plain_7) / 7
let plain_node4_ff = $c_plain_4
let plain_r = plain_unit_step_ff / plain_node4_ff
print plain_above_pct plain_below_pct plain_step_pct plain_r plain_unit_step_ff plain_node4_ff

.endc
.end
