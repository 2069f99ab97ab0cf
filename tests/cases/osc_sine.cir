synthetic osc run for the bakline measurement tests
* Sources stand in for the oscillator, so that ngspice itself writes osc.raw.
* Run in a scratch folder: ngspice -b osc_sine.cir

.param freq=5.2g amp=0.6 full=8n tau=0.5n

* grow to full amplitude at 8 ns, then hold
bp line_p 0 v = 0.9 + 0.5*{amp}*exp(min(time-{full}, 0)/{tau})*sin(2*pi*{freq}*time)
bn line_n 0 v = 0.9 - 0.5*{amp}*exp(min(time-{full}, 0)/{tau})*sin(2*pi*{freq}*time)
bop outp 0 v = 0.2*exp(min(time-{full}, 0)/{tau})*sin(2*pi*{freq}*time + 0.4)
bon outn 0 v = -0.15*exp(min(time-{full}, 0)/{tau})*sin(2*pi*{freq}*time + 0.4)

* enable through 1 kohm with a 50 ps edge centred on 1 ns
ven en_src 0 pwl(0 0 0.975n 0 1.025n 1.2)
ren en_src en 1k
cen en 0 1f

* 10 mA load on the supply
vdd vdd 0 1.2
rload vdd 0 120

.options num_threads=1
.control
set filetype=binary
tran 1p 40n 0 2p
write osc.raw time v(line_p) v(line_n) v(outp) v(outn) v(en) i(vdd)
quit
.endc
.end
