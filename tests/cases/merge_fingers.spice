* merge case: fingers in the form Magic writes them
.subckt pair vdd vss a b g tail
X0 a g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 tail g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X2 a g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 b g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 a g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0
X5 a b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X6 a b vdd vdd sg13_lv_pmos ad=0 pd=0 as=0 ps=0 w=2u l=0.13u pre_layout=0
X7 a b cap_cmim l=8u w=8u
X8 g vss vss rppd l=9.5u w=0.5u b=0
Cw0 a b 1.5e-15
Cw1 a vss 2.25e-15
Rfloat0 g 0 1e15
.ends pair
