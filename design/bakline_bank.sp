* bakline band bank
.subckt bakline_bank vdd vss xp xn band2 band1 band0

* fixed capacitance, retuned with l at 30 fF per um
XCF1 xp vss cap_cmim w=20u l=16.55u  ; 497 fF at tt, sets code 4 at 5.20 GHz with the core and buffers
XCF2 xn vss cap_cmim w=20u l=16.55u   ; same as XCF1 on the other node

* bit inverters
* The gates sit on the odd-mode virtual ground, so the inverters only set the DC level.
XMI0 gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI0 gate0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only
XMI1 gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI1 gate1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only
XMI2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI2 gate2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only

* branch of one unit, band0
XCP0_1 xp plate_p0 cap_cmim w=6.3u l=6.31u   ; 61 fF at tt, so the unit step is 55.2 fF after the switch residue
XCN0_1 xn plate_n0 cap_cmim w=6.3u l=6.31u   ; 61 fF at tt, so the unit step is 55.2 fF after the switch residue
XSW0_1 plate_p0 gate0 plate_n0 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; 1.05u fingers, on-state Q 10.2 at ss_cold, residue under 0.1 of the MIM
XRP0 plate_p0 band0 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN0 plate_n0 band0 vss rppd w=0.5u l=20u   ; same as XRP0

* branch of two units, band1
XCP1_1 xp plate_p1 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN1_1 xn plate_n1 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCP1_2 xp plate_p1 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN1_2 xn plate_n1 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XSW1_1 plate_p1 gate1 plate_n1 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XSW1_2 plate_p1 gate1 plate_n1 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XRP1 plate_p1 band1 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN1 plate_n1 band1 vss rppd w=0.5u l=20u   ; same as XRP1

* branch of four units, band2
XCP2_1 xp plate_p2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN2_1 xn plate_n2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCP2_2 xp plate_p2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN2_2 xn plate_n2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCP2_3 xp plate_p2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN2_3 xn plate_n2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCP2_4 xp plate_p2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XCN2_4 xn plate_n2 cap_cmim w=6.3u l=6.31u   ; unit MIM, own mismatch draw
XSW2_1 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XSW2_2 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XSW2_3 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XSW2_4 plate_p2 gate2 plate_n2 vss sg13_lv_nmos w=9.45u l=0.13u ng=9   ; unit switch, own mismatch draw
XRP2 plate_p2 band2 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN2 plate_n2 band2 vss rppd w=0.5u l=20u   ; same as XRP2
.ends bakline_bank
