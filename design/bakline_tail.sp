* bakline tail mirror and bias
.subckt bakline_tail vdd vss iref en tail nbias ngate

* diode reference, fed by iref while en is low too
XMREF nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2    ; 100 uA, the unit of every mirror below
XRPIN iref nbias vss rppd w=2u l=2u                        ; pin isolation, about 300 ohm

* tail device and enable switch
XMTAIL tailm nbias vss vss sg13_lv_nmos w=160u l=0.3u ng=80  ; 40 times the reference, 4.0 mA
XMEN tail en tailm vss sg13_lv_nmos w=108u l=0.13u ng=36     ; about 8 ohm on, 30 mV at 4.0 mA

* PMOS copy of the reference for the replica
XMNP pbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ng=2     ; copy of the reference, 100 uA
XMPD pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4     ; PMOS diode at 100 uA, long for matching
XMPM ngate pbias vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4     ; 100 uA into the replica

* replica of one core NMOS at its current density
XMREP ngate ngate reps vss sg13_lv_nmos w=1.8u l=0.13u ng=1  ; 36 um / 20, 100 uA against 2 mA
XRREP reps vss vss rppd w=1u l=6.5u                          ; 1.6 kohm, 0.16 V held across the tail
.ends bakline_tail
