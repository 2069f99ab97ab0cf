* bakline band bank
.subckt bakline_bank vdd vss xp xn band2 band1 band0

* fixed capacitance, retuned with l at 30 fF per um
XCF1 xp vss cap_cmim w=20u l=15.8u   ; 474 fF at tt, brings the node at code 4 to 983 fF with the core and buffers
XCF2 xn vss cap_cmim w=20u l=15.8u   ; same as XCF1 on the other node

* bit inverters
* The gates sit on the odd-mode virtual ground, so the inverters only set the DC level.
XMI0 gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI0 gate0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only
XMI1 gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI1 gate1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only
XMI2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPI2 gate2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only

* branch of one unit, band0
* Each unit is its MIM, a switch from the MIM's plate and a MOS capacitor behind the switch, gated
* by the bit's gate line. The capacitor sits behind the switch, so an open branch leaves only the
* plate's junction and overlap as residue.
XCP0_1 xp plate_p0 cap_cmim w=8.1u l=8.1u   ; 100 fF at tt, so the unit step is 53 fF in series with the MOS capacitor
XSP0_1 plate_p0 gate0 mos_p0 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; 1u fingers, drains inside on the plate, on-state Q 11.5 at ss_cold, residue under 0.1 of the MIM
XMP0_1 mos_p0 gate0 mos_p0 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; 1.7 times the MIM with the switch source, so the step follows the tank over the MIM and MOS corners
XCN0_1 xn plate_n0 cap_cmim w=8.1u l=8.1u   ; 100 fF at tt, so the unit step is 53 fF in series with the MOS capacitor
XSN0_1 plate_n0 gate0 mos_n0 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; 1u fingers, drains inside on the plate, on-state Q 11.5 at ss_cold, residue under 0.1 of the MIM
XMN0_1 mos_n0 gate0 mos_n0 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; 1.7 times the MIM with the switch source, so the step follows the tank over the MIM and MOS corners
XRP0 plate_p0 band0 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN0 plate_n0 band0 vss rppd w=0.5u l=20u   ; same as XRP0

* branch of two units, band1
XCP1_1 xp plate_p1 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP1_1 plate_p1 gate1 mos_p1 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP1_1 mos_p1 gate1 mos_p1 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN1_1 xn plate_n1 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN1_1 plate_n1 gate1 mos_n1 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN1_1 mos_n1 gate1 mos_n1 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCP1_2 xp plate_p1 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP1_2 plate_p1 gate1 mos_p1 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP1_2 mos_p1 gate1 mos_p1 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN1_2 xn plate_n1 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN1_2 plate_n1 gate1 mos_n1 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN1_2 mos_n1 gate1 mos_n1 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XRP1 plate_p1 band1 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN1 plate_n1 band1 vss rppd w=0.5u l=20u   ; same as XRP1

* branch of four units, band2
XCP2_1 xp plate_p2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP2_1 plate_p2 gate2 mos_p2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP2_1 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN2_1 xn plate_n2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN2_1 plate_n2 gate2 mos_n2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN2_1 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCP2_2 xp plate_p2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP2_2 plate_p2 gate2 mos_p2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP2_2 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN2_2 xn plate_n2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN2_2 plate_n2 gate2 mos_n2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN2_2 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCP2_3 xp plate_p2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP2_3 plate_p2 gate2 mos_p2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP2_3 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN2_3 xn plate_n2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN2_3 plate_n2 gate2 mos_n2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN2_3 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCP2_4 xp plate_p2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSP2_4 plate_p2 gate2 mos_p2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMP2_4 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XCN2_4 xn plate_n2 cap_cmim w=8.1u l=8.1u   ; unit MIM, own mismatch draw
XSN2_4 plate_n2 gate2 mos_n2 vss sg13_lv_nmos w=18u l=0.13u ng=18   ; unit switch, own mismatch draw
XMN2_4 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=28u l=0.3u ng=14   ; unit MOS capacitor, own mismatch draw
XRP2 plate_p2 band2 vss rppd w=0.5u l=20u   ; 10 kohm, a longer one adds plate capacitance past the residue limit
XRN2 plate_n2 band2 vss rppd w=0.5u l=20u   ; same as XRP2
.ends bakline_bank
