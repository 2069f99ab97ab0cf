* bakline band bank
.subckt bakline_bank vdd vss xp xn band2 band1 band0

* fixed capacitance, retuned with l at 30 fF per um
XCF1 xp vss cap_cmim w=20u l=5.5u   ; sets code 4 at 5.20 GHz with the tune at 0.55 V, the drawn core, the extracted bank and the buffers
XCF2 xn vss cap_cmim w=20u l=5.5u   ; same as XCF1 on the other node

* level reference
* The MOS capacitor gates and the open plates sit on this level, not on vdd, because the unit's step
* moves with the level that it sees. It is a beta multiplier whose PTAT current flows through a
* resistor into two diodes, so the level is flat over temperature and within 65 mV over the
* supply, and it is lower at ff than at ss, which offsets the MOS corner of the node.
XRP1 ref_mirror ref_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=2     ; mirror diode, long for output resistance
XRP2 ref_gate ref_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=2       ; same as XRP1
XRP3 level ref_mirror vdd vdd sg13_lv_pmos w=64u l=2u ng=32        ; 16 times XRP1, so the level holds against the load of the open plates
XRN1 ref_gate ref_gate vss vss sg13_lv_nmos w=10u l=1u ng=2        ; weak inversion at about 1 uA
XRN2_1 ref_mirror ref_gate ref_source vss sg13_lv_nmos w=10u l=1u ng=2   ; one of four, so the pair ratio is 4
XRN2_2 ref_mirror ref_gate ref_source vss sg13_lv_nmos w=10u l=1u ng=2   ; one of four
XRN2_3 ref_mirror ref_gate ref_source vss sg13_lv_nmos w=10u l=1u ng=2   ; one of four
XRN2_4 ref_mirror ref_gate ref_source vss sg13_lv_nmos w=10u l=1u ng=2   ; one of four
XRR ref_source vss vss rppd w=0.5u l=100u                          ; about 50 kohm, sets the PTAT current
XRS ref_gate vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1           ; start-up trickle, far below the reference current
XRR2 level ref_stack vss rppd w=0.5u l=15u                         ; PTAT drop that cancels the diodes' temperature slope
XRD1 ref_stack ref_stack ref_low vss sg13_lv_nmos w=8u l=1u ng=2   ; upper diode
XRD2 ref_low ref_low vss vss sg13_lv_nmos w=8u l=1u ng=2           ; lower diode
XRC vss level vss vss sg13_lv_nmos w=10u l=5u ng=1                 ; about 0.7 pF, holds the level against even-mode current

* bit inverters
* Three lines for each bit: the MOS capacitor gates on the level, the switch gates on vdd for their
* on-resistance, and the plate pulls on the level. Each line sits on the odd-mode virtual ground,
* so the inverters only set DC levels.
XMI0 gate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, static load only
XPI0 gate0 band0 level level sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS, static load only
XMS0 drive0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, static load only
XPS0 drive0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; twice the NMOS, static load only
XML0 pull0 gate0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, static load only
XPL0 pull0 gate0 level level sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS, static load only
XMI1 gate1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI1 gate1 band1 level level sg13_lv_pmos w=1u l=0.13u ng=1
XMS1 drive1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPS1 drive1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XML1 pull1 gate1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPL1 pull1 gate1 level level sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 gate2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI2 gate2 band2 level level sg13_lv_pmos w=1u l=0.13u ng=1
XMS2 drive2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPS2 drive2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XML2 pull2 gate2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPL2 pull2 gate2 level level sg13_lv_pmos w=1u l=0.13u ng=1

* branch of one unit, band0
* Each unit is its MIM, a switch from the MIM's plate and a MOS capacitor behind the switch, gated
* by the bit's gate line. The switch gates of each side reach their drive line through a resistor,
* so at RF they follow the plate and the overlap drops out of the open branch's residue.
XCP0_1 xp plate_p0 cap_cmim w=9.75u l=9.75u   ; 150 fF at tt, so the unit step is about 55 fF in series with the MOS capacitor
XSP0_1 plate_p0 switch_p0 mos_p0 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; 2u fingers keep the extracted device count down, drains inside on the plate, on-state Q 10.9 at ss_hot
XMP0_1 mos_p0 gate0 mos_p0 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; about the MIM with the switch source, so the unit follows the node's smaller MIM share with the tune in it; 3.1u fingers keep the drawn finger positions
XCN0_1 xn plate_n0 cap_cmim w=9.75u l=9.75u   ; 150 fF at tt, so the unit step is about 55 fF in series with the MOS capacitor
XSN0_1 plate_n0 switch_n0 mos_n0 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; 2u fingers keep the extracted device count down, drains inside on the plate, on-state Q 10.9 at ss_hot
XMN0_1 mos_n0 gate0 mos_n0 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; about the MIM with the switch source, so the unit follows the node's smaller MIM share with the tune in it; 3.1u fingers keep the drawn finger positions
XRP0 plate_p0 pull0 vss rhigh w=0.5u l=15u       ; about 40 kohm, small plate load and little loss
XRN0 plate_n0 pull0 vss rhigh w=0.5u l=15u       ; same as XRP0
XGP0 switch_p0 drive0 vss rhigh w=0.5u l=40u     ; about 110 kohm, long against the overlap at 5.2 GHz and short enough to keep its own capacitance small
XGN0 switch_n0 drive0 vss rhigh w=0.5u l=40u     ; same as XGP0

* branch of two units, band1
XCP1_1 xp plate_p1 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP1_1 plate_p1 switch_p1 mos_p1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP1_1 mos_p1 gate1 mos_p1 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN1_1 xn plate_n1 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN1_1 plate_n1 switch_n1 mos_n1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN1_1 mos_n1 gate1 mos_n1 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCP1_2 xp plate_p1 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP1_2 plate_p1 switch_p1 mos_p1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP1_2 mos_p1 gate1 mos_p1 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN1_2 xn plate_n1 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN1_2 plate_n1 switch_n1 mos_n1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN1_2 mos_n1 gate1 mos_n1 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XRP1 plate_p1 pull1 vss rhigh w=0.5u l=15u       ; same as XRP0
XRN1 plate_n1 pull1 vss rhigh w=0.5u l=15u       ; same as XRP0
XGP1 switch_p1 drive1 vss rhigh w=0.5u l=40u     ; same as XGP0
XGN1 switch_n1 drive1 vss rhigh w=0.5u l=40u     ; same as XGP0

* branch of four units, band2
XCP2_1 xp plate_p2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP2_1 plate_p2 switch_p2 mos_p2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP2_1 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN2_1 xn plate_n2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN2_1 plate_n2 switch_n2 mos_n2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN2_1 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCP2_2 xp plate_p2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP2_2 plate_p2 switch_p2 mos_p2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP2_2 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN2_2 xn plate_n2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN2_2 plate_n2 switch_n2 mos_n2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN2_2 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCP2_3 xp plate_p2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP2_3 plate_p2 switch_p2 mos_p2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP2_3 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN2_3 xn plate_n2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN2_3 plate_n2 switch_n2 mos_n2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN2_3 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCP2_4 xp plate_p2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSP2_4 plate_p2 switch_p2 mos_p2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMP2_4 mos_p2 gate2 mos_p2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XCN2_4 xn plate_n2 cap_cmim w=9.75u l=9.75u   ; unit MIM, own mismatch draw
XSN2_4 plate_n2 switch_n2 mos_n2 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit switch, own mismatch draw
XMN2_4 mos_n2 gate2 mos_n2 vss sg13_lv_nmos w=21.7u l=0.3u ng=7   ; unit MOS capacitor, own mismatch draw
XRP2 plate_p2 pull2 vss rhigh w=0.5u l=15u       ; same as XRP0
XRN2 plate_n2 pull2 vss rhigh w=0.5u l=15u       ; same as XRP0
XGP2 switch_p2 drive2 vss rhigh w=0.5u l=40u     ; same as XGP0
XGN2 switch_n2 drive2 vss rhigh w=0.5u l=40u     ; same as XGP0

.ends bakline_bank
