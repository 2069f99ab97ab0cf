bakline band code sweep, one code a run

* device under test and its tank
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune line_p line_n outp outn bakline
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

* differential kick from the tank's own thermal noise, seeded
Ikick line_p line_n dc 0 trrandom(2 10p 0 2u)

.control
set num_threads=1
option method=gear reltol=1e-4
save v(line_p) v(line_n)

* each code from a cold start, one raw file a code
* reset drops the options of the option command and falls back to trap, so set them again
foreach band_code 0 1 2 3 4 5 6 7
  alterparam code = $band_code
  reset
  option method=gear reltol=1e-4
  tran 2p 40n 0 2p
  write band_code{$band_code}.raw v(line_p) v(line_n)
end
.endc
.end
