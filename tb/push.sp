bakline pushing at band code 4 over the supply range

* device under test and its tank
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
Xline line_p line_n line_q5

* supply from vdd_low, then vdd_high; every level follows it
.param vsupply = {vdd_low}
Vdd vdd 0 {vsupply}
Iref vdd iref 100u

* enable at 1 ns, band code 4
Ven en_source 0 pulse(0 {vsupply} 1n 50p 50p 1 2)
Ren en_source en 1k
Vband2 band2_source 0 {vsupply}
Rband2 band2_source band2 1k
Vband1 band1_source 0 0
Rband1 band1_source band1 1k
Vband0 band0_source 0 0
Rband0 band0_source band0 1k

* vtune held where band selection leaves it
Vtune vtune_source 0 0.55
Rtune vtune_source vtune 1k

* 50 ohm loads
Rloadp outp 0 50
Rloadn outn 0 50

* differential kick from the tank's own thermal noise, seeded
Ikick line_p line_n dc 0 trrandom(2 10p 0 2u)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(line_p) v(line_n)
tran 2p 30n 0 2p
write push_low.raw v(line_p) v(line_n)

* rerun from a cold start at the upper supply
* reset drops the options of the option command and falls back to trap, so set them again
alterparam vsupply = vdd_high
reset
option method=gear reltol=1e-4
tran 2p 30n 0 2p
write push_high.raw v(line_p) v(line_n)
.endc
.end
