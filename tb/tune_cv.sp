bakline fine tune one segment's C-V at each ladder level, both model cards

* one segment's varactor with its channel held at each level of the ladder at 27 C, gate on vtune
Xdefault0 chan_d0 vtune chan_d0 0 sg13_lv_nmos w=30u l=0.3u ng=6
Vdefault0 chan_d0 0 dc 0 ac 1
Xrf0 chan_r0 vtune chan_r0 0 sg13_lv_nmos w=30u l=0.3u ng=6 rfmode=1
Vrf0 chan_r0 0 dc 0 ac 1
Xdefault1 chan_d1 vtune chan_d1 0 sg13_lv_nmos w=30u l=0.3u ng=6
Vdefault1 chan_d1 0 dc 0.155 ac 1
Xrf1 chan_r1 vtune chan_r1 0 sg13_lv_nmos w=30u l=0.3u ng=6 rfmode=1
Vrf1 chan_r1 0 dc 0.155 ac 1
Xdefault2 chan_d2 vtune chan_d2 0 sg13_lv_nmos w=30u l=0.3u ng=6
Vdefault2 chan_d2 0 dc 0.31 ac 1
Xrf2 chan_r2 vtune chan_r2 0 sg13_lv_nmos w=30u l=0.3u ng=6 rfmode=1
Vrf2 chan_r2 0 dc 0.31 ac 1
Xdefault3 chan_d3 vtune chan_d3 0 sg13_lv_nmos w=30u l=0.3u ng=6
Vdefault3 chan_d3 0 dc 0.465 ac 1
Xrf3 chan_r3 vtune chan_r3 0 sg13_lv_nmos w=30u l=0.3u ng=6 rfmode=1
Vrf3 chan_r3 0 dc 0.465 ac 1
Xdefault4 chan_d4 vtune chan_d4 0 sg13_lv_nmos w=30u l=0.3u ng=6
Vdefault4 chan_d4 0 dc 0.7 ac 1
Xrf4 chan_r4 vtune chan_r4 0 sg13_lv_nmos w=30u l=0.3u ng=6 rfmode=1
Vrf4 chan_r4 0 dc 0.7 ac 1

* supply and vtune
Vdd vdd 0 {vdd}
Vtune vtune 0 0.55

.control
set num_threads=1
echo "vtune, then capacitance in fF at channel levels 0, 0.155, 0.31, 0.465 and 0.7 V, default card | RF card"
foreach level 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alter vtune dc = $level
  ac lin 1 5.2e9 5.2e9
  let cd0 = -imag(i(vdefault0)) / (2 * pi * 5.2e9) * 1e15
  let cr0 = -imag(i(vrf0)) / (2 * pi * 5.2e9) * 1e15
  let cd1 = -imag(i(vdefault1)) / (2 * pi * 5.2e9) * 1e15
  let cr1 = -imag(i(vrf1)) / (2 * pi * 5.2e9) * 1e15
  let cd2 = -imag(i(vdefault2)) / (2 * pi * 5.2e9) * 1e15
  let cr2 = -imag(i(vrf2)) / (2 * pi * 5.2e9) * 1e15
  let cd3 = -imag(i(vdefault3)) / (2 * pi * 5.2e9) * 1e15
  let cr3 = -imag(i(vrf3)) / (2 * pi * 5.2e9) * 1e15
  let cd4 = -imag(i(vdefault4)) / (2 * pi * 5.2e9) * 1e15
  let cr4 = -imag(i(vrf4)) / (2 * pi * 5.2e9) * 1e15
  echo "cv $level $&cd0 $&cd1 $&cd2 $&cd3 $&cd4 | $&cr0 $&cr1 $&cr2 $&cr3 $&cr4"
end

* capacitance at the top of the sweep, fully inverted at level 0, on both cards
let inverted_default_ff = cd0
let inverted_rf_ff = cr0
print inverted_default_ff inverted_rf_ff
.endc
.end
