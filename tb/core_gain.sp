bakline core loop gain at 5.2 GHz at full tail

* core on its tail, held at its operating point by a choke across the drains
Xcore vdd 0 tail ngate xp xn gp gn bakline_core
Xtail vdd 0 iref en tail nbias ngate ctrl bakline_tail
Lchoke xp xn 1u
Idrive xn xp dc 0 ac 1

* detector gate load of the level loop
* The row is taken at full tail, so ctrl is left to the tail alone and the detector stands in as its
* input capacitance at 5.2 GHz (7.72 fF to 8.14 fF over the corners, the largest taken). Its 20 kohm
* common-mode arms are left out, which reads the loop gain under 0.2% high.
Cdetector_gp gp 0 8.14f
Cdetector_gn gn 0 8.14f

* estimated wire loads of the bias routes
Cwire_gp gp 0 3f
Cwire_gn gn 0 3f
Cwire_tail tail 0 30f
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

* per node to the odd-mode virtual ground, against the line's 7.17 mS per node
ac lin 1 5.2e9 5.2e9
let y_core = 2 / (v(xp) - v(xn))
let loop_gain = -real(y_core) / 7.17e-3
print loop_gain
.endc
.end
