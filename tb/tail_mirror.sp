bakline tail mirror error at full setting

* tail mirror alone at zero steal, so ctrl takes the whole feed
* tail node held at 0.19 V, the least level in oscillation
Xtail vdd 0 iref en tail nbias ngate ctrl bakline_tail
Vhold tail 0 0.19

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
