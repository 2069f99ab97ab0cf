bakline core loop gain at 5.2 GHz on its tail mirror

* core and tail, held at the operating point by a choke across the tank nodes
Xcore vdd 0 tail ngate xp xn gp gn bakline_core
Xbias vdd 0 iref en tail nbias ngate bakline_tail
Lchoke xp xn 1u
Idrive xn xp dc 0 ac 1

* estimated wire loads of the bias routes
Cwire_tail tail 0 30f
Cwire_nbias nbias 0 30f
Cwire_ngate ngate 0 30f

* supply, reference and enable high
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k

.control
set num_threads=1
op
ac lin 1 5.2e9 5.2e9

* per node to the odd-mode virtual ground, against the line's 7.17 mS per node
let y_core = 2 / (v(xp) - v(xn))
let g_core_ms = real(y_core) * 1000
let c_core_ff = imag(y_core) / (2 * pi * 5.2e9) * 1e15
let loop_gain = -real(y_core) / 7.17e-3
print g_core_ms c_core_ff loop_gain
.endc
.end
