bakline bank branch capacitance and Q at 5.2 GHz, odd mode

* one bank for each code, xp and xn driven in antiphase
Xcode0 vdd 0 xp0 xn0 code0_band2 code0_band1 code0_band0 bakline_bank
Xcode1 vdd 0 xp1 xn1 code1_band2 code1_band1 code1_band0 bakline_bank
Xcode2 vdd 0 xp2 xn2 code2_band2 code2_band1 code2_band0 bakline_bank
Xcode4 vdd 0 xp4 xn4 code4_band2 code4_band1 code4_band0 bakline_bank
Xcode7 vdd 0 xp7 xn7 code7_band2 code7_band1 code7_band0 bakline_bank
Vp0 xp0 0 dc 0 ac 1
Vn0 xn0 0 dc 0 ac -1
Vp1 xp1 0 dc 0 ac 1
Vn1 xn1 0 dc 0 ac -1
Vp2 xp2 0 dc 0 ac 1
Vn2 xn2 0 dc 0 ac -1
Vp4 xp4 0 dc 0 ac 1
Vn4 xn4 0 dc 0 ac -1
Vp7 xp7 0 dc 0 ac 1
Vn7 xn7 0 dc 0 ac -1

* supply and static band levels
Vdd vdd 0 {vdd}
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
Rcode7_band2 high code7_band2 1k
Rcode7_band1 high code7_band1 1k
Rcode7_band0 high code7_band0 1k

.control
set num_threads=1
ac lin 1 5.2e9 5.2e9
let omega = 2 * 3.141592653589793 * 5.2e9

* node admittance and capacitance at each code
let y0 = -i(vp0) / v(xp0)
let y1 = -i(vp1) / v(xp1)
let y2 = -i(vp2) / v(xp2)
let y4 = -i(vp4) / v(xp4)
let y7 = -i(vp7) / v(xp7)
let bank_code0_ff = real(imag(y0) / omega * 1e15)
let bank_code4_ff = real(imag(y4) / omega * 1e15)
let bank_code7_ff = real(imag(y7) / omega * 1e15)
let bank_code4_q = real(imag(y4) / real(y4))
let unit_step_ff = (bank_code0_ff - bank_code7_ff) / 7

* Take each branch from its bottom-plate divider ratio, on at code 0 and off at code 7.
* The MIM current is j omega C (1 - a), so Q and the residue need no MIM value, and the
* step between code 0 and the code with only that bit set gives the MIM itself.
let on1 = v(xcode0.plate_p0) / v(xp0)
let off1 = v(xcode7.plate_p0) / v(xp7)
let branch1_step_ff = real(imag(y0 - y1) / omega * 1e15)
let branch1_mim_ff = branch1_step_ff / real(off1 - on1)
let branch1_c_on_ff = branch1_mim_ff * real(1 - on1)
let branch1_c_off_ff = branch1_mim_ff * real(1 - off1)
let branch1_q_on = real((1 - on1) / imag(on1))
let branch1_residue = real(1 - off1)
let branch1_g_on_us = real(omega * branch1_mim_ff * 1e-9 * imag(on1))
let branch1_g_off_us = real(omega * branch1_mim_ff * 1e-9 * imag(off1))

let on2 = v(xcode0.plate_p1) / v(xp0)
let off2 = v(xcode7.plate_p1) / v(xp7)
let branch2_step_ff = real(imag(y0 - y2) / omega * 1e15)
let branch2_mim_ff = branch2_step_ff / real(off2 - on2)
let branch2_c_on_ff = branch2_mim_ff * real(1 - on2)
let branch2_c_off_ff = branch2_mim_ff * real(1 - off2)
let branch2_q_on = real((1 - on2) / imag(on2))
let branch2_residue = real(1 - off2)
let branch2_g_on_us = real(omega * branch2_mim_ff * 1e-9 * imag(on2))
let branch2_g_off_us = real(omega * branch2_mim_ff * 1e-9 * imag(off2))

let on4 = v(xcode0.plate_p2) / v(xp0)
let off4 = v(xcode7.plate_p2) / v(xp7)
let branch4_step_ff = real(imag(y0 - y4) / omega * 1e15)
let branch4_mim_ff = branch4_step_ff / real(off4 - on4)
let branch4_c_on_ff = branch4_mim_ff * real(1 - on4)
let branch4_c_off_ff = branch4_mim_ff * real(1 - off4)
let branch4_q_on = real((1 - on4) / imag(on4))
let branch4_residue = real(1 - off4)
let branch4_g_on_us = real(omega * branch4_mim_ff * 1e-9 * imag(on4))
let branch4_g_off_us = real(omega * branch4_mim_ff * 1e-9 * imag(off4))

* report
print unit_step_ff
print bank_code0_ff
print bank_code4_ff
print bank_code7_ff
print bank_code4_q
print branch1_step_ff branch1_mim_ff branch1_c_on_ff branch1_c_off_ff branch1_q_on branch1_residue branch1_g_on_us branch1_g_off_us
print branch2_step_ff branch2_mim_ff branch2_c_on_ff branch2_c_off_ff branch2_q_on branch2_residue branch2_g_on_us branch2_g_off_us
print branch4_step_ff branch4_mim_ff branch4_c_on_ff branch4_c_off_ff branch4_q_on branch4_residue branch4_g_on_us branch4_g_off_us
.endc
.end
