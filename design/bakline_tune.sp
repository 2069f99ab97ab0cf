* bakline fine tune
.subckt bakline_tune vdd vss xp xn vtune en

* PTAT reference
* A beta multiplier in weak inversion, so its current is n kT/q ln 4 over XTR and the ladder's
* levels are resistor ratios times kT/q. The rising levels cancel part of the varactors' falling
* threshold over temperature, and vdd does not enter.
XTP1 mirror mirror vdd vdd sg13_lv_pmos w=16u l=8u ng=4     ; mirror diode, 8 um long so the ladder barely follows vdd
XTP2 ref_gate mirror vdd vdd sg13_lv_pmos w=16u l=8u ng=4   ; same as XTP1
XTN1 ref_gate ref_gate vss vss sg13_lv_nmos w=40u l=4u ng=8 ; weak inversion at about 1 uA, long against vdd
XTN2_1 mirror ref_gate ref_source vss sg13_lv_nmos w=40u l=4u ng=8   ; one of four, so the pair ratio is 4
XTN2_2 mirror ref_gate ref_source vss sg13_lv_nmos w=40u l=4u ng=8
XTN2_3 mirror ref_gate ref_source vss sg13_lv_nmos w=40u l=4u ng=8
XTN2_4 mirror ref_gate ref_source vss sg13_lv_nmos w=40u l=4u ng=8
XTR ref_source vss vss rppd w=0.5u l=100u                   ; about 50 kohm, sets the PTAT current

* start-up, off once the reference runs
XUP start vss vdd vdd sg13_lv_pmos w=0.15u l=80u ng=1      ; weak pull-up of the start node, a few nA
XUN start ref_gate vss vss sg13_lv_nmos w=10u l=1u ng=2     ; pulls the start node down once ref_gate carries current
XUI mirror start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1    ; pulls the mirror on while the reference is off

* ladder
XTP3 bias4 mirror vdd vdd sg13_lv_pmos w=1920u l=8u ng=96  ; 120 times XTP1, about 120 uA, so the ladder takes the channels' kick at enable within a few ns
XL4 bias4 bias3 vss rppd w=6u l=50u                         ; about 2.1 kohm, a wider top step, so the top segment still turns at ff_cold near vdd - 0.3 V
XL3 bias3 bias2 vss rppd w=6u l=33u                         ; about 1.4 kohm a step, 0.15 V at 27 C
XL2 bias2 bias1 vss rppd w=6u l=33u
XL1 bias1 vss vss rppd w=6u l=33u
XLC bias4 vss cap_cmim w=10u l=10u                          ; holds the ladder's top against the coupled RF

* pseudo-resistor gate levels, one replica per ladder level
* The thin-oxide varactors leak up to about 1 nA from vtune into their channel nodes, so an off
* device of uncontrolled current lets a channel node follow vtune at ss_cold. The replicas set the
* saturation current of XA and XB at every corner.
XQ0 gate0 mirror vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1   ; about 4 nA from the reference, so XA and XB carry about 13 pA each at zero bias
XR0 gate0 gate0 vss vss sg13_lv_nmos w=50u l=1u ng=333   ; replica of XA in 333 fingers of its own width, so that its narrow-width threshold tracks XA
XK0 gate0 vss cap_cmim w=18u l=18u   ; about 500 fF, holds the gate level against the replica's noise, which sits at about 6 Mohm
XQ1 gate1 mirror vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XR1 gate1 gate1 bias1 vss sg13_lv_nmos w=50u l=1u ng=333
XK1 gate1 bias1 cap_cmim w=18u l=18u
XQ2 gate2 mirror vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XR2 gate2 gate2 bias2 vss sg13_lv_nmos w=50u l=1u ng=333
XK2 gate2 bias2 cap_cmim w=18u l=18u
XQ3 gate3 mirror vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XR3 gate3 gate3 bias3 vss sg13_lv_nmos w=50u l=1u ng=333
XK3 gate3 bias3 cap_cmim w=18u l=18u
XQ4 gate4 mirror vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
XR4 gate4 gate4 bias4 vss sg13_lv_nmos w=50u l=1u ng=333
XK4 gate4 bias4 cap_cmim w=18u l=18u

* channel reset after enable
* The tank's common mode falls by about 0.24 V when the core starts, and the MIMs carry that step
* onto the channel nodes, which their gigaohm bias would take microseconds to undo. Switches hold
* every channel at its level while en is low and for about 15 ns after it rises.
XRD en en_slow vss rhigh w=0.5u l=40u                       ; about 110 kohm, with XCD about 11 ns
XCD en_slow vss cap_cmim w=8u l=8u                          ; about 100 fF
XID1 hold1 en_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; three inverters square the slow edge
XIU1 hold1 en_slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XID2 hold2 hold1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIU2 hold2 hold1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XID3 reset hold2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIU3 reset hold2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vtune decoupling
XCT vtune vss cap_cmim w=26u l=26u                          ; about 1 pF, holds the varactor gates against their even-mode current at 2 f0

* segments, one per ladder level on each node
XCP0 xp chan_p0 cap_cmim w=14.2u l=14.2u   ; about 305 fF, so the segment swings about 55 fF at the node
XVP0 chan_p0 vtune chan_p0 vss sg13_lv_nmos w=30u l=0.3u ng=6   ; 5 um fingers for the RF card's Q, 0.3 um for a C-V ratio of about 3
XAP0 chan_p0 gate0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1   ; conducts from the channel node to its level, its gate one replica V_GS above the level
XBP0 vss follow_p0 chan_p0 vss sg13_lv_nmos w=0.15u l=1u ng=1   ; antiparallel mirror of XA, its gate carried on the channel node, so the pair's I-V is odd and the swing does not rectify
XGP0 chan_p0 follow_p0 cap_cmim w=3u l=3u   ; about 15 fF, five times the gate of XB, and little of the follow node's noise reaches the channel
XFP0 follow_p0 gate0 vss rhigh w=0.5u l=37u   ; about 100 kohm, holds the follow node at the gate level; 1.5 ns with XG, long against the RF period
XSRP0 park_p0 vss vss rppd w=0.5u l=11.5u   ; 6 kohm behind the switch, so the switch sees a quarter of the RF across it and the channel sees no resistor while the switch is off
XSP0 chan_p0 reset park_p0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1   ; channel reset; 0.5 um long at the vss level, where it is off at zero V_GS
XCP1 xp chan_p1 cap_cmim w=14.2u l=14.2u
XVP1 chan_p1 vtune chan_p1 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAP1 chan_p1 gate1 bias1 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBP1 bias1 follow_p1 chan_p1 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGP1 chan_p1 follow_p1 cap_cmim w=3u l=3u
XFP1 follow_p1 gate1 vss rhigh w=0.5u l=37u
XSRP1 park_p1 bias1 vss rppd w=0.5u l=11.5u
XSP1 chan_p1 reset park_p1 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; wider as the level rises and the switch's overdrive falls
XCP2 xp chan_p2 cap_cmim w=14.2u l=14.2u
XVP2 chan_p2 vtune chan_p2 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAP2 chan_p2 gate2 bias2 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBP2 bias2 follow_p2 chan_p2 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGP2 chan_p2 follow_p2 cap_cmim w=3u l=3u
XFP2 follow_p2 gate2 vss rhigh w=0.5u l=37u
XSRP2 park_p2 bias2 vss rppd w=0.5u l=11.5u
XSP2 chan_p2 reset park_p2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XCP3 xp chan_p3 cap_cmim w=14.2u l=14.2u
XVP3 chan_p3 vtune chan_p3 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAP3 chan_p3 gate3 bias3 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBP3 bias3 follow_p3 chan_p3 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGP3 chan_p3 follow_p3 cap_cmim w=3u l=3u
XFP3 follow_p3 gate3 vss rhigh w=0.5u l=37u
XSRP3 park_p3 bias3 vss rppd w=0.5u l=11.5u
XSP3 chan_p3 reset park_p3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XCP4 xp chan_p4 cap_cmim w=14.2u l=14.2u
XVP4 chan_p4 vtune chan_p4 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAP4 chan_p4 gate4 bias4 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBP4 bias4 follow_p4 chan_p4 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGP4 chan_p4 follow_p4 cap_cmim w=3u l=3u
XFP4 follow_p4 gate4 vss rhigh w=0.5u l=37u
XSRP4 park_p4 bias4 vss rppd w=0.5u l=11.5u
XSP4 chan_p4 reset park_p4 vss sg13_lv_nmos w=2u l=0.13u ng=1

XCN0 xn chan_n0 cap_cmim w=14.2u l=14.2u
XVN0 chan_n0 vtune chan_n0 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAN0 chan_n0 gate0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XBN0 vss follow_n0 chan_n0 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGN0 chan_n0 follow_n0 cap_cmim w=3u l=3u
XFN0 follow_n0 gate0 vss rhigh w=0.5u l=37u
XSRN0 park_n0 vss vss rppd w=0.5u l=11.5u
XSN0 chan_n0 reset park_n0 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XCN1 xn chan_n1 cap_cmim w=14.2u l=14.2u
XVN1 chan_n1 vtune chan_n1 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAN1 chan_n1 gate1 bias1 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBN1 bias1 follow_n1 chan_n1 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGN1 chan_n1 follow_n1 cap_cmim w=3u l=3u
XFN1 follow_n1 gate1 vss rhigh w=0.5u l=37u
XSRN1 park_n1 bias1 vss rppd w=0.5u l=11.5u
XSN1 chan_n1 reset park_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XCN2 xn chan_n2 cap_cmim w=14.2u l=14.2u
XVN2 chan_n2 vtune chan_n2 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAN2 chan_n2 gate2 bias2 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBN2 bias2 follow_n2 chan_n2 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGN2 chan_n2 follow_n2 cap_cmim w=3u l=3u
XFN2 follow_n2 gate2 vss rhigh w=0.5u l=37u
XSRN2 park_n2 bias2 vss rppd w=0.5u l=11.5u
XSN2 chan_n2 reset park_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XCN3 xn chan_n3 cap_cmim w=14.2u l=14.2u
XVN3 chan_n3 vtune chan_n3 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAN3 chan_n3 gate3 bias3 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBN3 bias3 follow_n3 chan_n3 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGN3 chan_n3 follow_n3 cap_cmim w=3u l=3u
XFN3 follow_n3 gate3 vss rhigh w=0.5u l=37u
XSRN3 park_n3 bias3 vss rppd w=0.5u l=11.5u
XSN3 chan_n3 reset park_n3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XCN4 xn chan_n4 cap_cmim w=14.2u l=14.2u
XVN4 chan_n4 vtune chan_n4 vss sg13_lv_nmos w=30u l=0.3u ng=6
XAN4 chan_n4 gate4 bias4 vss sg13_lv_nmos w=0.15u l=1u ng=1
XBN4 bias4 follow_n4 chan_n4 vss sg13_lv_nmos w=0.15u l=1u ng=1
XGN4 chan_n4 follow_n4 cap_cmim w=3u l=3u
XFN4 follow_n4 gate4 vss rhigh w=0.5u l=37u
XSRN4 park_n4 bias4 vss rppd w=0.5u l=11.5u
XSN4 chan_n4 reset park_n4 vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bakline_tune
