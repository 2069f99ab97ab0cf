bakline tail mirror error at full setting

* tail mirror with its level loop, tail node held at 0.19 V, the least level in oscillation
Xtail vdd 0 iref en tail nbias ngate ctrl bakline_tail
Xlevel vdd 0 nbias en gate_p gate_n ctrl bakline_level
Vhold tail 0 0.19

* detector gates biased from ngate as the core's NMOS gates are, with no swing
Rgate_p ngate gate_p 5k
Rgate_n ngate gate_n 5k

* estimated wire loads of the bias routes
Cwire_nbias nbias 0 30f
Cwire_ngate ngate 0 30f
Cwire_ctrl ctrl 0 30f

* supply, reference, enable high through 1 kohm
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k

.control
set num_threads=1
op
let error_pct = abs(-i(vhold) / (40 * 100u) - 1) * 100
print error_pct
.endc
.end
