bakline bank level reference start-up from a slow supply ramp

* bank at code 4 with its line, supply ramped from zero
Xbank vdd 0 xp xn band2 band1 band0 bakline_bank
Xline xp xn line_q5
Vdd vdd 0 pwl(0 0 200n {vdd})

* band pins through 1 kohm, band2 high
Rband2 vdd band2 1k
Rband1 0 band1 1k
Rband0 0 band0 1k

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(xbank.level)
tran 1n 1u

* final level and the time it first reaches 90% of it
let level = v(xbank.level)
let level_final_v = level[length(level) - 1]
let target = 0.9 * level_final_v
meas tran level_ready_s when v(xbank.level)=$&target rise=1
let level_ready_ns = level_ready_s * 1e9
print level_final_v level_ready_ns
.endc
.end
