bakline band bank binary weighting at 5.2 GHz

* one bank for each code, each driven across its tank nodes and held at DC by chokes
Xcode0 vdd 0 xp0 xn0 code0_band2 code0_band1 code0_band0 bakline_bank
Lhold_p0 xp0 tank_dc 1u
Lhold_n0 xn0 tank_dc 1u
Idrive0 xn0 xp0 dc 0 ac 1
Xcode1 vdd 0 xp1 xn1 code1_band2 code1_band1 code1_band0 bakline_bank
Lhold_p1 xp1 tank_dc 1u
Lhold_n1 xn1 tank_dc 1u
Idrive1 xn1 xp1 dc 0 ac 1
Xcode2 vdd 0 xp2 xn2 code2_band2 code2_band1 code2_band0 bakline_bank
Lhold_p2 xp2 tank_dc 1u
Lhold_n2 xn2 tank_dc 1u
Idrive2 xn2 xp2 dc 0 ac 1
Xcode4 vdd 0 xp4 xn4 code4_band2 code4_band1 code4_band0 bakline_bank
Lhold_p4 xp4 tank_dc 1u
Lhold_n4 xn4 tank_dc 1u
Idrive4 xn4 xp4 dc 0 ac 1

* supply, tank common mode and static band levels
* The tank nodes touch only MIM plates and wiring, so their DC level reaches no device and the steps
* read the same at 0 V and at vdd. The chokes hold them at the core's drain level at full tail, which
* is vdd less the PMOS V_SG (0.68 V to 0.79 V over the corners).
Vdd vdd 0 {vdd}
Vtank tank_dc 0 {vdd - 0.72}
Vlow low 0 0
Vhigh high 0 {vdd}

* band pins, each through 1 kohm
Rcode0_band2 low code0_band2 1k
Rcode0_band1 low code0_band1 1k
Rcode0_band0 low code0_band0 1k
Rcode1_band2 low code1_band2 1k
Rcode1_band1 low code1_band1 1k
Rcode1_band0 high code1_band0 1k
Rcode2_band2 low code2_band2 1k
Rcode2_band1 high code2_band1 1k
Rcode2_band0 low code2_band0 1k
Rcode4_band2 high code4_band2 1k
Rcode4_band1 low code4_band1 1k
Rcode4_band0 low code4_band0 1k

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let omega = 2 * pi * 5.2e9

* node capacitance per node against the odd-mode virtual ground, the chokes included
let c0 = imag(2 / (v(xp0) - v(xn0))) / omega * 1e15
let c1 = imag(2 / (v(xp1) - v(xn1))) / omega * 1e15
let c2 = imag(2 / (v(xp2) - v(xn2))) / omega * 1e15
let c4 = imag(2 / (v(xp4) - v(xn4))) / omega * 1e15

* on minus off of each branch, the chokes cancel in each difference
let branch1_step_ff = real(c0 - c1)
let branch2_step_ff = real(c0 - c2)
let branch4_step_ff = real(c0 - c4)
let ratio2 = branch2_step_ff / branch1_step_ff
let ratio4 = branch4_step_ff / branch1_step_ff
let error2_pct = (ratio2 / 2 - 1) * 100
let error4_pct = (ratio4 / 4 - 1) * 100

* take the larger magnitude of the two errors
let weight_error_pct = (abs(error2_pct) + abs(error4_pct) + abs(abs(error2_pct) - abs(error4_pct))) / 2
print branch1_step_ff branch2_step_ff branch4_step_ff ratio2 ratio4 error2_pct error4_pct
print weight_error_pct
.endc
.end
