bakline model: line two-port and node admittance at the start-up bias, band code 4

* line ladder, port 1 driven, port 2 shorted
Xline line_a line_b line_q5
Vline_a line_a 0 dc 0 ac 1
Vline_b line_b 0 dc 0

* whole macro at its DC operating point, held by a choke across the tank nodes
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn bakline
Lchoke node_p node_n 1u
Idrive node_n node_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50

* node without the core and the detector, for the tank's own loss
Xpassive vdd 0 iref_passive en band2 band1 band0 vtune passive_p passive_n passive_outp passive_outn passive_gp passive_gn bakline_passive
Lpassive_choke passive_p passive_n 1u
Ipassive_drive passive_n passive_p dc 0 ac 1
Rpassive_loadp passive_outp 0 50
Rpassive_loadn passive_outn 0 50
Rpassive_gp passive_gp 0 1g
Rpassive_gn passive_gn 0 1g
Ipassive_ref vdd iref_passive 100u

* supply, reference, enable high, band code 4
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}
Vband2 band2 0 {vdd}
Vband1 band1 0 0
Vband0 band0 0 0

* vtune where band selection leaves it, unless the bench sets tune_level
.param tune_level = 0.55
Vtune vtune 0 {tune_level}

.control
set num_threads=1
option method=gear reltol=1e-4
op
ac lin 251 4e9 6.5e9
write model_start.raw i(vline_a) i(vline_b) v(node_p) v(node_n) v(passive_p) v(passive_n)
.endc
.end
