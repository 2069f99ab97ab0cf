* bakline top level
.subckt bakline vdd vss iref en band2 band1 band0 vtune line_p line_n outp outn

* blocks
Xcore vdd vss tail ngate line_p line_n gp gn bakline_core
Xtail vdd vss iref en tail nbias ngate ctrl bakline_tail
Xlevel vdd vss nbias en gp gn ctrl bakline_level
Xbank vdd vss line_p line_n band2 band1 band0 bakline_bank
Xtune vdd vss line_p line_n vtune en bakline_tune
Xbufp vdd vss nbias en line_p outp bakline_buffer
Xbufn vdd vss nbias en line_n outn bakline_buffer

* estimated wire loads of the routes between blocks
* These are estimates, not extraction: 20 fF on each tank node (core to bank and buffer), 3 fF on
* each gate tap to the detector, 30 fF on the tail and bias routes, 50 fF on each output route.
Cwire_p line_p vss 20f
Cwire_n line_n vss 20f
Cwire_gp gp vss 3f
Cwire_gn gn vss 3f
Cwire_tail tail vss 30f
Cwire_nbias nbias vss 30f
Cwire_ngate ngate vss 30f
Cwire_ctrl ctrl vss 30f
Cwire_outp outp vss 50f
Cwire_outn outn vss 50f
.ends bakline
