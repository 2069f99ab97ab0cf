bakline fine tune capacitance swing per node over the vtune window

* three copies of the tune, at both edges of the window and at the band-selection level
Xlow vdd 0 low_p low_n tune_low vdd bakline_tune
Xcentre vdd 0 centre_p centre_n tune_centre vdd bakline_tune
Xhigh vdd 0 high_p high_n tune_high vdd bakline_tune

* xp and xn of each copy driven in antiphase at its operating point
Vlow_p low_p 0 dc 0 ac 1
Vlow_n low_n 0 dc 0 ac -1
Vcentre_p centre_p 0 dc 0 ac 1
Vcentre_n centre_n 0 dc 0 ac -1
Vhigh_p high_p 0 dc 0 ac 1
Vhigh_n high_n 0 dc 0 ac -1

* supply and vtune levels
Vdd vdd 0 {vdd}
Vtune_low tune_low 0 0.3
Vtune_centre tune_centre 0 0.55
Vtune_high tune_high 0 {vdd - 0.3}

.control
set num_threads=1
op
ac lin 1 5.2e9 5.2e9

* capacitance per node, odd mode
let low_ff = -imag(i(vlow_p)) / (2 * pi * 5.2e9) * 1e15
let tune_centre_ff = -imag(i(vcentre_p)) / (2 * pi * 5.2e9) * 1e15
let high_ff = -imag(i(vhigh_p)) / (2 * pi * 5.2e9) * 1e15
let tune_swing_ff = high_ff - low_ff
print tune_swing_ff tune_centre_ff
.endc
.end
