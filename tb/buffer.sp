bakline output buffer into 50 ohm at the least node amplitude

* buffer on the drawn tail mirror's bias line, tail node held at its level in oscillation
Xbuf vdd 0 nbias en in out bakline_buffer
Xtail vdd 0 iref en tail nbias ngate ctrl bakline_tail
Vhold tail 0 0.19

* 0.20 V peak at 5.2 GHz on half the supply, near the tank's common mode, through 10 ohm
Vdrive drive 0 dc {vdd / 2} sin({vdd / 2} 0.2 5.2e9)
Rdrive drive in 10

* estimated wire loads of the bias and output routes
Cwire_nbias nbias 0 30f
Cwire_out out 0 50f

* supply, reference, enable high through 1 kohm
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k

* 50 ohm load
Rload out 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(out)

* fundamental over the last ten periods, once the output coupling has settled
tran 1p 4n 2.076923n
linearize v(out)
let omega = 2 * pi * 5.2e9
let in_phase = 2 * mean(v(out) * cos(omega * time))
let quadrature = 2 * mean(v(out) * sin(omega * time))
let peak_v = sqrt(in_phase * in_phase + quadrature * quadrature)
let pout_dbm = 10 * log10(peak_v * peak_v / (2 * 50) / 1e-3)
print peak_v pout_dbm
.endc
.end
