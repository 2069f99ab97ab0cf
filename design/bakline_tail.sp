* bakline tail mirror and bias
.subckt bakline_tail vdd vss iref en tail nbias ngate ctrl

* diode reference, fed by iref while en is low too
XMREF nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=2      ; 100 uA, the unit of every mirror on nbias; long, because its copy sees 0.4 V to 0.8 V
XRPIN iref nbias vss rppd w=2u l=2u                        ; pin isolation, about 300 ohm

* PMOS copy of the reference
XMNP pbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=2       ; copy of the reference, 100 uA
XMPD pbias pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=4      ; PMOS diode at 100 uA, wide so pbias leaves XMNP saturated at ss and 1.08 V

* tail diode on ctrl, trimmed by the level loop
XMPT feed pbias vdd vdd sg13_lv_pmos w=192u l=1u ng=16     ; 400 uA into the tail diode, the full setting; keeps the pole of ctrl high at ff_cold, where the loop leaves the diode about 120 uA
XMPS ctrl enb feed vdd sg13_lv_pmos w=16u l=0.13u ng=8      ; opens the feed while en is low; drops 0.23 V to 0.25 V at 400 uA, which leaves XMPT 0.25 V at ss_cold
XMTD tail_diode ctrl vss vss sg13_lv_nmos w=48u l=0.13u ng=8   ; one tenth of the tail
XMTC ctrl ngate tail_diode vss sg13_lv_nmos w=7.2u l=0.13u ng=4  ; cascode from ngate, holds the diode's drain near the tail node so DIBL does not skew the ratio

* tail device
XMTAIL tail ctrl vss vss sg13_lv_nmos w=480u l=0.13u ng=80   ; 10 times the diode, 4.0 mA full; V_DS,sat 0.14 V at 1 mA and 85 C, short for a small gate

* enable: hold ctrl at vss while en is low
XMIP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; inverter, static load only
XMIN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; inverter, static load only
XMEN ctrl enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; on the gate, so no switch drop in the tail's headroom

* replica of one core NMOS for ngate
XMPM ngate pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=2      ; 50 uA into the replica
XRSUP vdd ngate vss rppd w=0.5u l=20u                      ; about 10 kohm, adds 30 uA to 50 uA rising with vdd; ngate then rises about 75 mV from 1.08 V to 1.32 V, which lowers the pushing at ss_cold by about a quarter
XMREP ngate ngate reps vss sg13_lv_nmos w=1.8u l=0.13u ng=1  ; 36 um / 20, so its 80 uA matches a core NMOS at 1.6 mA, half of a 3.2 mA tail
XRREP reps vss vss rppd w=1u l=10.5u                       ; 2.7 kohm, as high as ngate may go at ss, -20 C, 1.08 V (vdd - 0.17 V)
.ends bakline_tail
