bakline fine tune small-signal resonance over band code and vtune

* line ladder, port 1 driven, port 2 shorted
Xline line_a line_b line_q5
Vline_a line_a 0 dc 0 ac 1
Vline_b line_b 0 dc 0

* whole macro at its DC operating point, held by a choke across the tank nodes
.include design/bakline.sp
Xdut vdd 0 iref en band2 band1 band0 vtune node_p node_n outp outn bakline
Lchoke node_p node_n 1u
Idrive node_n node_p dc 0 ac 1
Rloadp outp 0 50
Rloadn outn 0 50

.param code = 4
.param tune_level = 0.55

* supply, reference, enable high, band code from the parameter code
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}
Vband2 band2 0 {vdd * floor(code / 4)}
Vband1 band1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
Vtune vtune 0 {tune_level}

.control
set num_threads=1
option method=gear reltol=1e-4

* one raw file for each code and vtune level, the levels set by the bench for the corner's supply
foreach band_code 0 1 2 3 4 5 6 7
  alterparam code = $band_code
  foreach level 0.3 0.36 0.42 0.48 0.54 0.6 0.66 0.72 0.78
    alterparam tune_level = $level
    reset
    option method=gear reltol=1e-4
    op
    ac lin 81 4.4e9 6e9
    write tune_model_code{$band_code}_v{$level}.raw i(vline_a) i(vline_b) v(node_p) v(node_n)
  end
end
.endc
.end
