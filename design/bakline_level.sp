* bakline amplitude level loop
.subckt bakline_level vdd vss nbias en gp gn ctrl

* gate common mode of gp and gn
XRM1 gp gate_cm vss rppd w=0.5u l=38u                      ; 20 kohm, light against the 5 kohm gate bias
XRM2 gn gate_cm vss rppd w=0.5u l=38u                      ; same as XRM1

* detector on the gates, reference at their common mode
XMD1 det_d gp det_s vss sg13_lv_nmos w=4u l=0.13u ng=1     ; small gate, estimated under 3 fF against the 5 fF allowed at the tank node
XMD2 det_d gn det_s vss sg13_lv_nmos w=4u l=0.13u ng=1     ; same as XMD1, the pair rectifies both half cycles
XMR1 ref_d gate_cm ref_s vss sg13_lv_nmos w=4u l=0.13u ng=1  ; matches XMD1 at equal current
XMR2 ref_d gate_cm ref_s vss sg13_lv_nmos w=4u l=0.13u ng=1  ; same as XMR1
XCDET det_s vss cap_cmim w=7u l=7u                         ; 75 fF hold, filters the 2 f0 ripple
XROFF det_s ref_s vss rppd w=0.5u l=8u                     ; 4.2 kohm, its drop at half of XMB's current sets the amplitude
XMB ref_s nbias vss vss sg13_lv_nmos w=1u l=0.3u ng=1      ; a quarter of the reference, 25 uA

* branch currents compared on integ
XMPA det_d det_d vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4     ; wide for a low V_SG, keeps the detector saturated at ss
XMPB integ det_d vdd vdd sg13_lv_pmos w=16u l=0.3u ng=8    ; twice the detector current into integ
XMPC ref_d ref_d vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4     ; same as XMPA
XMPE ref_n ref_d vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4     ; copy of the reference current
XMNA ref_n ref_n vss vss sg13_lv_nmos w=1u l=0.3u ng=1     ; NMOS diode for that copy
XMNB integ ref_n vss vss sg13_lv_nmos w=2u l=0.3u ng=2     ; twice the reference current out of integ

* integrator with its zero
XRZ integ integ_z vss rppd w=0.5u l=6.3u                   ; 3.3 kohm, zero at 110 MHz for the phase margin at ff_cold
XCINT integ_z vss cap_cmim w=17u l=17u                     ; 440 fF, 300 fF rings at ff_cold and more slows ss_hot further

* floor of integ just below the steal threshold, so start-up does not wind it up
XMCL vdd gate_cm integ vss sg13_lv_nmos w=2u l=0.13u ng=1  ; follower from the gate common mode; at the floor the steal takes 3% to 9% of the diode

* steal from the tail diode
XMST ctrl integ steal_s vss sg13_lv_nmos w=4u l=0.3u ng=2  ; steals from the 200 uA tail diode
XRST steal_s vss vss rppd w=0.5u l=1.9u                    ; 1 kohm, evens out the steal gain over the corners

* hold integ at its floor while en is low
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; inverter, static load only
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; inverter, static load only
XMRS integ enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; weaker than XMCL, so integ rests at the floor
.ends bakline_level
