bakline model: node current under a differential sine, band code 4, loop opened

.param amplitude = 0.3
.param steal = 0
.param fdrive = 5.2e9
.param ramp = 0.5n

* node held by a floating sine source; the line keeps its common mode as in the oscillator, and
* the fine tune is driven on its own (tb/model_tune_drive.sp)
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn level_ctrl ctrl bakline_drive
Vsense_p drive_p node_p 0
Vsense_n drive_n node_n 0
Bdrive drive_p drive_n v = {2 * amplitude} * sin(2 * pi * {fdrive} * time) * min(time / {ramp}, 1)
Xline drive_p drive_n line_q5
Rloadp outp 0 50
Rloadn outn 0 50

* level's steal held aside, a fixed steal in its place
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
save v(node_p) v(node_n) i(vsense_p) i(vsense_n) v(xdut.gp) v(xdut.gn) i(v.xdut.vxcore_tail)
* reset drops the options of the option command and falls back to trap, so set them again
foreach level 0.3
  alterparam amplitude = $level
  reset
  option method=gear reltol=1e-4
  tran 1p 4n 0 1p
  write model_drive.raw v(node_p) v(node_n) i(vsense_p) i(vsense_n) v(xdut.gp) v(xdut.gn) i(v.xdut.vxcore_tail)
end
.endc
.end
