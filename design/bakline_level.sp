* bakline amplitude level loop
.subckt bakline_level vdd vss nbias en gp gn ctrl

* gate common mode of gp and gn
XRM1 gp gate_cm vss rppd w=0.5u l=38u                      ; 20 kohm, light against the 5 kohm gate bias
XRM2 gn gate_cm vss rppd w=0.5u l=38u                      ; same as XRM1

* degenerated detector on the gates, reference pair at their common mode
XMD1 det_d gp det_s vss sg13_lv_nmos w=4u l=0.13u ng=1     ; small gate, about 8 fF on gp and about 3.5 fF seen from the tank node, against 5 fF allowed
XMD2 det_d gn det_s vss sg13_lv_nmos w=4u l=0.13u ng=1     ; same as XMD1, the pair rectifies both half cycles
XMR1 ref_d gate_cm ref_s vss sg13_lv_nmos w=4u l=0.13u ng=1  ; matches XMD1, so the branches balance at zero amplitude
XMR2 ref_d gate_cm ref_s vss sg13_lv_nmos w=4u l=0.13u ng=1  ; same as XMR1
XCDET det_s vss cap_cmim w=4u l=4u                         ; 25 fF hold, filters the 2 f0 ripple
XRDD det_s sink vss rppd w=1u l=2.14u                     ; about 620 ohm with its heads, linearizes the detector over the corners; 1 um wide for matching
XRDR ref_s sink vss rppd w=1u l=2.14u                     ; same as XRDD
XMB sink nbias vss vss sg13_lv_nmos w=2u l=1u ng=2         ; 100 uA shared by the two branches

* difference of the branch currents into the error diode
XMPA det_d det_d vdd vdd sg13_lv_pmos w=32u l=0.6u ng=8    ; wide for a low V_SG, keeps the detector saturated at ss; 0.6 um for matching
XMPB err det_d vdd vdd sg13_lv_pmos w=32u l=0.6u ng=8      ; detector current into err; long, so its higher V_SD at rest costs little offset
XMPC ref_d ref_d vdd vdd sg13_lv_pmos w=32u l=0.6u ng=8    ; same as XMPA
XMPE ref_n ref_d vdd vdd sg13_lv_pmos w=32u l=0.6u ng=8    ; copy of the reference current
XMNA ref_n ref_n vss vss sg13_lv_nmos w=10u l=2u ng=10     ; NMOS diode for that copy, long and 20 um2 for matching
XMNB err ref_n vss vss sg13_lv_nmos w=13u l=2u ng=13     ; 1.3 times the reference current out of err; 8 uA to 12 uA of offset where the steal sets in, at least 3.4 sigma of the stage's mismatch
XMSD err err vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; error diode, short like XMST for a small gate load on err
XRERR err err_c vss rppd w=0.5u l=3.6u                    ; about 2 kohm, a zero at about 160 MHz with XCERR, which the mirrors' poles need at ff_cold
XCERR err_c vss cap_cmim w=18u l=18u                      ; 500 fF, the dominant pole of the loop

* proportional steal from the tail diode
XMST ctrl err steal_s vss sg13_lv_nmos w=96u l=0.13u ng=48  ; 48 times the error current, which gives back the amplitude that the offset costs
XMSL steal_s bound_n vss vss sg13_lv_nmos w=80u l=0.3u ng=40  ; 20 times XMBD, about 500 uA; only 57 mV at the 285 uA that ff_cold needs, where a long device at nbias held the amplitude at 0.92 V

* low-V_GS bias for the steal bound
XMBF bound_p nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1    ; a quarter of the reference
XMBP bound_p bound_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMBQ bound_n bound_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMBD bound_n bound_n vss vss sg13_lv_nmos w=4u l=0.3u ng=2   ; wide at 25 uA for a low V_GS

* hold err at vss while en is low
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; inverter, static load only
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; inverter, static load only
XMRS err enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; pulls the error diode off
.ends bakline_level
