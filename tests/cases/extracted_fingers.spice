* rf_core, extracted by Magic
.subckt cell a b g h vss
X0 b g a vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X1 a g b vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 a h b vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.45u pre_layout=0
X3 b g a vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X4 a h b vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=2u l=0.6u pre_layout=0
X5 a b vss rppd l=10u w=1u
Cw0 a b 1.5e-17
.ends
