* at_limit: build/extracted/mirror_n3_r1.spice unchanged, with its two tied dummies X0 and X8
.subckt mirror_n3_r1 G REF D0 D1 D2 VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.16677n ps=0.4114m w=2.5u l=10u pre_layout=0
X1 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X2 REF G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X3 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X4 D1 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X5 D0 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X6 D1 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X7 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=10u pre_layout=0
X9 REF G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
X10 D2 G VSS VSS sg13_lv_nmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=10u pre_layout=0
Cw0 D0 D1 8.26134e-15
Cw1 D0 D2 1.8469e-16
Cw2 D0 G 2.8767e-16
Cw3 D0 REF 8.23642e-15
Cw4 D0 VSS 9.028e-16
Cw5 D1 D2 8.38399e-15
Cw6 D1 G 5.1247e-16
Cw7 D1 REF 1.1193e-16
Cw8 D1 VSS 1.25249e-15
Cw9 D2 G 9.607e-16
Cw10 D2 REF 1.7991e-16
Cw11 D2 VSS 4.22202e-15
Cw12 G REF 8.64452e-15
Cw13 G VSS 3.33712e-14
Cw14 REF VSS 1.08961e-15
.ends mirror_n3_r1
