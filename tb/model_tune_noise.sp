bakline model: noise voltage at the fine tune's channel nodes, 1 MHz

* KLU breaks .noise
.options sparse

* tune alone, its tank nodes held at ground, which they are at 1 MHz
Xtune vdd 0 xp xn vtune vdd bakline_tune
Vxp xp 0 0
Vxn xn 0 0

* two driven copies a step either side of tune_level, for each segment's share of K_VCO
Xbelow vdd 0 below_p below_n tune_below vdd bakline_tune
Xabove vdd 0 above_p above_n tune_above vdd bakline_tune
Vbelow_p below_p 0 dc 0 ac 1
Vbelow_n below_n 0 dc 0 ac -1
Vabove_p above_p 0 dc 0 ac 1
Vabove_n above_n 0 dc 0 ac -1
Vtune_below tune_below 0 {tune_level - 0.05}
Vtune_above tune_above 0 {tune_level + 0.05}

* supply, and vtune from an ideal source, as the loop's own noise on vtune is not the tune's;
* its ac 1 serves only as the noise analysis's nominal input
.param tune_level = 0.55
Vdd vdd 0 {vdd}
Vtune vtune 0 dc {tune_level} ac 1

.control
set num_threads=1
op

* channel voltages of the driven copies; each segment's node-referred capacitance is its MIM's
* times 1 - v(chan), and the MIMs are equal
ac lin 1 5.2e9 5.2e9
write model_tune_share.raw v(xbelow.chan_p0) v(xbelow.chan_p1) v(xbelow.chan_p2) v(xbelow.chan_p3) v(xbelow.chan_p4) v(xabove.chan_p0) v(xabove.chan_p1) v(xabove.chan_p2) v(xabove.chan_p3) v(xabove.chan_p4)

* one run for each segment on the p node, the n node being its mirror
noise v(xtune.chan_p0) Vtune lin 1 1e6 1e6
write model_tune_noise_p0.raw onoise_spectrum
noise v(xtune.chan_p1) Vtune lin 1 1e6 1e6
write model_tune_noise_p1.raw onoise_spectrum
noise v(xtune.chan_p2) Vtune lin 1 1e6 1e6
write model_tune_noise_p2.raw onoise_spectrum
noise v(xtune.chan_p3) Vtune lin 1 1e6 1e6
write model_tune_noise_p3.raw onoise_spectrum
noise v(xtune.chan_p4) Vtune lin 1 1e6 1e6
write model_tune_noise_p4.raw onoise_spectrum
.endc
.end
