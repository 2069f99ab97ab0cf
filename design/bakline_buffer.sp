* bakline output buffer
.subckt bakline_buffer vdd vss nbias en in out

* input coupling and gate bias
XCIN in gate cap_cmim w=8u l=8u                      ; 96 fF, twice the follower's input
XRBIAS gate vdd vss rppd w=0.5u l=38u                ; 20 kohm to vdd, headroom for the sink

* follower and sink
XMF vdd gate source vss sg13_lv_nmos w=40u l=0.13u ng=20  ; wide for a low V_GS at 2 mA
XMSW source en sinkd vss sg13_lv_nmos w=52u l=0.13u ng=20  ; enable switch, about 15 ohm on
XMS sinkd nbias vss vss sg13_lv_nmos w=40u l=1u ng=20      ; 20 times the reference, 2 mA

* output coupling
XCOUT source out cap_cmim w=36u l=36u                ; 1.9 pF, 16 ohm at 5.2 GHz against 50 ohm
.ends bakline_buffer
