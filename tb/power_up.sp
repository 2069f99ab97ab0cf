bakline fine tune bias after a 1 ns supply ramp, en low, band code 4

* device under test and its tank
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
Xline line_p line_n line_q5

* supply and reference rise from zero in 1 ns, with no initial condition
Vdd vdd 0 pwl(0 0 1n {vdd})
Iref vdd iref pwl(0 0 1n 100u)

* enable held low, band code 4 from logic on the same supply
Ren 0 en 1k
Rband2 vdd band2 1k
Rband1 0 band1 1k
Rband0 0 band0 1k

* vtune held where band selection leaves it
Vtune vtune_source 0 0.55
Rtune vtune_source vtune 1k

* 50 ohm loads
Rloadp outp 0 50
Rloadn outn 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.xtune.bias4) v(xdut.xtune.gate4) v(xdut.xbank.level)
tran 10n 200u

* last time that each bias lies 20 mV or more from its final value
let bias4 = v(xdut.xtune.bias4)
let bias4_final_v = bias4[length(bias4) - 1]
let bias4_error = abs(bias4 - bias4_final_v)
meas tran bias4_ready_s when bias4_error=0.02 cross=last
let bias4_ready_us = bias4_ready_s * 1e6
let gate4 = v(xdut.xtune.gate4) - bias4
let gate4_final_v = gate4[length(gate4) - 1]
let gate4_error = abs(gate4 - gate4_final_v)
meas tran gate4_ready_s when gate4_error=0.02 cross=last
let gate4_ready_us = gate4_ready_s * 1e6
let level = v(xdut.xbank.level)
let level_final_v = level[length(level) - 1]
let level_error = abs(level - level_final_v)
meas tran level_ready_s when level_error=0.02 cross=last
let level_ready_us = level_ready_s * 1e6

* movement over the last 50 us, to show that the run has settled
meas tran bias4_at_150u find v(xdut.xtune.bias4) at=150u
let bias4_drift_mv = abs(bias4_final_v - bias4_at_150u) * 1e3
print bias4_final_v bias4_ready_us gate4_final_v gate4_ready_us level_final_v level_ready_us bias4_drift_mv
.endc
.end
