bakline model: branch currents and node admittance at the oscillation bias, band code 4

.param steal = 0

* whole macro held by a choke, the level's steal set aside for a fixed one
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn level_ctrl ctrl bakline_open
Lchoke node_p node_n 1u
Idrive node_n node_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50
Ehold level_ctrl 0 ctrl 0 1
Isteal ctrl 0 {steal}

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
write model_bias_op.raw i(vdd) i(v.xdut.vxcore_vdd) i(v.xdut.vxtail_vdd) i(v.xdut.vxlevel_vdd) i(v.xdut.vxbank_vdd) i(v.xdut.vxtune_vdd) i(v.xdut.vxbufp_vdd) i(v.xdut.vxbufn_vdd) i(v.xdut.vxcore_tail)
ac lin 251 4e9 6.5e9
write model_bias.raw v(node_p) v(node_n)
.endc
.end
