bakline core headroom and small-signal loop gain at band codes 4 and 0

* whole macro, held at its operating point by a choke across the tank nodes
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
Lchoke line_p line_n 1u
Idrive line_n line_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50

* core and tail alone, for the core's own share of the node
Xcore vdd 0 ctail cngate core_p core_n cgp cgn bakline_core
Xbias vdd 0 ciref en ctail cnbias cngate cctrl bakline_tail
Icore_ref vdd ciref 100u
Lcore_choke core_p core_n 1u
Icore_drive core_n core_p dc 0 ac 1

* line alone, for the tank conductance
Xline line_a line_b line_q5
Iline_drive line_b line_a dc 0 ac 1

.param code = 4

* supply, reference, enable high, band code from the parameter code
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en_source 0 {vdd}
Ren en_source en 1k
Vband2 band2_source 0 {vdd * floor(code / 4)}
Rband2 band2_source band2 1k
Vband1 band1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Rband1 band1_source band1 1k
Vband0 band0_source 0 {vdd * (code - 2 * floor(code / 2))}
Rband0 band0_source band0 1k

* vtune held where band selection leaves it
Vtune vtune_source 0 0.55
Rtune vtune_source vtune 1k

.control
set num_threads=1
op
let tail_vds = v(xdut.tail)
let nmos_vds = v(line_p) - v(xdut.tail)
let drain_cm = v(line_p)
let core_ma = -i(vdd) * 1000
print tail_vds nmos_vds drain_cm

* per node to the odd-mode virtual ground, Y = 2 / Z across the nodes
ac lin 1 5.2e9 5.2e9
let w = 2 * pi * 5.2e9
let y_node = 2 / (v(line_p) - v(line_n))
let y_core = 2 / (v(core_p) - v(core_n))
let y_line = 2 / (v(line_a) - v(line_b))
let c_node_ff = imag(y_node) / w * 1e15
let g_node_ms = real(y_node) * 1000
let c_core_ff = imag(y_core) / w * 1e15
let g_core_ms = real(y_core) * 1000
let g_line_ms = real(y_line) * 1000
let loop_gain = -real(y_node) / real(y_line)
print c_node_ff g_node_ms c_core_ff g_core_ms g_line_ms loop_gain

* code 0 at its own resonance, where the node and the line's susceptance cancel
alterparam code = 0
reset
op
ac lin 241 4.4e9 5.6e9
let y_node = 2 / (v(line_p) - v(line_n))
let y_line = 2 / (v(line_a) - v(line_b))
let b_total = imag(y_node) + imag(y_line)
let gain = -real(y_node) / real(y_line)
let index = 0
let found = 0
while index < length(b_total) - 1
  if found = 0
    if b_total[index] < 0
      if b_total[index + 1] >= 0
        let share = -b_total[index] / (b_total[index + 1] - b_total[index])
        let f_code0_ghz = real(frequency[index] + share * (frequency[index + 1] - frequency[index])) / 1e9
        let loop_gain_code0 = gain[index] + share * (gain[index + 1] - gain[index])
        let found = 1
      end
    end
  end
  let index = index + 1
end
print f_code0_ghz loop_gain_code0
.endc
.end
