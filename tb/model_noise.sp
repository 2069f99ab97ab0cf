bakline model: odd-mode noise current of the node at the oscillation bias, band code 4

.param steal = 0
* KLU breaks .noise
.options sparse

* nodes shorted to each other at RF through a 1 F capacitor, whose current is read as a voltage;
* Iinput, across the short, is the analysis's nominal input and carries nothing
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn level_ctrl ctrl bakline_open
Lchoke node_p node_n 1u
Vshort node_p short_mid 0
Cshort short_mid node_n 1
Hsense sense 0 Vshort 1
Iinput node_n node_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50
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
op
noise v(sense) Iinput lin 1 5.2e9 5.2e9
setplot noise1
write model_noise.raw onoise_spectrum
.endc
.end
