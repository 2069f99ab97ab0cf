bakline band code change from 4 to 3 with en low

* device under test and its tank
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
Xline line_p line_n line_q5

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* enable held low, band code 4 until 10 ns, then 3, so every bit toggles
Ren 0 en 1k
Vband2 band2_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Rband2 band2_source band2 1k
Vband1 band1_source 0 pwl(0 0 10n 0 10.05n {vdd})
Rband1 band1_source band1 1k
Vband0 band0_source 0 pwl(0 0 10n 0 10.05n {vdd})
Rband0 band0_source band0 1k

* vtune held where band selection leaves it
Vtune vtune_source 0 0.55
Rtune vtune_source vtune 1k

* 50 ohm loads
Rloadp outp 0 50
Rloadn outn 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(xdut.xbank.level) v(xdut.xbank.plate_p0) v(xdut.xbank.plate_n0) v(xdut.xbank.plate_p1) v(xdut.xbank.plate_n1) v(xdut.xbank.plate_p2) v(xdut.xbank.plate_n2)
tran 1n 2u

* level's lowest point after the change
meas tran level_before_v find v(xdut.xbank.level) at=9n
meas tran level_low_v min v(xdut.xbank.level) from=10n to=2u
let level_dip_v = level_before_v - level_low_v

* last time, from the change, that each node lies 10 mV or more from its final value
let worst_ns = 0
foreach node level plate_p0 plate_n0 plate_p1 plate_n1 plate_p2 plate_n2
  let trace = v(xdut.xbank.$node)
  let final = trace[length(trace) - 1]
  let error = abs(trace - final)
  meas tran ready_s when error=0.01 cross=last
  let ready_ns = ready_s * 1e9 - 10
  echo "$node: final $&final V, within 10 mV $&ready_ns ns after the change"
  if ready_ns > worst_ns
    let worst_ns = ready_ns
  end
end
let band_ready_ns = worst_ns

* movement of the level over the last microsecond, to show that the run has settled
meas tran level_at_1u find v(xdut.xbank.level) at=1u
let level_drift_mv = abs(v(xdut.xbank.level)[length(v(xdut.xbank.level)) - 1] - level_at_1u) * 1e3
print level_dip_v band_ready_ns level_drift_mv
.endc
.end
