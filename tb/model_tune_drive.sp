bakline model: fine tune alone under a differential sine

.param amplitude = 0.3
.param fdrive = 5.2e9
.param ramp = 0.5n
.param tune_level = 0.55

* tune alone, driven in antiphase; its channel nodes keep their settled bias, which a common-mode
* step of the whole node at the start of a drive would otherwise disturb for microseconds
Xtune vdd 0 node_p node_n vtune vdd bakline_tune
Bdrive_p node_p 0 v = {amplitude} * sin(2 * pi * {fdrive} * time) * min(time / {ramp}, 1)
Bdrive_n node_n 0 v = {-amplitude} * sin(2 * pi * {fdrive} * time) * min(time / {ramp}, 1)

* supply and vtune
Vdd vdd 0 {vdd}
Vtune vtune 0 {tune_level}

.control
set num_threads=1
option method=gear reltol=1e-4
foreach level 0.3
  alterparam amplitude = $level
  reset
  option method=gear reltol=1e-4
  tran 2p 3n 0 2p
  write model_tune_drive.raw v(node_p) v(node_n) i(bdrive_p) i(bdrive_n)
end
.endc
.end
