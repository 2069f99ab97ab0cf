bakline amplitude loop steal at zero amplitude

* tail mirror and level loop as in the macro, tail node held at 0.19 V, steal probed on ctrl
Xtail vdd 0 iref en tail nbias ngate ctrl bakline_tail
Xlevel vdd 0 nbias en gate_p gate_n ctrl_level bakline_level
Vhold tail 0 0.19
Vsteal ctrl ctrl_level 0

* detector gates biased from ngate through 5 kohm, no swing
Rgate_p ngate gate_p 5k
Rgate_n ngate gate_n 5k

* copy of the feed device XMPT at its own gate and drain voltages, probed on its drain
* XMPT lies inside the drawn block, so its current is read from this copy. The copy carries no
* mismatch and must keep XMPT's size; it reads XMPT to within XMPT's own mismatch (about 0.4%).
Xfeed feed_drain feed_gate vdd vdd sg13_lv_pmos w=192u l=1u ng=16 mm_ok=0
Efeed_gate feed_gate 0 xtail.pbias 0 1
Efeed_drain feed_hold 0 xtail.feed 0 1
Vfeed feed_drain feed_hold 0

* supply, reference, enable high through 1 kohm
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k

.control
set num_threads=1
op

* steal over the diode feed; a failed op leaves these vectors undefined, so nothing is printed
let steal_ua = i(vsteal) * 1e6
let feed_ua = i(vfeed) * 1e6
let steal_pct = 100 * steal_ua / feed_ua
print steal_pct steal_ua feed_ua
.endc
.end
