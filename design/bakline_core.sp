* bakline cross-coupled core
.subckt bakline_core vdd vss tail ngate xp xn gp gn

* PMOS pair, cross-coupled at DC
XMP1 xp xn vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28   ; V_SG 0.74 V at ss -20 C and 2 mA keeps the drains above the NMOS and tail
XMP2 xn xp vdd vdd sg13_lv_pmos w=56u l=0.13u ng=28

* NMOS pair, cross-coupled through MIM
XMN1 xp gp tail vss sg13_lv_nmos w=36u l=0.13u ng=18  ; loop gain 2.2 at tt and 1.7 at ss 85 C with the PMOS pair
XMN2 xn gn tail vss sg13_lv_nmos w=36u l=0.13u ng=18
XCC1 xn gp cap_cmim w=11.5u l=11.5u                   ; 200 fF, large against the NMOS gate so the pair sees most of the swing
XCC2 xp gn cap_cmim w=11.5u l=11.5u

* NMOS gate bias from ngate
XRB1 gp ngate vss rppd w=0.5u l=9.5u                  ; 5 kohm, 1 ns to settle after enable, little tank loading
XRB2 gn ngate vss rppd w=0.5u l=9.5u
.ends bakline_core
