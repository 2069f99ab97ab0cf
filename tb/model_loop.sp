bakline model: static detector and steal of the amplitude loop, band code 4

* level's gates driven apart around ngate, its steal measured into ctrl
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn level_gp level_gn level_ctrl ctrl ngate bakline_loop
Lchoke node_p node_n 1u
Rloadp outp 0 50
Rloadn outn 0 50
Vsteal ctrl level_ctrl 0
Vgate gate_diff 0 0
Bgate_p level_gp 0 v = v(ngate) + v(gate_diff) / 2
Bgate_n level_gn 0 v = v(ngate) - v(gate_diff) / 2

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
dc Vgate 0 1.2 0.01
write model_loop.raw v(gate_diff) i(vsteal) v(xdut.xlevel.det_s) v(xdut.xlevel.sink)
.endc
.end
