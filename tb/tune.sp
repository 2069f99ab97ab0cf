bakline fine tune stepped at band code 4

* device under test and its tank
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
Xline line_p line_n line_q5

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100u

* enable at 1 ns, band code 4
Ven en_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
Ren en_source en 1k
Vband2 band2_source 0 {vdd}
Rband2 band2_source band2 1k
Vband1 band1_source 0 0
Rband1 band1_source band1 1k
Vband0 band0_source 0 0
Rband0 band0_source band0 1k

* vtune through 1 kohm: 0.55 V, then 0.3 V and vdd - 0.3 V, each step 1 ns long
Vtune vtune_source 0 pwl(0 0.55 30n 0.55 31n 0.3 44n 0.3 45n {vdd - 0.3})
Rtune vtune_source vtune 1k

* 50 ohm loads
Rloadp outp 0 50
Rloadn outn 0 50

* differential kick from the tank's own thermal noise, seeded
Ikick line_p line_n dc 0 trrandom(2 10p 0 2u)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(line_p) v(line_n) v(vtune)
tran 2p 66n 0 2p
write tune.raw v(line_p) v(line_n) v(vtune)
.endc
.end
