bakline tail headroom, branch currents and voltage limit in oscillation

* top level with probes on the tail, the core supply and each follower's supply
.subckt bakline_probed vdd vss iref en band2 band1 band0 vtune line_p line_n outp outn
Xcore vdd_core vss tail_core ngate line_p line_n gp gn bakline_core
Vcore vdd vdd_core 0
Vtail tail_core tail 0
Xtail vdd vss iref en tail nbias ngate ctrl bakline_tail
Xlevel vdd vss nbias en gp gn ctrl bakline_level
Xbank vdd vss line_p line_n band2 band1 band0 bakline_bank
Xtune vdd vss line_p line_n vtune en bakline_tune
Xbufp vdd_bufp vss nbias en line_p outp bakline_buffer
Vbufp vdd vdd_bufp 0
Xbufn vdd_bufn vss nbias en line_n outn bakline_buffer
Vbufn vdd vdd_bufn 0
Cwire_p line_p vss 20f
Cwire_n line_n vss 20f
Cwire_gp gp vss 3f
Cwire_gn gn vss 3f
Cwire_tail tail vss 30f
Cwire_nbias nbias vss 30f
Cwire_ngate ngate vss 30f
Cwire_ctrl ctrl vss 30f
Cwire_outp outp vss 50f
Cwire_outn outn vss 50f
.ends bakline_probed

* device under test and its tank
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline_probed
Xline line_p line_n line_q5

.param code = 4

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* enable at 1 ns, band code from the parameter code
Ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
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

* 50 ohm loads
Rloadp outp 0 50
Rloadn outn 0 50

* copy of the tail device, biased from the run's averages for its V_DS,sat
Xvdsat vdsat_d vdsat_g 0 0 sg13_lv_nmos w=480u l=0.13u ng=80
Vvdsat_d vdsat_d 0 0
Vvdsat_g vdsat_g 0 0

* differential kick from the tank's own thermal noise, seeded
Ikick line_p line_n dc 0 trrandom(2 10p 0 2u)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(line_p) v(line_n) v(outp) v(outn) v(xdut.tail) v(xdut.ngate) i(v.xdut.vtail) i(v.xdut.vcore) i(v.xdut.vbufp) i(v.xdut.vbufn) v(xdut.ctrl)

* codes 0, 4 and 7, each from a cold start
foreach band_code 0 4 7
  alterparam code = $band_code
  reset
  option method=gear reltol=1e-4
  tran 2p 40n 0 2p
  write headroom_code{$band_code}.raw v(line_p) v(line_n) v(outp) v(outn) v(xdut.tail) v(xdut.ngate) i(v.xdut.vtail) i(v.xdut.vcore) i(v.xdut.vbufp) i(v.xdut.vbufn) v(xdut.ctrl)

  * PSP's saturation voltage is not kept in a transient, so bias the copy at the run's averages
  meas tran gate_average avg v(xdut.ctrl) from=30n to=40n
  meas tran drain_average avg v(xdut.tail) from=30n to=40n
  alter vvdsat_g dc = $&gate_average
  alter vvdsat_d dc = $&drain_average
  op
  let tail_vdsat = @n.xvdsat.nsg13_lv_nmos[vdss]
  let tail_copy_current = @n.xvdsat.nsg13_lv_nmos[ids]
  write headroom_vdsat{$band_code}.raw tail_vdsat tail_copy_current
end
.endc
.end
